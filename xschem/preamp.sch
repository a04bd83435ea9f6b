v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ALFIS video preamplifier} -600 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=in}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=fb}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=restore}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=vcm_pre}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=bias}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=MB1 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l9 lab=vbp_diode}
C {devices/lab_pin.sym} -380 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -420 0 0 0 {name=l11 lab=bias}
C {devices/lab_pin.sym} -380 0 0 1 {name=l12 lab=vss}
T {four unit copies, 40 uA} -355 -45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=MB2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l14 lab=vbp_diode}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l15 lab=vbp_diode}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l16 lab=vdd}
T {vbp diode, 2.5 uA/um} -355 -245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MB3P L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l18 lab=vbn_diode}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l20 lab=vdd}
T {20 uA into vbn} -155 -245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MB3 L=2 W=4.48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l21 lab=vbn_diode}
C {devices/lab_pin.sym} -180 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -220 0 0 0 {name=l23 lab=vbn_diode}
C {devices/lab_pin.sym} -180 0 0 1 {name=l24 lab=vss}
T {sink replica at 1/25} -155 -45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MB5P L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l26 lab=vcn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l27 lab=vbp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l28 lab=vdd}
T {10 uA into vcn} 45 -245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l29 lab=vcn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l31 lab=vcn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l32 lab=vss}
T {narrow diode, vcn near 0.99 V} 45 -45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB6N L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l33 lab=vcp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l35 lab=bias}
C {devices/lab_pin.sym} 220 0 0 1 {name=l36 lab=vss}
T {one unit copy, 10 uA} 245 -45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MB6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l38 lab=vcp}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l39 lab=vcp}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l40 lab=vdd}
T {narrow diode, vcp near 0.33 V} 245 -245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5 L=1 W=384 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l42 lab=tail}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l44 lab=vdd}
T {tail 960 uA, 96 x MB2 finger, for the gm that settles Cc in a 37.5 ns clamp} 645 -445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M1 L=0.5 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l46 lab=f1}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l47 lab=sum}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l48 lab=tail}
T {gm 4.4 mS at 480 uA, large for 1/f} 545 -245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M2 L=0.5 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l50 lab=f2}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l51 lab=vcm_pre}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l52 lab=tail}
T {matches M1} 745 -245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M3A L=2 W=168 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l53 lab=f1}
C {devices/lab_pin.sym} 520 430 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 480 400 0 0 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 520 400 0 1 {name=l56 lab=vss}
T {sink 750 uA, 270 uA above half the tail so M4A never cuts off, L=2 for 1/f} 545 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M3B L=2 W=168 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l57 lab=f2}
C {devices/lab_pin.sym} 720 430 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 680 400 0 0 {name=l59 lab=vbn}
C {devices/lab_pin.sym} 720 400 0 1 {name=l60 lab=vss}
T {matches M3A} 745 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M4A L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 520 230 0 1 {name=l62 lab=f1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l63 lab=gba}
C {devices/lab_pin.sym} 520 200 0 1 {name=l64 lab=vss}
T {weak inversion, vdsat 0.1 V for the 0.45 V low end} 545 155 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M4B L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l65 lab=mir}
C {devices/lab_pin.sym} 720 230 0 1 {name=l66 lab=f2}
C {devices/lab_pin.sym} 680 200 0 0 {name=l67 lab=vcn}
C {devices/lab_pin.sym} 720 200 0 1 {name=l68 lab=vss}
T {matches M4A} 745 155 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M6A L=0.5 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l69 lab=p1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l70 lab=out}
C {devices/lab_pin.sym} 480 0 0 0 {name=l71 lab=gbp}
C {devices/lab_pin.sym} 520 0 0 1 {name=l72 lab=vdd}
T {wide for vdsat 0.19 V at the 1.35 V top end} 545 -45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M6B L=0.5 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l73 lab=p2}
C {devices/lab_pin.sym} 720 30 0 1 {name=l74 lab=mir}
C {devices/lab_pin.sym} 680 0 0 0 {name=l75 lab=vcp}
C {devices/lab_pin.sym} 720 0 0 1 {name=l76 lab=vdd}
T {matches M6A} 745 -45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=M7A L=0.5 W=70 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l78 lab=p1}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l79 lab=mir}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l80 lab=vdd}
T {mirror load 260 uA, short for the mirror pole} 545 -645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M7B L=0.5 W=70 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l82 lab=p2}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l83 lab=mir}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l84 lab=vdd}
T {matches M7A} 745 -645 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MBS1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l86 lab=nsf}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l87 lab=vbp}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l88 lab=vdd}
T {20 uA for the follower} 1045 -245 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MSF L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l89 lab=nsf}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l91 lab=f1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l92 lab=nsf}
T {level shift up from f1, sets f1 near 0.26 V} 1045 -45 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MBS2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l94 lab=gba}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l95 lab=vbp}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l96 lab=vdd}
T {20 uA booster load} 1245 -245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l97 lab=gba}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l99 lab=nsf}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l100 lab=vss}
T {booster gain stage} 1245 -45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MBP1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l101 lab=psf}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=l103 lab=bias}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l104 lab=vss}
T {two unit copies, 20 uA} 1045 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MPSF L=0.5 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l106 lab=psf}
C {devices/lab_pin.sym} 980 200 0 0 {name=l107 lab=p1}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l108 lab=vss}
T {level shift down from p1} 1045 155 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MBP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l109 lab=gbp}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l111 lab=bias}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l112 lab=vss}
T {two unit copies, 20 uA} 1245 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPCS L=0.25 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l114 lab=gbp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l115 lab=psf}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l116 lab=vdd}
T {sets p1 near 1.54 V} 1245 155 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 400 0 0 {name=MDP L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 370 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -380 430 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} -420 400 0 0 {name=l119 lab=vbp}
C {devices/lab_pin.sym} -380 400 0 1 {name=l120 lab=vdd}
T {about 3.4 pF of gate, filters bias noise} -355 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MDN L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} -180 430 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} -220 400 0 0 {name=l123 lab=vbn}
C {devices/lab_pin.sym} -180 400 0 1 {name=l124 lab=vss}
T {about 3.4 pF of gate, filters bias noise} -155 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MDCN L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 20 430 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l127 lab=vcn}
C {devices/lab_pin.sym} 20 400 0 1 {name=l128 lab=vss}
T {about 3.4 pF of gate, filters bias noise} 45 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MDCP L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l131 lab=vcp}
C {devices/lab_pin.sym} 220 400 0 1 {name=l132 lab=vdd}
T {about 3.4 pF of gate, filters bias noise} 245 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=CIN model=cap_mim_m3_1 W=29.62 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l133 lab=sum}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l134 lab=in}
T {Cin 0.94 pF, ratio set by W to land typical on trim code 8, c1 on the driven side} 1545 -445 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=CF model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l135 lab=sum}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l136 lab=fb}
T {Cf 0.5 pF, c1 on the output side} 1545 -245 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSW L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l137 lab=fb}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l138 lab=sum}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l139 lab=restore_gate}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l140 lab=vss}
T {about 4 kOhm, small charge and leakage} 1545 -45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l141 lab=restore_b}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l143 lab=restore}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l144 lab=vss}
T {minimum input load} 1545 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l146 lab=restore_b}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l147 lab=restore}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l148 lab=vdd}
T {minimum input load} 1545 155 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l149 lab=restore_gate}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l151 lab=restore_b}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l152 lab=vss}
T {drives one small gate} 1745 355 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l154 lab=restore_gate}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l155 lab=restore_b}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l156 lab=vdd}
T {drives one small gate} 1745 155 0 0 0.18 0.18 {}
C {devices/parax_cap.sym} 1800 -400 0 0 {name=CW1 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1800 -410 0 1 {name=l157 lab=sum}
T {summing node routing} 1845 -445 0 0 0.18 0.18 {}
C {devices/parax_cap.sym} 1800 -300 0 0 {name=CW2 gnd=vss value=30f m=1}
C {devices/lab_pin.sym} 1800 -310 0 1 {name=l158 lab=out}
T {output routing to the ports} 1845 -345 0 0 0.18 0.18 {}
C {devices/parax_cap.sym} 1800 -200 0 0 {name=CW3 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1800 -210 0 1 {name=l159 lab=fb}
T {feedback return from the level above} 1845 -245 0 0 0.18 0.18 {}
C {devices/parax_cap.sym} 1800 -100 0 0 {name=CW4 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1800 -110 0 1 {name=l160 lab=tail}
T {tail routing across the input pair} 1845 -145 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -300 0 0 {name=CL model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l161 lab=out}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l162 lab=vss}
T {1.15 pF output load; keeps 55 degrees in restore and integrate, when X floats and Cc hardly loads the output} 2120 -310 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} -400 600 0 0 {name=RFBP W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 570 0 1 {name=lfpa lab=vbp_diode}
C {devices/lab_pin.sym} -400 630 0 1 {name=lfpb lab=vbp}
C {devices/lab_pin.sym} -420 600 0 0 {name=lfpc lab=vss}
T {200 kOhm into MDP, 230 kHz, keeps mirror noise off the tail} -355 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} -200 600 0 0 {name=RFBN W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 570 0 1 {name=lfna lab=vbn_diode}
C {devices/lab_pin.sym} -200 630 0 1 {name=lfnb lab=vbn}
C {devices/lab_pin.sym} -220 600 0 0 {name=lfnc lab=vss}
T {200 kOhm into MDN, 230 kHz, keeps mirror noise off the sinks} -155 590 0 0 0.18 0.18 {}
