v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDS core: clamp, trim string, Co and buffer} -400 -700 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=buf_out}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=buf_fb}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=clamp}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=trim[3:0]}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=vref}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=bias}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -300 0 0 {name=XCC[9:0] model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -330 0 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l2 sig_type=std_logic lab=in}
T {ten units of Co, so Cc/(Cc+Co) is a ratio of like units;} -80 -320 0 0 0.2 0.2 {}
T {bottom plates on the preamp output} -80 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MCL L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l4 sig_type=std_logic lab=clamp_on}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l5 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l6 sig_type=std_logic lab=vss}
T {about 60 Ohm, so Ron x Cc is under 1 ns and the preamp sets the clamp settling} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=XCO model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l7 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l8 sig_type=std_logic lab=vref}
T {1 pF unit; tau0 = R0 x Co Cc/(Co+Cc)} 720 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MRS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l9 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l10 sig_type=std_logic lab=clamp_on}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l11 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l12 sig_type=std_logic lab=buf_out}
T {small to keep its charge on Co low; Ron x Co still under 1 ns;} 1060 -320 0 0 0.2 0.2 {}
T {in the bootstrapped well with the tap switches} 1060 -300 0 0 0.2 0.2 {}
C {cds_core_driver.sym} 200 -100 0 0 {name=XDRV}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l15 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 280 -80 0 1 {name=l16 sig_type=std_logic lab=clamp_on}
T {one driver for both switches, so X and Y are released together} 120 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 150 0 0 {name=R[1:116] L=0.56 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 120 0 0 {name=l17 sig_type=std_logic lab=x,s[1:115]}
C {devices/lab_pin.sym} -300 180 0 0 {name=l18 sig_type=std_logic lab=s[1:116]}
C {devices/lab_pin.sym} -320 150 0 0 {name=l19 sig_type=std_logic lab=vss}
T {R0: 116 identical units of 1.41 x 0.56 um, 407 Ohm each at tt;} -280 110 0 0 0.2 0.2 {}
T {one unit moves the gain 0.5 to 0.9 %; narrower widths need longer units for their heads, wider ones add poly capacitance} -280 130 0 0 0.2 0.2 {}
T {each tap is the node after a whole number of units (XTAP list below, code 15 first);} -300 220 0 0 0.2 0.2 {}
T {the counts put ss on code 1, tt on code 8 (82 units, 33.4 kOhm) and ff on code 14} -300 240 0 0 0.2 0.2 {}
C {cds_core_tap.sym} 200 450 0 0 {name=XTAP[15:0]}
C {devices/lab_pin.sym} 120 390 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 410 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 450 0 0 {name=l67 sig_type=std_logic lab=a_n[3:0],a_n[3:0],a_n[3:0],a_n[3:0]}
C {devices/lab_pin.sym} 120 470 0 0 {name=l68 sig_type=std_logic lab=b_n[3],b_n[3],b_n[3],b_n[3],b_n[2],b_n[2],b_n[2],b_n[2],b_n[1],b_n[1],b_n[1],b_n[1],b_n[0],b_n[0],b_n[0],b_n[0]}
C {devices/lab_pin.sym} 280 430 0 1 {name=l69 sig_type=std_logic lab=s[116],s[110],s[107],s[102],s[97],s[92],s[87],s[82],s[79],s[76],s[73],s[70],s[67],s[64],s[61],s[58]}
C {devices/lab_pin.sym} 280 450 0 1 {name=l70 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 280 470 0 1 {name=l71 sig_type=std_logic lab=buf_out}
T {one switch per tap, closed by its decoded code} 120 540 0 0 0.2 0.2 {}
C {cds_core_inv.sym} 700 450 0 0 {name=XTI[3:0]}
C {devices/lab_pin.sym} 620 410 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 430 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 470 0 0 {name=l74 sig_type=std_logic lab=trim[3:0]}
C {devices/lab_pin.sym} 780 470 0 1 {name=l75 sig_type=std_logic lab=trim_n[3:0]}
C {cds_core_nand2.sym} 1100 450 0 0 {name=XNA[3:0]}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l78 sig_type=std_logic lab=trim[0],trim_n[0],trim[0],trim_n[0]}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l79 sig_type=std_logic lab=trim[1],trim[1],trim_n[1],trim_n[1]}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l80 sig_type=std_logic lab=a_n[3:0]}
C {cds_core_nand2.sym} 1100 650 0 0 {name=XNB[3:0]}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l83 sig_type=std_logic lab=trim[2],trim_n[2],trim[2],trim_n[2]}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l84 sig_type=std_logic lab=trim[3],trim[3],trim_n[3],trim_n[3]}
C {devices/lab_pin.sym} 1180 670 0 1 {name=l85 sig_type=std_logic lab=b_n[3:0]}
T {2-to-4 predecode of each trim pair, active low} 1020 720 0 0 0.2 0.2 {}
C {cds_buffer.sym} 700 -100 0 0 {name=XBUF}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l1001 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l1002 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l1003 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l1004 sig_type=std_logic lab=buf_fb}
C {devices/lab_pin.sym} 780 -90 0 1 {name=l1005 sig_type=std_logic lab=buf_out}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l1006 sig_type=std_logic lab=bias}
T {unity buffer on a two-stage Miller OTA; its loop closes at buf_out and buf_fb one level up} 620 20 0 0 0.2 0.2 {}
