* an extracted core whose buffer devices are flat, and its S/H
.subckt cds_core vdd vss in buf_out buf_fb y
X0 vdd xbuf_x1 buf_out vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35
X1 s[1] x vss sky130_fd_pr__res_high_po_1p41 l=0.56
X2 xbuf_f1 xbuf_gs xbuf_s9 vss sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.58
+ as=1.015 ps=7.29 w=7 l=1
X3 y xtap_select s[1] buf_out sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 xbuf_pb vdd sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 vss vss vss sky130_fd_pr__res_high_po_1p41 l=0.56
.ends
.subckt sample_hold vdd vss in out
X0 top in bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
