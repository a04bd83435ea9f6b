v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -600 -340 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -600 -320 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -600 -300 0 0 {name=p_bias lab=bias}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l1 lab=pb}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l3 lab=bias}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l4 lab=vss}
T {unit bias copy, 10 uA} -400 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -300 0 0 {name=MP0 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l6 lab=pb}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l7 lab=pb}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l8 lab=vdd}
T {PMOS reference, 1.25 uA/um} -400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MPB1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l10 lab=vcn}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 lab=pb}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdd}
T {10 uA into the vcn diode} -100 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 lab=vcn}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l15 lab=vcn}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 lab=vss}
T {sets sink Vds about 0.25 V} -100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MNB2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l17 lab=vcp}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l19 lab=bias}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l20 lab=vss}
T {unit copy, 10 uA vcp leg} 200 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MPB2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l22 lab=vcp}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l23 lab=vcp}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l24 lab=vdd}
T {keeps MP13/MP14 saturated} 200 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MP5 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l26 lab=ts}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l27 lab=pb}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l28 lab=vdd}
T {tail 80 uA} 500 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MP1 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l29 lab=ts}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l30 lab=f1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l32 lab=ts}
T {gm 0.55 mS, bulk on ts} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MP2 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l33 lab=ts}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l34 lab=f2}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l36 lab=ts}
T {matched to MP1} 800 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN9 L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l37 lab=f1}
C {devices/lab_pin.sym} 620 330 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l39 lab=bias}
C {devices/lab_pin.sym} 620 300 0 1 {name=l40 lab=vss}
T {five unit copies, 50 uA} 500 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MN10 L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l41 lab=f2}
C {devices/lab_pin.sym} 920 330 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 880 300 0 0 {name=l43 lab=bias}
C {devices/lab_pin.sym} 920 300 0 1 {name=l44 lab=vss}
T {five unit copies, 50 uA} 800 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MN11 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l45 lab=x1}
C {devices/lab_pin.sym} 620 130 0 1 {name=l46 lab=f1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l47 lab=vcn}
C {devices/lab_pin.sym} 620 100 0 1 {name=l48 lab=vss}
T {cascode at 10 uA} 500 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MN12 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l49 lab=d2}
C {devices/lab_pin.sym} 920 130 0 1 {name=l50 lab=f2}
C {devices/lab_pin.sym} 880 100 0 0 {name=l51 lab=vcn}
C {devices/lab_pin.sym} 920 100 0 1 {name=l52 lab=vss}
T {matched to MN11} 800 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MP13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l54 lab=p1}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l55 lab=d2}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l56 lab=vdd}
T {mirror, L=1 for output resistance} 1100 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MP14 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l58 lab=p2}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l59 lab=d2}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l60 lab=vdd}
T {mirror diode side} 1400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MP15 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l61 lab=p1}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l62 lab=x1}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l63 lab=vcp}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l64 lab=vdd}
T {cascode, x1 output of stage one} 1100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=MP16 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l65 lab=p2}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l66 lab=d2}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l67 lab=vcp}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l68 lab=vdd}
T {cascode, diode side} 1400 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MN6 L=0.25 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l71 lab=x1}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l72 lab=vss}
T {200 uA, short L keeps x1 light} 1700 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=MP7 L=1 W=160 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l74 lab=out}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l75 lab=pb}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l76 lab=vdd}
T {20 units of MP0, 200 uA for p2 into 4 pF} 1700 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -100 0 0 {name=RZ W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -130 0 1 {name=l77 lab=x1}
C {devices/lab_pin.sym} 2100 -70 0 1 {name=l78 lab=z}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l79 lab=vss}
T {1 kOhm, zero near 130 MHz, no low doublet} 2000 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=CC model=cap_mim_m3_1 W=24.35 L=24.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l80 lab=z}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l81 lab=out}
T {1.2 pF, 52 MHz in hold, 59 deg into 4 pF} 2000 145 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2400 -100 0 0 {name=CW1 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 2400 -110 0 1 {name=l82 lab=x1}
T {stage one output} 2300 -65 0 0 0.2 0.2 {}
