v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
T {inp} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
T {inn} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
T {bias} -55 84 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
T {out} 55 4 0 1 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=inp dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=inn dir=in}
B 5 77.5 7.5 82.5 12.5 {name=out dir=out}
B 5 -82.5 87.5 -77.5 92.5 {name=bias dir=in}
P 4 5 -60 -10 60 -10 60 110 -60 110 -60 -10 {}
T {sample_hold_ota} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 115 0 0 0.2 0.2 {}
