v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
L 7 -80 -40 -60 -40 {}
T {vdd} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
L 7 -80 -20 -60 -20 {}
T {vss} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
L 7 -80 20 -60 20 {}
T {in} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=in dir=in}
L 7 60 20 80 20 {}
T {out} 55 14 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=out dir=out}
T {@symname} -55 -75 0 0 0.25 0.25 {}
T {@name} -55 55 0 0 0.2 0.2 {}
