v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p_in lab=in}
C {devices/opin.sym} -600 -340 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -600 -320 0 0 {name=p_fb lab=fb}
C {devices/ipin.sym} -600 -300 0 0 {name=p_integrate lab=integrate}
C {devices/ipin.sym} -600 -280 0 0 {name=p_hold lab=hold}
C {devices/ipin.sym} -600 -260 0 0 {name=p_vcm_sh lab=vcm_sh}
C {devices/ipin.sym} -600 -240 0 0 {name=p_bias lab=bias}
C {sample_hold_ota.sym} -300 -300 0 0 {name=XOTA}
C {devices/lab_pin.sym} -380 -290 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -380 -250 0 0 {name=l3 lab=vcm_sh}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l4 lab=sum}
C {devices/lab_pin.sym} -380 -210 0 0 {name=l5 lab=bias}
C {devices/lab_pin.sym} -220 -290 0 1 {name=l6 lab=out}
T {own amplifier, drives the 2 pF ADC} -400 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CS model=cap_mim_m3_1 W=35.21 L=35.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l7 lab=top}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l8 lab=bot}
T {2.5 pF, kT/C 41 uV} -100 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MRB0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l9 lab=rpbr}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l11 lab=bias}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 lab=vss}
T {unit copy, 10 uA} 200 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RR0 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l14 lab=rsp0}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l15 lab=vss}
T {0.2 V of source degeneration} 500 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MRP0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l16 lab=rsp0}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l17 lab=rpbr}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l18 lab=rpbr}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l19 lab=vdd}
T {PMOS reference diode} 800 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=RFRPB W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l20 lab=rpbr}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l21 lab=rpb}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l22 lab=vss}
T {200 kOhm gate filter} 1100 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=CFRPB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l23 lab=rpb}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l24 lab=vdd}
T {1.8 pF gate filter} 1400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=RR5 W=1.41 L=4.58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l26 lab=rs5}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l27 lab=vss}
T {tail degeneration, matches RR0} 1700 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=MRP5 L=1 W=60 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l28 lab=rs5}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l29 lab=rts}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l30 lab=rpb}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l31 lab=vdd}
T {15 units, 150 uA tail} -400 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MRP1 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l32 lab=rts}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l33 lab=rda}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l34 lab=vcm_sh}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l35 lab=rts}
T {follower input on vcm_sh} -100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MRP2 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l36 lab=rts}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l37 lab=ref}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l38 lab=ref}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l39 lab=rts}
T {unity feedback from ref} 200 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MRN3 L=1 W=60 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l40 lab=rda}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l41 lab=rma}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l42 lab=rda}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l43 lab=vss}
T {mirror diode} 500 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MRN4 L=1 W=60 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l44 lab=ref}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l45 lab=rmb}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l46 lab=rda}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l47 lab=vss}
T {mirror output drives ref} 800 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -100 0 0 {name=RRM3 W=2.85 L=7.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l48 lab=rma}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l50 lab=vss}
T {mirror degeneration} 1100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -100 0 0 {name=RRM4 W=2.85 L=7.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l51 lab=rmb}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l53 lab=vss}
T {matched to RRM3} 1400 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=CREF model=cap_mim_m3_1 W=99.85 L=99.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l54 lab=ref}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l55 lab=vss}
T {20 pF holds ref against the Cs kicks} 1700 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MST L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l56 lab=top}
C {devices/lab_pin.sym} -280 130 0 1 {name=l57 lab=ref}
C {devices/lab_pin.sym} -320 100 0 0 {name=l58 lab=top_g}
C {devices/lab_pin.sym} -280 100 0 1 {name=l59 lab=vss}
T {16 um, top plate to ref in track; the tracking current through it sets a lag} -400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MSI L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l60 lab=top}
C {devices/lab_pin.sym} 20 130 0 1 {name=l61 lab=sum}
C {devices/lab_pin.sym} -20 100 0 0 {name=l62 lab=flip_g}
C {devices/lab_pin.sym} 20 100 0 1 {name=l63 lab=vss}
T {16 um, top plate to the amplifier in hold} -100 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MSU L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l64 lab=sum}
C {devices/lab_pin.sym} 320 130 0 1 {name=l65 lab=fb}
C {devices/lab_pin.sym} 280 100 0 0 {name=l66 lab=hold_b}
C {devices/lab_pin.sym} 320 100 0 1 {name=l67 lab=vss}
T {amplifier follows vcm_sh outside hold} 200 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MSR L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l68 lab=bot}
C {devices/lab_pin.sym} 620 130 0 1 {name=l69 lab=top}
C {devices/lab_pin.sym} 580 100 0 0 {name=l70 lab=rst_g}
C {devices/lab_pin.sym} 620 100 0 1 {name=l71 lab=vss}
T {empties Cs as tracking starts} 500 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=RIN W=2.85 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 70 0 1 {name=l72 lab=in}
C {devices/lab_pin.sym} 900 130 0 1 {name=l73 lab=in_r}
C {devices/lab_pin.sym} 880 100 0 0 {name=l74 lab=vss}
T {600 Ohm band limit into Cs} 800 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MSN L=0.15 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l75 lab=bot}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l76 lab=in_r}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l77 lab=in_g}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l78 lab=vss}
T {Ron well below RIN over 0.3 to 0.7 V} 1100 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=MSP L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l79 lab=in_r}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l80 lab=bot}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l81 lab=in_b}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l82 lab=vdd}
T {helps Ron near 0.7 V} 1400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 100 0 0 {name=MSF L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l83 lab=bot}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l84 lab=fb}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l85 lab=flip_g}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l86 lab=vss}
T {16 um, flip-around switch} 1700 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -280 330 0 1 {name=l88 lab=int_b}
C {devices/lab_pin.sym} -320 300 0 0 {name=l89 lab=integrate}
C {devices/lab_pin.sym} -280 300 0 1 {name=l90 lab=vdd}
T {minimum load on integrate} -400 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l91 lab=int_b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l93 lab=integrate}
C {devices/lab_pin.sym} 20 300 0 1 {name=l94 lab=vss}
T {minimum load on integrate} -100 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MI2P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 320 330 0 1 {name=l96 lab=top_g}
C {devices/lab_pin.sym} 280 300 0 0 {name=l97 lab=int_b}
C {devices/lab_pin.sym} 320 300 0 1 {name=l98 lab=vdd}
T {drives MST} 200 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MI2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l99 lab=top_g}
C {devices/lab_pin.sym} 620 330 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l101 lab=int_b}
C {devices/lab_pin.sym} 620 300 0 1 {name=l102 lab=vss}
T {drives MST} 500 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=RTD W=0.35 L=42.19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 1 {name=l103 lab=top_g}
C {devices/lab_pin.sym} 900 330 0 1 {name=l104 lab=dly}
C {devices/lab_pin.sym} 880 300 0 0 {name=l105 lab=vss}
T {43 kOhm with CTD, 3 ns reset} 800 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CTD model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l106 lab=dly}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l107 lab=vss}
T {0.1 pF with RTD, 3 ns reset} 1100 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MI3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l109 lab=dly_b}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l110 lab=dly}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l111 lab=vdd}
T {threshold of the reset delay} 1400 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MI3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l112 lab=dly_b}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l114 lab=dly}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l115 lab=vss}
T {threshold of the reset delay} 1700 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 500 0 0 {name=MI4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} -280 530 0 1 {name=l117 lab=dly_ok}
C {devices/lab_pin.sym} -320 500 0 0 {name=l118 lab=dly_b}
C {devices/lab_pin.sym} -280 500 0 1 {name=l119 lab=vdd}
T {delayed integrate} -400 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MI4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l120 lab=dly_ok}
C {devices/lab_pin.sym} 20 530 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l122 lab=dly_b}
C {devices/lab_pin.sym} 20 500 0 1 {name=l123 lab=vss}
T {delayed integrate} -100 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MI8P L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 320 530 0 1 {name=l125 lab=top_gb}
C {devices/lab_pin.sym} 280 500 0 0 {name=l126 lab=top_g}
C {devices/lab_pin.sym} 320 500 0 1 {name=l127 lab=vdd}
T {long L delays the input switch} 200 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MI8N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l128 lab=top_gb}
C {devices/lab_pin.sym} 620 530 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 580 500 0 0 {name=l130 lab=top_g}
C {devices/lab_pin.sym} 620 500 0 1 {name=l131 lab=vss}
T {long L delays the input switch} 500 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MI9P L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 920 530 0 1 {name=l133 lab=top_gd}
C {devices/lab_pin.sym} 880 500 0 0 {name=l134 lab=top_gb}
C {devices/lab_pin.sym} 920 500 0 1 {name=l135 lab=vdd}
T {long L delays the input switch} 800 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MI9N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l136 lab=top_gd}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l138 lab=top_gb}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l139 lab=vss}
T {long L delays the input switch} 1100 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MI5A L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l141 lab=in_b}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l142 lab=top_gd}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l143 lab=vdd}
T {NAND for the input switch} 1400 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MI5B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l145 lab=in_b}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l146 lab=dly_ok}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l147 lab=vdd}
T {NAND for the input switch} 1700 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=MI5C L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 670 0 1 {name=l148 lab=in_b}
C {devices/lab_pin.sym} -280 730 0 1 {name=l149 lab=nand_m}
C {devices/lab_pin.sym} -320 700 0 0 {name=l150 lab=top_gd}
C {devices/lab_pin.sym} -280 700 0 1 {name=l151 lab=vss}
T {NAND for the input switch} -400 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MI5D L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l152 lab=nand_m}
C {devices/lab_pin.sym} 20 730 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l154 lab=dly_ok}
C {devices/lab_pin.sym} 20 700 0 1 {name=l155 lab=vss}
T {NAND for the input switch} -100 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MI6P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 320 730 0 1 {name=l157 lab=in_g}
C {devices/lab_pin.sym} 280 700 0 0 {name=l158 lab=in_b}
C {devices/lab_pin.sym} 320 700 0 1 {name=l159 lab=vdd}
T {drives the 20 um MSN gate} 200 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MI6N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=l160 lab=in_g}
C {devices/lab_pin.sym} 620 730 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 580 700 0 0 {name=l162 lab=in_b}
C {devices/lab_pin.sym} 620 700 0 1 {name=l163 lab=vss}
T {drives the 20 um MSN gate} 500 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MI7A L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 920 730 0 1 {name=l165 lab=nor_m}
C {devices/lab_pin.sym} 880 700 0 0 {name=l166 lab=int_b}
C {devices/lab_pin.sym} 920 700 0 1 {name=l167 lab=vdd}
T {NOR for the reset pulse} 800 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MI7B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l168 lab=nor_m}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l169 lab=rst_g}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l170 lab=dly_ok}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l171 lab=vdd}
T {NOR for the reset pulse} 1100 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MI7C L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l172 lab=rst_g}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l174 lab=int_b}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l175 lab=vss}
T {NOR for the reset pulse} 1400 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MI7D L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l176 lab=rst_g}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l178 lab=dly_ok}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l179 lab=vss}
T {NOR for the reset pulse} 1700 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 900 0 0 {name=MH1P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 870 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} -280 930 0 1 {name=l181 lab=hold_b}
C {devices/lab_pin.sym} -320 900 0 0 {name=l182 lab=hold}
C {devices/lab_pin.sym} -280 900 0 1 {name=l183 lab=vdd}
T {drives MSU} -400 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MH1N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l184 lab=hold_b}
C {devices/lab_pin.sym} 20 930 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l186 lab=hold}
C {devices/lab_pin.sym} 20 900 0 1 {name=l187 lab=vss}
T {drives MSU} -100 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MH2P L=1 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 320 930 0 1 {name=l189 lab=flip_g}
C {devices/lab_pin.sym} 280 900 0 0 {name=l190 lab=hold_b}
C {devices/lab_pin.sym} 320 900 0 1 {name=l191 lab=vdd}
T {L=1 closes MSF and MSI gently} 200 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MH2N L=1 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l192 lab=flip_g}
C {devices/lab_pin.sym} 620 930 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 580 900 0 0 {name=l194 lab=hold_b}
C {devices/lab_pin.sym} 620 900 0 1 {name=l195 lab=vss}
T {L=1 closes MSF and MSI gently} 500 945 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 900 900 0 0 {name=CW1 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 900 890 0 1 {name=l196 lab=top}
T {Cs top plate} 800 935 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 900 0 0 {name=CW2 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 1200 890 0 1 {name=l197 lab=bot}
T {Cs bottom plate} 1100 935 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 900 0 0 {name=CW3 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1500 890 0 1 {name=l198 lab=out}
T {route to the ADC input} 1400 935 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 900 0 0 {name=CW4 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1800 890 0 1 {name=l199 lab=in}
T {route from the buffer} 1700 935 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -300 1100 0 0 {name=CW5 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} -300 1090 0 1 {name=l200 lab=fb}
T {feedback return} -400 1135 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 1100 0 0 {name=CW6 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l201 lab=sum}
T {amplifier input} -100 1135 0 0 0.2 0.2 {}
