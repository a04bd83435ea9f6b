v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ALFIS video preamplifier} -600 -720 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=in}
C {devices/opin.sym} -600 -540 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=fb}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=restore}
C {devices/ipin.sym} -600 -480 0 0 {name=p7 lab=vcm_pre}
C {devices/ipin.sym} -600 -460 0 0 {name=p8 lab=bias}
C {sky130_fd_pr/res_high_po.sym} -400 -300 0 0 {name=RFV W=0.35 L=4000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -330 0 1 {name=l1 lab=vcm_f}
C {devices/lab_pin.sym} -400 -270 0 1 {name=l2 lab=vcm_pre}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l3 lab=vss}
T {4.0 MOhm, vcm_pre filter near 2 kHz} -355 -345 0 0 0.18 0.18 {}
T {vcm_pre is filtered again here, because the bias cell filter passes its own resistor noise above 70 kHz.} -355 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MDV1 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l6 lab=vcm_f}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l7 lab=vss}
T {6.5 pF at most, three keep its noise below 100 kHz; n-well, source and drain on vss,} -55 -345 0 0 0.18 0.18 {}
T {so the gate sits in accumulation and vcm_f stays with vcm_pre, not with vdd} -55 -330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MDV2 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 lab=vcm_f}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l11 lab=vss}
T {as MDV1} 245 -345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MDV3 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l14 lab=vcm_f}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l15 lab=vss}
T {as MDV1} 545 -345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 20 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -10 0 1 {name=l16 lab=vbp_diode}
C {devices/lab_pin.sym} -380 50 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} -420 20 0 0 {name=l18 lab=bias}
C {devices/lab_pin.sym} -380 20 0 1 {name=l19 lab=vss}
T {one bias unit, 10 uA} -355 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 20 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -10 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -80 50 0 1 {name=l21 lab=vbp_diode}
C {devices/lab_pin.sym} -120 20 0 0 {name=l22 lab=vbp_diode}
C {devices/lab_pin.sym} -80 20 0 1 {name=l23 lab=vdd}
T {tail reference, one M5 finger} -55 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 200 20 0 0 {name=RFBP W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -10 0 1 {name=l24 lab=vbp_diode}
C {devices/lab_pin.sym} 200 50 0 1 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 180 20 0 0 {name=l26 lab=vss}
T {0.46 MOhm into MDP and the M5 gate} 245 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 20 0 0 {name=MDP L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 520 50 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 480 20 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 520 20 0 1 {name=l30 lab=vdd}
T {6.8 pF gate filter} 545 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 20 0 0 {name=MB3P L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 820 50 0 1 {name=l32 lab=vbn_diode}
C {devices/lab_pin.sym} 780 20 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 820 20 0 1 {name=l34 lab=vdd}
T {10 uA into the sink replica} 845 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 20 0 0 {name=MB3 L=1 W=3.88 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l35 lab=vbn_diode}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l36 lab=s3r}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l37 lab=vbn_diode}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l38 lab=vss}
T {sink replica at 1/68} 1145 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1400 20 0 0 {name=RS3R W=0.69 L=15.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -10 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l40 lab=s3r}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l41 lab=vss}
T {68 x the sink degeneration} 1445 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1700 20 0 0 {name=RFBN W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -10 0 1 {name=l42 lab=vbn_diode}
C {devices/lab_pin.sym} 1700 50 0 1 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 1680 20 0 0 {name=l44 lab=vss}
T {0.18 MOhm into MDN and the sink gates} 1745 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 20 0 0 {name=MDN L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1980 20 0 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 2020 20 0 1 {name=l48 lab=vss}
T {6.8 pF gate filter} 2045 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 340 0 0 {name=MB5P L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 310 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -380 370 0 1 {name=l50 lab=vcn_diode}
C {devices/lab_pin.sym} -420 340 0 0 {name=l51 lab=vbp}
C {devices/lab_pin.sym} -380 340 0 1 {name=l52 lab=vdd}
T {10 uA into the vcn diode} -355 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 340 0 0 {name=MB5 L=2 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 310 0 1 {name=l53 lab=vcn_diode}
C {devices/lab_pin.sym} -80 370 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} -120 340 0 0 {name=l55 lab=vcn_diode}
C {devices/lab_pin.sym} -80 340 0 1 {name=l56 lab=vss}
T {narrow diode, puts f2 near f1} -55 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 200 340 0 0 {name=RFCN W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 310 0 1 {name=l57 lab=vcn_diode}
C {devices/lab_pin.sym} 200 370 0 1 {name=l58 lab=vcn}
C {devices/lab_pin.sym} 180 340 0 0 {name=l59 lab=vss}
T {0.9 MOhm into MDCN} 245 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 340 0 0 {name=MDCN L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 310 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 520 370 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 480 340 0 0 {name=l62 lab=vcn}
C {devices/lab_pin.sym} 520 340 0 1 {name=l63 lab=vss}
T {3.4 pF gate filter} 545 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 340 0 0 {name=MB6N L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 310 0 1 {name=l64 lab=vcp_diode}
C {devices/lab_pin.sym} 820 370 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 780 340 0 0 {name=l66 lab=bias}
C {devices/lab_pin.sym} 820 340 0 1 {name=l67 lab=vss}
T {one bias unit, 10 uA} 845 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 340 0 0 {name=MB6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l69 lab=vcp_diode}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l70 lab=vcp_diode}
C {devices/lab_pin.sym} 1120 340 0 1 {name=l71 lab=vdd}
T {narrow diode, vcp near 0.33 V} 1145 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1400 340 0 0 {name=RFCP W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 310 0 1 {name=l72 lab=vcp_diode}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l73 lab=vcp}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l74 lab=vss}
T {0.9 MOhm into MDCP} 1445 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 340 0 0 {name=MDCP L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 310 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l77 lab=vcp}
C {devices/lab_pin.sym} 1720 340 0 1 {name=l78 lab=vdd}
T {3.4 pF gate filter} 1745 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 340 0 0 {name=MCCP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l80 lab=vcc_diode}
C {devices/lab_pin.sym} 1980 340 0 0 {name=l81 lab=vbp}
C {devices/lab_pin.sym} 2020 340 0 1 {name=l82 lab=vdd}
T {10 uA into RCC} 2045 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2300 340 0 0 {name=RCC W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 310 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l84 lab=vcc_diode}
C {devices/lab_pin.sym} 2280 340 0 0 {name=l85 lab=vss}
T {vcc near 0.18 V} 2345 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2600 340 0 0 {name=RFCC W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 310 0 1 {name=l86 lab=vcc_diode}
C {devices/lab_pin.sym} 2600 370 0 1 {name=l87 lab=vcc}
C {devices/lab_pin.sym} 2580 340 0 0 {name=l88 lab=vss}
T {91 kOhm into MDCC} 2645 295 0 0 0.18 0.18 {}
T {The large gates of M1C and M2C kick vcc when the amplifier starts from a railed operating point, so this filter is kept short.} 2645 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 340 0 0 {name=MDCC L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 310 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2920 370 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2880 340 0 0 {name=l91 lab=vcc}
C {devices/lab_pin.sym} 2920 340 0 1 {name=l92 lab=vss}
T {3.4 pF gate filter in accumulation on vss, because vcc is set by RCC to vss} 2945 295 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 660 0 0 {name=M5 L=1 W=384 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 630 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} -380 690 0 1 {name=l94 lab=tail}
C {devices/lab_pin.sym} -420 660 0 0 {name=l95 lab=vbp}
C {devices/lab_pin.sym} -380 660 0 1 {name=l96 lab=vdd}
T {tail 960 uA, 96 x MB2} -355 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 660 0 0 {name=M1 L=0.35 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 630 0 1 {name=l97 lab=tail}
C {devices/lab_pin.sym} -80 690 0 1 {name=l98 lab=d1}
C {devices/lab_pin.sym} -120 660 0 0 {name=l99 lab=sum}
C {devices/lab_pin.sym} -80 660 0 1 {name=l100 lab=tail}
T {gm 5 mS at 480 uA, short for less gate load} -55 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 660 0 0 {name=M2 L=0.35 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l101 lab=tail}
C {devices/lab_pin.sym} 220 690 0 1 {name=l102 lab=d2}
C {devices/lab_pin.sym} 180 660 0 0 {name=l103 lab=vcm_f}
C {devices/lab_pin.sym} 220 660 0 1 {name=l104 lab=tail}
T {matches M1} 245 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 660 0 0 {name=M1C L=0.35 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 630 0 1 {name=l105 lab=d1}
C {devices/lab_pin.sym} 520 690 0 1 {name=l106 lab=f1}
C {devices/lab_pin.sym} 480 660 0 0 {name=l107 lab=vcc}
C {devices/lab_pin.sym} 520 660 0 1 {name=l108 lab=d1}
T {input cascode, keeps f1 high impedance} 545 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 660 0 0 {name=M2C L=0.35 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l109 lab=d2}
C {devices/lab_pin.sym} 820 690 0 1 {name=l110 lab=f2}
C {devices/lab_pin.sym} 780 660 0 0 {name=l111 lab=vcc}
C {devices/lab_pin.sym} 820 660 0 1 {name=l112 lab=d2}
T {matches M1C} 845 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 660 0 0 {name=M3A L=1 W=264 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l113 lab=f1}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l114 lab=s3a}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l115 lab=vbn}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l116 lab=vss}
T {sink 680 uA, vdsat 0.14 V} 1145 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 660 0 0 {name=M3B L=1 W=264 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l117 lab=f2}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l118 lab=s3b}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l119 lab=vbn}
C {devices/lab_pin.sym} 1420 660 0 1 {name=l120 lab=vss}
T {matches M3A} 1445 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1700 660 0 0 {name=RS3A1 W=2.85 L=2.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l122 lab=s3a}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l123 lab=vss}
T {four in parallel, 114 Ohm} 1745 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2000 660 0 0 {name=RS3A2 W=2.85 L=2.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2000 690 0 1 {name=l125 lab=s3a}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l126 lab=vss}
T {as RS3A1} 2045 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2300 660 0 0 {name=RS3A3 W=2.85 L=2.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 630 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2300 690 0 1 {name=l128 lab=s3a}
C {devices/lab_pin.sym} 2280 660 0 0 {name=l129 lab=vss}
T {as RS3A1} 2345 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2600 660 0 0 {name=RS3A4 W=2.85 L=2.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 630 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2600 690 0 1 {name=l131 lab=s3a}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l132 lab=vss}
T {as RS3A1} 2645 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2900 660 0 0 {name=RS3B1 W=2.85 L=2.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 630 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 2900 690 0 1 {name=l134 lab=s3b}
C {devices/lab_pin.sym} 2880 660 0 0 {name=l135 lab=vss}
T {as RS3A1} 2945 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 3200 660 0 0 {name=RS3B2 W=2.85 L=2.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 630 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 3200 690 0 1 {name=l137 lab=s3b}
C {devices/lab_pin.sym} 3180 660 0 0 {name=l138 lab=vss}
T {as RS3A1} 3245 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 3500 660 0 0 {name=RS3B3 W=2.85 L=2.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 630 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 3500 690 0 1 {name=l140 lab=s3b}
C {devices/lab_pin.sym} 3480 660 0 0 {name=l141 lab=vss}
T {as RS3A1} 3545 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 3800 660 0 0 {name=RS3B4 W=2.85 L=2.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 630 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 3800 690 0 1 {name=l143 lab=s3b}
C {devices/lab_pin.sym} 3780 660 0 0 {name=l144 lab=vss}
T {as RS3A1} 3845 615 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 980 0 0 {name=M4A L=0.5 W=80 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 950 0 1 {name=l145 lab=out}
C {devices/lab_pin.sym} -380 1010 0 1 {name=l146 lab=f1}
C {devices/lab_pin.sym} -420 980 0 0 {name=l147 lab=gba}
C {devices/lab_pin.sym} -380 980 0 1 {name=l148 lab=vss}
T {weak inversion for the 0.5 V low end} -355 935 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 980 0 0 {name=M4B L=0.5 W=80 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 950 0 1 {name=l149 lab=mir}
C {devices/lab_pin.sym} -80 1010 0 1 {name=l150 lab=f2}
C {devices/lab_pin.sym} -120 980 0 0 {name=l151 lab=vcn}
C {devices/lab_pin.sym} -80 980 0 1 {name=l152 lab=vss}
T {matches M4A} -55 935 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=M6A L=0.5 W=160 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 1 {name=l153 lab=p1}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l154 lab=out}
C {devices/lab_pin.sym} 180 980 0 0 {name=l155 lab=gbp}
C {devices/lab_pin.sym} 220 980 0 1 {name=l156 lab=vdd}
T {wide for the 1.3 V top end at 1.71 V} 245 935 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 980 0 0 {name=M6B L=0.5 W=160 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 950 0 1 {name=l157 lab=p2}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l158 lab=mir}
C {devices/lab_pin.sym} 480 980 0 0 {name=l159 lab=vcp}
C {devices/lab_pin.sym} 520 980 0 1 {name=l160 lab=vdd}
T {matches M6A} 545 935 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 980 0 0 {name=M7A L=0.5 W=112 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 950 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l162 lab=p1}
C {devices/lab_pin.sym} 780 980 0 0 {name=l163 lab=mir}
C {devices/lab_pin.sym} 820 980 0 1 {name=l164 lab=vdd}
T {mirror 200 uA, vdsat 0.17 V} 845 935 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 980 0 0 {name=M7B L=0.5 W=112 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l166 lab=p2}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l167 lab=mir}
C {devices/lab_pin.sym} 1120 980 0 1 {name=l168 lab=vdd}
T {matches M7A} 1145 935 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1300 0 0 {name=MBS1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1270 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} -380 1330 0 1 {name=l170 lab=nsf}
C {devices/lab_pin.sym} -420 1300 0 0 {name=l171 lab=vbp}
C {devices/lab_pin.sym} -380 1300 0 1 {name=l172 lab=vdd}
T {10 uA for the follower} -355 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 1300 0 0 {name=MSF L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 1270 0 1 {name=l173 lab=nsf}
C {devices/lab_pin.sym} -80 1330 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} -120 1300 0 0 {name=l175 lab=f1}
C {devices/lab_pin.sym} -80 1300 0 1 {name=l176 lab=nsf}
T {level shift up from f1} -55 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MBS2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l178 lab=gba}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l179 lab=vbb}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l180 lab=vdd}
T {booster load, current set by the replica} 245 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=MCS L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l181 lab=gba}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l183 lab=nsf}
C {devices/lab_pin.sym} 520 1300 0 1 {name=l184 lab=vss}
T {booster gain stage, long for 1/f} 545 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=CBA model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l185 lab=gba}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l186 lab=vss}
T {0.5 pF, booster crossover near 16 MHz} 845 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1300 0 0 {name=RR1 W=0.35 L=900 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l187 lab=vr1}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l189 lab=vss}
T {divider, vr1 = 0.18 vdd} 1145 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1300 0 0 {name=RR2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1270 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1400 1330 0 1 {name=l191 lab=vr1}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l192 lab=vss}
T {divider bottom} 1445 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1300 0 0 {name=MDR L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l195 lab=vr1}
C {devices/lab_pin.sym} 1720 1300 0 1 {name=l196 lab=vss}
T {3.4 pF on the tap, in accumulation on vss like the tap} 1745 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=MBS1R L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l198 lab=nsfr}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l199 lab=vbp}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l200 lab=vdd}
T {MBS1 replica, half current} 2045 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1300 0 0 {name=MSFR L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1270 0 1 {name=l201 lab=nsfr}
C {devices/lab_pin.sym} 2320 1330 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 2280 1300 0 0 {name=l203 lab=vr1}
C {devices/lab_pin.sym} 2320 1300 0 1 {name=l204 lab=nsfr}
T {MSF replica, half size} 2345 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1300 0 0 {name=MCSR L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1270 0 1 {name=l205 lab=vbb_diode}
C {devices/lab_pin.sym} 2620 1330 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l207 lab=nsfr}
C {devices/lab_pin.sym} 2620 1300 0 1 {name=l208 lab=vss}
T {MCS replica, half width} 2645 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1300 0 0 {name=MBR L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1270 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2920 1330 0 1 {name=l210 lab=vbb_diode}
C {devices/lab_pin.sym} 2880 1300 0 0 {name=l211 lab=vbb_diode}
C {devices/lab_pin.sym} 2920 1300 0 1 {name=l212 lab=vdd}
T {MBS2 replica, half width} 2945 1255 0 0 0.18 0.18 {}
T {The replica sets the MBS2 current that MCS carries with vr1 on the follower, so the booster holds f1 at vr1 at every corner.} 2945 1350 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1300 0 0 {name=RFBB W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1270 0 1 {name=l213 lab=vbb_diode}
C {devices/lab_pin.sym} 3200 1330 0 1 {name=l214 lab=vbb}
C {devices/lab_pin.sym} 3180 1300 0 0 {name=l215 lab=vss}
T {0.9 MOhm into MDBB} 3245 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1300 0 0 {name=MDBB L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1270 0 1 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 3520 1330 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 3480 1300 0 0 {name=l218 lab=vbb}
C {devices/lab_pin.sym} 3520 1300 0 1 {name=l219 lab=vdd}
T {3.4 pF gate filter} 3545 1255 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1620 0 0 {name=MBP1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1590 0 1 {name=l220 lab=psf}
C {devices/lab_pin.sym} -380 1650 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} -420 1620 0 0 {name=l222 lab=bias}
C {devices/lab_pin.sym} -380 1620 0 1 {name=l223 lab=vss}
T {one bias unit, 10 uA} -355 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1620 0 0 {name=MPSF L=0.5 W=15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1590 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} -80 1650 0 1 {name=l225 lab=psf}
C {devices/lab_pin.sym} -120 1620 0 0 {name=l226 lab=p1}
C {devices/lab_pin.sym} -80 1620 0 1 {name=l227 lab=vss}
T {level shift down from p1} -55 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1620 0 0 {name=MBP2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l228 lab=gbp}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 180 1620 0 0 {name=l230 lab=vbq}
C {devices/lab_pin.sym} 220 1620 0 1 {name=l231 lab=vss}
T {booster load, current set by the replica} 245 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1620 0 0 {name=MPCS L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1590 0 1 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l233 lab=gbp}
C {devices/lab_pin.sym} 480 1620 0 0 {name=l234 lab=psf}
C {devices/lab_pin.sym} 520 1620 0 1 {name=l235 lab=vdd}
T {booster gain stage} 545 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1620 0 0 {name=CBP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1590 0 1 {name=l236 lab=gbp}
C {devices/lab_pin.sym} 800 1650 0 1 {name=l237 lab=vss}
T {0.5 pF, keeps the P booster below the main crossover} 845 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1620 0 0 {name=RR3 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1590 0 1 {name=l238 lab=vr2}
C {devices/lab_pin.sym} 1100 1650 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1080 1620 0 0 {name=l240 lab=vss}
T {divider, vr2 = 0.86 vdd} 1145 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1620 0 0 {name=RR4 W=0.35 L=920 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1590 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1400 1650 0 1 {name=l242 lab=vr2}
C {devices/lab_pin.sym} 1380 1620 0 0 {name=l243 lab=vss}
T {divider bottom} 1445 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1620 0 0 {name=MDR2 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1590 0 1 {name=l244 lab=vss}
C {devices/lab_pin.sym} 1720 1650 0 1 {name=l245 lab=vss}
C {devices/lab_pin.sym} 1680 1620 0 0 {name=l246 lab=vr2}
C {devices/lab_pin.sym} 1720 1620 0 1 {name=l247 lab=vss}
T {3.4 pF on the tap} 1745 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1620 0 0 {name=MBP1R L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1590 0 1 {name=l248 lab=psfr}
C {devices/lab_pin.sym} 2020 1650 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 1980 1620 0 0 {name=l250 lab=bias}
C {devices/lab_pin.sym} 2020 1620 0 1 {name=l251 lab=vss}
T {MBP1 replica, half width} 2045 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1620 0 0 {name=MPSFR L=0.5 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1590 0 1 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 2320 1650 0 1 {name=l253 lab=psfr}
C {devices/lab_pin.sym} 2280 1620 0 0 {name=l254 lab=vr2}
C {devices/lab_pin.sym} 2320 1620 0 1 {name=l255 lab=vss}
T {MPSF replica, half size} 2345 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1620 0 0 {name=MPCSR L=0.25 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1590 0 1 {name=l256 lab=vdd}
C {devices/lab_pin.sym} 2620 1650 0 1 {name=l257 lab=vbq_diode}
C {devices/lab_pin.sym} 2580 1620 0 0 {name=l258 lab=psfr}
C {devices/lab_pin.sym} 2620 1620 0 1 {name=l259 lab=vdd}
T {MPCS replica, half width} 2645 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1620 0 0 {name=MBPR L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1590 0 1 {name=l260 lab=vbq_diode}
C {devices/lab_pin.sym} 2920 1650 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 2880 1620 0 0 {name=l262 lab=vbq_diode}
C {devices/lab_pin.sym} 2920 1620 0 1 {name=l263 lab=vss}
T {MBP2 replica, half width} 2945 1575 0 0 0.18 0.18 {}
T {The replica holds p1 at vr2 in the same way.} 2945 1670 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1620 0 0 {name=RFBQ W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1590 0 1 {name=l264 lab=vbq_diode}
C {devices/lab_pin.sym} 3200 1650 0 1 {name=l265 lab=vbq}
C {devices/lab_pin.sym} 3180 1620 0 0 {name=l266 lab=vss}
T {0.9 MOhm into MDBQ} 3245 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1620 0 0 {name=MDBQ L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1590 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 3520 1650 0 1 {name=l268 lab=vss}
C {devices/lab_pin.sym} 3480 1620 0 0 {name=l269 lab=vbq}
C {devices/lab_pin.sym} 3520 1620 0 1 {name=l270 lab=vss}
T {3.4 pF gate filter} 3545 1575 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1940 0 0 {name=CIN model=cap_mim_m3_1 W=29.62 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 1910 0 1 {name=l271 lab=sum}
C {devices/lab_pin.sym} -400 1970 0 1 {name=l272 lab=in}
T {Cin 0.94 pF, ratio set by W to land typical on trim code 8, c1 on the driven side} -355 1895 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1940 0 0 {name=CSH model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 1910 0 1 {name=l273 lab=in}
C {devices/lab_pin.sym} -100 1970 0 1 {name=l274 lab=vss}
T {0.7 pF on the input} -55 1895 0 0 0.18 0.18 {}
T {The video edge reaches Cin through the source resistance and CSH, so the output current on a full-scale step stays inside the branch current and the booster never cuts off M4A.} -55 1990 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1940 0 0 {name=CF model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1910 0 1 {name=l275 lab=sum}
C {devices/lab_pin.sym} 200 1970 0 1 {name=l276 lab=fb}
T {Cf 0.5 pF, c1 on the output side} 245 1895 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1940 0 0 {name=MSW L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1910 0 1 {name=l277 lab=fb}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l278 lab=sum}
C {devices/lab_pin.sym} 480 1940 0 0 {name=l279 lab=restore_gate}
C {devices/lab_pin.sym} 520 1940 0 1 {name=l280 lab=vss}
T {about 4 kOhm, small charge and leakage} 545 1895 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1940 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1910 0 1 {name=l281 lab=restore_b}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l282 lab=vss}
C {devices/lab_pin.sym} 780 1940 0 0 {name=l283 lab=restore}
C {devices/lab_pin.sym} 820 1940 0 1 {name=l284 lab=vss}
T {minimum input load} 845 1895 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1940 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1910 0 1 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l286 lab=restore_b}
C {devices/lab_pin.sym} 1080 1940 0 0 {name=l287 lab=restore}
C {devices/lab_pin.sym} 1120 1940 0 1 {name=l288 lab=vdd}
T {minimum input load} 1145 1895 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1940 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1910 0 1 {name=l289 lab=restore_gate}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l290 lab=vss}
C {devices/lab_pin.sym} 1380 1940 0 0 {name=l291 lab=restore_b}
C {devices/lab_pin.sym} 1420 1940 0 1 {name=l292 lab=vss}
T {drives one small gate} 1445 1895 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1940 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1910 0 1 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 1720 1970 0 1 {name=l294 lab=restore_gate}
C {devices/lab_pin.sym} 1680 1940 0 0 {name=l295 lab=restore_b}
C {devices/lab_pin.sym} 1720 1940 0 1 {name=l296 lab=vdd}
T {drives one small gate} 1745 1895 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1940 0 0 {name=CL model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1910 0 1 {name=l297 lab=out}
C {devices/lab_pin.sym} 2000 1970 0 1 {name=l298 lab=vss}
T {1.46 pF output load for margin in restore and integrate} 2045 1895 0 0 0.18 0.18 {}
C {devices/parax_cap.sym} -400 2260 0 0 {name=CW1 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} -400 2250 0 1 {name=l299 lab=sum}
T {summing node routing} -355 2215 0 0 0.18 0.18 {}
C {devices/parax_cap.sym} -100 2260 0 0 {name=CW2 gnd=vss value=30f m=1}
C {devices/lab_pin.sym} -100 2250 0 1 {name=l300 lab=out}
T {output routing to the ports} -55 2215 0 0 0.18 0.18 {}
C {devices/parax_cap.sym} 200 2260 0 0 {name=CW3 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 200 2250 0 1 {name=l301 lab=fb}
T {feedback return from the level above} 245 2215 0 0 0.18 0.18 {}
C {devices/parax_cap.sym} 500 2260 0 0 {name=CW4 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 500 2250 0 1 {name=l302 lab=tail}
T {tail routing across the input pair} 545 2215 0 0 0.18 0.18 {}
