* two cells for the keeper tests
.subckt amp vdd vss in out
m1 out in vss vss nmos w=1 l=1
c1 in sum 1p
.ends
.subckt switch a b g
m2 a g b b nmos w=1 l=1
.ends
