* a schematic core with its buffer as an instance
.subckt cds_core vdd vss in buf_out buf_fb y bias
XR1 s1 x vss sky130_fd_pr__res_high_po_1p41 L=0.56 mult=1 m=1
XBUF vdd vss y buf_fb buf_out bias cds_buffer
.ends
.subckt cds_buffer vdd vss inp inn out bias
XMP1 f1 inp ts ts sky130_fd_pr__pfet_01v8_lvt L=0.35 W=140 nf=14
.ends
