v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static NAND2} -200 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -100 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=b}
C {devices/opin.sym} -200 -20 0 0 {name=p5 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
T {static decode, near minimum} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=y}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdd}
T {as M1} 260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 90 0 1 {name=l11 lab=mid}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 lab=vss}
T {stacked pair, twice the single nfet} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l13 lab=mid}
C {devices/lab_pin.sym} -20 180 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 20 210 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 180 0 1 {name=l16 lab=vss}
T {as M3} 60 160 0 0 0.2 0.2 {}
