v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {devices/opin.sym} -400 -360 0 0 {name=p_bias lab=bias}
C {devices/opin.sym} -400 -340 0 0 {name=p_vref lab=vref}
C {devices/opin.sym} -400 -320 0 0 {name=p_vcm_pre lab=vcm_pre}
C {devices/opin.sym} -400 -300 0 0 {name=p_vcm_sh lab=vcm_sh}
T {Constant-gm core} -200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=ng}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=pg}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {lvt, L=2: 0.62 V Vsg leaves headroom at 1.71 V} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MP2 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 180 0 1 {name=l6 lab=pg}
C {devices/lab_pin.sym} -20 150 0 0 {name=l7 lab=pg}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {diode, same as MP1} 160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=ng}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 lab=ng}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {the unit device, 10 uA} 160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MN2 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} 20 480 0 1 {name=l14 lab=core_source}
C {devices/lab_pin.sym} -20 450 0 0 {name=l15 lab=ng}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
T {4 units, K = 4 against MN1} 160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RS W=1 L=28.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l17 lab=core_source}
C {devices/lab_pin.sym} 0 630 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l19 lab=vss}
T {28.4 um: 10.0 uA unit current at tt, 27 C} 100 590 0 0 0.2 0.2 {}
T {Start-up} 800 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l21 lab=ng}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=startup}
C {devices/lab_pin.sym} 820 0 0 1 {name=l23 lab=vdd}
T {kicks ng while startup is low} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 150 0 0 {name=MSU L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 820 180 0 1 {name=l25 lab=startup}
C {devices/lab_pin.sym} 780 150 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 820 150 0 1 {name=l27 lab=vdd}
T {pulls startup to vdd once the core conducts} 960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CS model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l28 lab=startup}
C {devices/lab_pin.sym} 800 330 0 1 {name=l29 lab=vss}
T {0.46 pF holds startup low on the ramp} 900 290 0 0 0.2 0.2 {}
T {Bias output} 1600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP3 L=2 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l31 lab=bias_diode}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l32 lab=pg}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l33 lab=vdd}
T {4x MP1, 40 uA} 1760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MNB L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l34 lab=bias_diode}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l36 lab=bias_diode}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l37 lab=vss}
T {4 units at 10 uA each, 2.5 kOhm} 1760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l38 lab=bias}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l39 lab=vss}
T {9 pF against gate kickback, and with RBF a 90 kHz filter} 1700 290 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 450 0 0 {name=CWB gnd=vss value=200f m=1}
C {devices/lab_pin.sym} 1600 440 0 1 {name=l40 lab=bias}
T {estimated route to every block} 1700 440 0 0 0.2 0.2 {}
T {Reference ladder} 2400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RL1 W=0.35 L=146.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l42 lab=tap_vin}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l43 lab=vss}
T {147 kOhm, top of the 5 uA ladder} 2500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 150 0 0 {name=RL2 W=0.35 L=112.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 120 0 1 {name=l44 lab=tap_vin}
C {devices/lab_pin.sym} 2400 180 0 1 {name=l45 lab=tap_vcm}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l46 lab=vss}
T {113 kOhm, sets vref near 0.35 V at tt and 0.29 V at ss_cold} 2500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 300 0 0 {name=RL3 W=0.35 L=99.37 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l47 lab=tap_vcm}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l49 lab=vss}
T {100 kOhm, 0.50 V tap} 2500 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 450 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 420 0 1 {name=l50 lab=tap_vcm}
C {devices/lab_pin.sym} 2400 480 0 1 {name=l51 lab=vss}
T {1.8 pF, decouples the shared tap} 2500 440 0 0 0.2 0.2 {}
T {Reference filters} 3200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=RFP W=0.35 L=998.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -30 0 1 {name=l52 lab=tap_vcm}
C {devices/lab_pin.sym} 3200 30 0 1 {name=l53 lab=vcm_pre}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l54 lab=vss}
T {1 MOhm, so little of its noise is left above 100 kHz} 3300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 150 0 0 {name=CFP model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 3200 120 0 1 {name=l55 lab=vcm_pre}
C {devices/lab_pin.sym} 3200 180 0 1 {name=l56 lab=vss}
T {20 pF, corner near 8 kHz} 3300 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 300 0 0 {name=RFS W=0.35 L=998.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 270 0 1 {name=l57 lab=tap_vcm}
C {devices/lab_pin.sym} 3200 330 0 1 {name=l58 lab=vcm_sh}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l59 lab=vss}
T {1 MOhm} 3300 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 450 0 0 {name=CFS model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 3200 420 0 1 {name=l60 lab=vcm_sh}
C {devices/lab_pin.sym} 3200 480 0 1 {name=l61 lab=vss}
T {20 pF, corner near 8 kHz} 3300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 600 0 0 {name=RFI W=0.35 L=998.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 570 0 1 {name=l62 lab=tap_vin}
C {devices/lab_pin.sym} 3200 630 0 1 {name=l63 lab=follower_in}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l64 lab=vss}
T {1 MOhm} 3300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 750 0 0 {name=CFI model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 3200 720 0 1 {name=l65 lab=follower_in}
C {devices/lab_pin.sym} 3200 780 0 1 {name=l66 lab=vss}
T {20 pF, corner near 8 kHz} 3300 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 900 0 0 {name=RPF W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 870 0 1 {name=l67 lab=pg_copy}
C {devices/lab_pin.sym} 3200 930 0 1 {name=l68 lab=pg_filtered}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l69 lab=vss}
T {500 kOhm} 3300 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1050 0 0 {name=CPF model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 3200 1020 0 1 {name=l70 lab=pg_filtered}
C {devices/lab_pin.sym} 3200 1080 0 1 {name=l71 lab=vdd}
T {11 pF, keeps core noise out of vref} 3300 1040 0 0 0.2 0.2 {}
T {Follower bias copy} 4800 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 150 0 0 {name=MNF L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 120 0 1 {name=l72 lab=pg_copy}
C {devices/lab_pin.sym} 4820 180 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 4780 150 0 0 {name=l74 lab=bias}
C {devices/lab_pin.sym} 4820 150 0 1 {name=l75 lab=vss}
T {one unit, 10 uA} 4960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 0 0 0 {name=MPF L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l77 lab=pg_copy}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l78 lab=pg_copy}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l79 lab=vdd}
T {diode, same as MP1} 4960 -20 0 0 0.2 0.2 {}
T {RPF and CPF charge through this branch instead of the core.} 4800 250 0 0 0.2 0.2 {}
T {vref follower} 4000 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MPX L=2 W=384 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l81 lab=fold}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l82 lab=pg_filtered}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l83 lab=vdd}
T {12x MPF, 120 uA} 4160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 150 0 0 {name=MP4 L=2 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 120 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 4020 180 0 1 {name=l85 lab=vref}
C {devices/lab_pin.sym} 3980 150 0 0 {name=l86 lab=pg_filtered}
C {devices/lab_pin.sym} 4020 150 0 1 {name=l87 lab=vdd}
T {2x MPF, adds 20 uA to MF2} 4160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=MF1 L=0.5 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l88 lab=fold}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l89 lab=vref}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l90 lab=follower_in}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l91 lab=vss}
T {2.2 mS at 120 uA, low noise} 4160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 450 0 0 {name=MF2 L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 420 0 1 {name=l92 lab=vref}
C {devices/lab_pin.sym} 4020 480 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 3980 450 0 0 {name=l94 lab=fold}
C {devices/lab_pin.sym} 4020 450 0 1 {name=l95 lab=vss}
T {shunt, 140 uA, 2.1 mS} 4160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=MFD L=0.5 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l96 lab=fold}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l98 lab=fold}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l99 lab=vss}
T {1/7.5 of MF2, loop gain about 8: its noise goes as loop gain over CD} 4160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 750 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=100 spiceprefix=X}
C {devices/lab_pin.sym} 4000 720 0 1 {name=l100 lab=vref}
C {devices/lab_pin.sym} 4000 780 0 1 {name=l101 lab=vss}
T {180 pF, vref bandwidth near 15 MHz} 4100 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 4000 900 0 0 {name=CWR gnd=vss value=60f m=1}
C {devices/lab_pin.sym} 4000 890 0 1 {name=l102 lab=vref}
T {estimated route to cds_core} 4100 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 300 0 0 {name=RBF W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 270 0 1 {name=lfba lab=bias_diode}
C {devices/lab_pin.sym} 1400 330 0 1 {name=lfbb lab=bias}
C {devices/lab_pin.sym} 1380 300 0 0 {name=lfbc lab=vss}
T {200 kOhm, keeps core noise off every block} 1445 290 0 0 0.18 0.18 {}
