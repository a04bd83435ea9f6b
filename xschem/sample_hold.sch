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
C {sample_hold_ota.sym} 1500 -300 0 0 {name=XOTA}
C {devices/lab_pin.sym} 1420 -290 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l3 lab=vcm_sh}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l4 lab=top}
C {devices/lab_pin.sym} 1420 -210 0 0 {name=l5 lab=bias}
C {devices/lab_pin.sym} 1580 -290 0 1 {name=l6 lab=out}
T {own OTA, 2 pF ADC load} 1400 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CS model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l7 lab=top}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l8 lab=bot}
T {2.00 pF, kT/C 45 uV} 1100 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MST L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l9 lab=top}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l10 lab=fb}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l11 lab=top_g}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l12 lab=vss}
T {166 Ohm, node at vcm so charge is constant} 800 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=MSN L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l13 lab=bot}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l14 lab=in}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l15 lab=in_g}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l16 lab=vss}
T {low Ron over 0.3 to 0.7 V, opens after MST} 800 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=MSP L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l17 lab=in}
C {devices/lab_pin.sym} 920 130 0 1 {name=l18 lab=bot}
C {devices/lab_pin.sym} 880 100 0 0 {name=l19 lab=in_b}
C {devices/lab_pin.sym} 920 100 0 1 {name=l20 lab=vdd}
T {helps Ron near 0.7 V} 800 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MSF L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l21 lab=bot}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l22 lab=fb}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l23 lab=flip_g}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l24 lab=vss}
T {in the loop only while settling} 1100 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l26 lab=int_b}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l27 lab=integrate}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l28 lab=vdd}
T {minimum load on integrate} -100 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l29 lab=int_b}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l31 lab=integrate}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l32 lab=vss}
T {minimum load on integrate} -100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MI2P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l34 lab=top_g}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l35 lab=int_b}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l36 lab=vdd}
T {drives MST gate} 200 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MI2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l37 lab=top_g}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l39 lab=int_b}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l40 lab=vss}
T {drives MST gate} 200 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MI3P L=0.4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l42 lab=in_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l43 lab=top_g}
C {devices/lab_pin.sym} 20 200 0 1 {name=l44 lab=vdd}
T {L=0.4 sets the 0.5 ns delay} -100 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MI3N L=0.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l45 lab=in_b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l47 lab=top_g}
C {devices/lab_pin.sym} 20 400 0 1 {name=l48 lab=vss}
T {L=0.4 sets the 0.5 ns delay} -100 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MI4P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 320 230 0 1 {name=l50 lab=in_g}
C {devices/lab_pin.sym} 280 200 0 0 {name=l51 lab=in_b}
C {devices/lab_pin.sym} 320 200 0 1 {name=l52 lab=vdd}
T {drives the 20 um MSN gate} 200 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MI4N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l53 lab=in_g}
C {devices/lab_pin.sym} 320 430 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l55 lab=in_b}
C {devices/lab_pin.sym} 320 400 0 1 {name=l56 lab=vss}
T {drives the 20 um MSN gate} 200 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MI5P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l58 lab=hold_b}
C {devices/lab_pin.sym} -20 700 0 0 {name=l59 lab=hold}
C {devices/lab_pin.sym} 20 700 0 1 {name=l60 lab=vdd}
T {minimum load on hold} -100 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MI5N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l61 lab=hold_b}
C {devices/lab_pin.sym} 20 930 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l63 lab=hold}
C {devices/lab_pin.sym} 20 900 0 1 {name=l64 lab=vss}
T {minimum load on hold} -100 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MI6P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 320 730 0 1 {name=l66 lab=flip_g}
C {devices/lab_pin.sym} 280 700 0 0 {name=l67 lab=hold_b}
C {devices/lab_pin.sym} 320 700 0 1 {name=l68 lab=vdd}
T {drives MSF gate} 200 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MI6N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l69 lab=flip_g}
C {devices/lab_pin.sym} 320 930 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 280 900 0 0 {name=l71 lab=hold_b}
C {devices/lab_pin.sym} 320 900 0 1 {name=l72 lab=vss}
T {drives MSF gate} 200 945 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 -100 0 0 {name=CW1 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 1800 -110 0 1 {name=l73 lab=top}
T {OTA input to Cs top plate} 1700 -65 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 100 0 0 {name=CW2 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 1800 90 0 1 {name=l74 lab=bot}
T {Cs bottom plate to switches} 1700 135 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 300 0 0 {name=CW3 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l75 lab=out}
T {route to the ADC input} 1700 335 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 500 0 0 {name=CW4 gnd=vss value=10f m=1}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l76 lab=in}
T {route from the buffer} 1700 535 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 700 0 0 {name=CW5 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 1800 690 0 1 {name=l77 lab=fb}
T {feedback return} 1700 735 0 0 0.2 0.2 {}
