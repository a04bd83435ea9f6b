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
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l1 lab=pbr}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l3 lab=bias}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l4 lab=vss}
T {unit copy of the bias line, 10 uA} -400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R0 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l6 lab=sp0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=vss}
T {0.2 V of source degeneration} -100 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MP0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l8 lab=sp0}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l9 lab=pbr}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 lab=pbr}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l11 lab=vdd}
T {PMOS reference diode, 10 uA} 200 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RFPB[1:10] W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l12 lab=pbr,pb_mid[1:9]}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l13 lab=pb_mid[1:9],pb}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=vss}
T {200 kOhm gate filter in ten units} 500 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CFPB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l15 lab=pb}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l16 lab=vdd}
T {1.8 pF gate filter} 800 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=RB1 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l18 lab=sb1}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l19 lab=vss}
T {matches R0} 1100 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MPB1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l20 lab=sb1}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l21 lab=vcnr}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l23 lab=vdd}
T {10 uA into the vcn diode} 1400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MNB1 L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l24 lab=vcnr}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l26 lab=vcnr}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l27 lab=vss}
T {short diode keeps f1 below a 0.25 V input} 1700 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -100 0 0 {name=RFVCN[1:10] W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -130 0 1 {name=l28 lab=vcnr,vcn_mid[1:9]}
C {devices/lab_pin.sym} -300 -70 0 1 {name=l29 lab=vcn_mid[1:9],vcn}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l30 lab=vss}
T {200 kOhm gate filter in ten units} -400 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CFVCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l31 lab=vcn}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l32 lab=vss}
T {1.8 pF gate filter} -100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -100 0 0 {name=RB3 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l34 lab=sb3}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l35 lab=vss}
T {matches R0} 200 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MPB3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l36 lab=sb3}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l37 lab=gsr}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l39 lab=vdd}
T {10 uA into the sink replica} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MNR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l40 lab=gsr}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l41 lab=sr}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l42 lab=gsr}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l43 lab=vss}
T {sink replica at 10 uA} 800 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -100 0 0 {name=RR W=0.35 L=14.09 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l44 lab=sr}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l46 lab=vss}
T {sink resistor scaled to 10 uA} 1100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -100 0 0 {name=RFGS[1:10] W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l47 lab=gsr,gs_mid[1:9]}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l48 lab=gs_mid[1:9],gs}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l49 lab=vss}
T {200 kOhm gate filter in ten units} 1400 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=CFGS model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l50 lab=gs}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l51 lab=vss}
T {1.8 pF gate filter} 1700 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MNB2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l52 lab=vcpr}
C {devices/lab_pin.sym} -280 130 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} -320 100 0 0 {name=l54 lab=bias}
C {devices/lab_pin.sym} -280 100 0 1 {name=l55 lab=vss}
T {unit copy, 10 uA vcp leg} -400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MPB2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l57 lab=vcpr}
C {devices/lab_pin.sym} -20 100 0 0 {name=l58 lab=vcpr}
C {devices/lab_pin.sym} 20 100 0 1 {name=l59 lab=vdd}
T {keeps MP13 and MP14 saturated} -100 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=RFVCP[1:10] W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l60 lab=vcpr,vcp_mid[1:9]}
C {devices/lab_pin.sym} 300 130 0 1 {name=l61 lab=vcp_mid[1:9],vcp}
C {devices/lab_pin.sym} 280 100 0 0 {name=l62 lab=vss}
T {200 kOhm gate filter in ten units} 200 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CFVCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 1 {name=l63 lab=vcp}
C {devices/lab_pin.sym} 600 130 0 1 {name=l64 lab=vdd}
T {1.8 pF gate filter} 500 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=R5 W=2.85 L=6.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 70 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 900 130 0 1 {name=l66 lab=s5}
C {devices/lab_pin.sym} 880 100 0 0 {name=l67 lab=vss}
T {tail degeneration, matches R0} 800 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MP5 L=1 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l68 lab=s5}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l69 lab=ts}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l70 lab=pb}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l71 lab=vdd}
T {24 units, 240 uA tail} 1100 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=MP1 L=0.35 W=140 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l72 lab=ts}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l73 lab=f1}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l74 lab=inp}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l75 lab=ts}
T {weak inversion for gm at 120 uA} 1400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 100 0 0 {name=MP2 L=0.35 W=140 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l76 lab=ts}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l77 lab=f2}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l78 lab=inn}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l79 lab=ts}
T {matched to MP1} 1700 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MN9 L=1 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 1 {name=l80 lab=f1}
C {devices/lab_pin.sym} -280 330 0 1 {name=l81 lab=s9}
C {devices/lab_pin.sym} -320 300 0 0 {name=l82 lab=gs}
C {devices/lab_pin.sym} -280 300 0 1 {name=l83 lab=vss}
T {140 uA sink} -400 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R9 W=1.41 L=3.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l84 lab=s9}
C {devices/lab_pin.sym} 0 330 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l86 lab=vss}
T {0.15 V drop, all the headroom allows} -100 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN10 L=1 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l87 lab=f2}
C {devices/lab_pin.sym} 320 330 0 1 {name=l88 lab=s10}
C {devices/lab_pin.sym} 280 300 0 0 {name=l89 lab=gs}
C {devices/lab_pin.sym} 320 300 0 1 {name=l90 lab=vss}
T {matched to MN9} 200 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R10 W=1.41 L=3.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 1 {name=l91 lab=s10}
C {devices/lab_pin.sym} 600 330 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l93 lab=vss}
T {matched to R9} 500 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MN11 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l94 lab=x1}
C {devices/lab_pin.sym} 920 330 0 1 {name=l95 lab=f1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l96 lab=vcn}
C {devices/lab_pin.sym} 920 300 0 1 {name=l97 lab=vss}
T {cascode} 800 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MN12 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l98 lab=d2}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l99 lab=f2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l100 lab=vcn}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l101 lab=vss}
T {matched to MN11} 1100 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MP13 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l103 lab=p1}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l104 lab=d2}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l105 lab=vdd}
T {long mirror, low gm} 1400 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MP14 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l107 lab=p2}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l108 lab=d2}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l109 lab=vdd}
T {mirror diode side} 1700 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 500 0 0 {name=MP15 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 1 {name=l110 lab=p1}
C {devices/lab_pin.sym} -280 530 0 1 {name=l111 lab=x1}
C {devices/lab_pin.sym} -320 500 0 0 {name=l112 lab=vcp}
C {devices/lab_pin.sym} -280 500 0 1 {name=l113 lab=vdd}
T {cascode, x1 output of stage one} -400 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MP16 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l114 lab=p2}
C {devices/lab_pin.sym} 20 530 0 1 {name=l115 lab=d2}
C {devices/lab_pin.sym} -20 500 0 0 {name=l116 lab=vcp}
C {devices/lab_pin.sym} 20 500 0 1 {name=l117 lab=vdd}
T {cascode, diode side} -100 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNB4 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l118 lab=gkr}
C {devices/lab_pin.sym} 320 530 0 1 {name=l119 lab=sk}
C {devices/lab_pin.sym} 280 500 0 0 {name=l120 lab=gkr}
C {devices/lab_pin.sym} 320 500 0 1 {name=l121 lab=vss}
T {output sink replica at 10 uA} 200 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=RK W=1.41 L=30.01 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 1 {name=l122 lab=sk}
C {devices/lab_pin.sym} 600 530 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 580 500 0 0 {name=l124 lab=vss}
T {replica of R7} 500 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=RFGK[1:10] W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 470 0 1 {name=l125 lab=gkr,gk_mid[1:9]}
C {devices/lab_pin.sym} 900 530 0 1 {name=l126 lab=gk_mid[1:9],gk}
C {devices/lab_pin.sym} 880 500 0 0 {name=l127 lab=vss}
T {200 kOhm gate filter in ten units} 800 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CFGK model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l128 lab=gk}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l129 lab=vss}
T {1.8 pF gate filter} 1100 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 500 0 0 {name=RB4 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l131 lab=sb4}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l132 lab=vss}
T {matches R0} 1400 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 500 0 0 {name=MPB5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l133 lab=sb4}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l134 lab=gkr}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l135 lab=pb}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l136 lab=vdd}
T {10 uA into the output replica} 1700 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 700 0 0 {name=MP6 L=0.35 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 670 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} -280 730 0 1 {name=l138 lab=out}
C {devices/lab_pin.sym} -320 700 0 0 {name=l139 lab=x1}
C {devices/lab_pin.sym} -280 700 0 1 {name=l140 lab=vdd}
T {PMOS output, a third of the NMOS noise} -400 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN7 L=1 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l141 lab=out}
C {devices/lab_pin.sym} 20 730 0 1 {name=l142 lab=s7}
C {devices/lab_pin.sym} -20 700 0 0 {name=l143 lab=gk}
C {devices/lab_pin.sym} 20 700 0 1 {name=l144 lab=vss}
T {24 units, 240 uA sink} -100 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 700 0 0 {name=R7 W=2.85 L=1.37 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 670 0 1 {name=l145 lab=s7}
C {devices/lab_pin.sym} 300 730 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 280 700 0 0 {name=l147 lab=vss}
T {300 Ohm, keeps 0.25 V output range} 200 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=RZ W=2.85 L=20.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 670 0 1 {name=l148 lab=x1}
C {devices/lab_pin.sym} 600 730 0 1 {name=l149 lab=z}
C {devices/lab_pin.sym} 580 700 0 0 {name=l150 lab=vss}
T {2.5 kOhm, zero keeps 55 deg into Cs with res and cap low} 500 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=CC model=cap_mim_m3_1 W=24.34 L=24.34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 1 {name=l151 lab=out}
C {devices/lab_pin.sym} 900 730 0 1 {name=l152 lab=z}
T {1.2 pF keeps the tracking lag near 2 ns; bottom plate on z, off the output} 800 745 0 0 0.2 0.2 {}
