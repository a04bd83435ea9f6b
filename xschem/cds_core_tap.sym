v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 7 -80 -60 -60 -60 {}
T {vdd} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 7 -80 -40 -60 -40 {}
T {vss} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
L 7 -80 0 -60 0 {}
T {a_n} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a_n dir=in}
L 7 -80 20 -60 20 {}
T {b_n} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=b_n dir=in}
L 7 60 -20 80 -20 {}
T {tap} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=tap dir=inout}
L 7 60 0 80 0 {}
T {y} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=inout}
L 7 60 20 80 20 {}
T {well} 55 14 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=well dir=inout}
T {@symname} -55 -105 0 0 0.25 0.25 {}
T {@name} -55 85 0 0 0.2 0.2 {}
