v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim tap: select gate and switch} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=a_n}
C {devices/ipin.sym} -200 -100 0 0 {name=p4 lab=b_n}
C {devices/iopin.sym} -200 -60 0 0 {name=p5 lab=tap}
C {devices/iopin.sym} -200 -40 0 0 {name=p6 lab=y}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=well}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l2 lab=a_n}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l4 lab=vdd}
T {series pair, wide enough to pull the switch gate up} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l6 lab=b_n}
C {devices/lab_pin.sym} 20 10 0 1 {name=l7 lab=select}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l8 lab=vdd}
T {as M1} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=select}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=a_n}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {static, near minimum} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l13 lab=select}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 lab=b_n}
C {devices/lab_pin.sym} 220 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l16 lab=vss}
T {as M3} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=y}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=select}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=tap}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=well}
T {129 Ohm at Y = 0.7 V at ss_hot, under the 140 Ohm that R0 drift allows;} 560 -20 0 0 0.2 0.2 {}
T {its isolated p-well follows buf_out, so its junctions on Y do not swing} 560 0 0 0 0.2 0.2 {}
