* ALFIS channel

* blocks, with every amplifier loop brought out
.subckt alfis_channel_loops vdd vss ccd_in restore clamp integrate hold trim[3] trim[2] trim[1] trim[0]
+ pre_out pre_fb buf_out buf_fb sh_out sh_fb bias vref
xbias vdd vss bias vref vcm_pre vcm_sh bias
xpre vdd vss ccd_in pre_out pre_fb restore vcm_pre bias preamp
xcore vdd vss pre_out buf_out buf_fb clamp trim[3] trim[2] trim[1] trim[0] vref bias cds_core
xsh vdd vss buf_out sh_out sh_fb integrate hold vcm_sh bias sample_hold
.ends

* channel with its loops closed
.subckt alfis_channel vdd vss ccd_in out restore clamp integrate hold trim[3] trim[2] trim[1] trim[0]
xloops vdd vss ccd_in restore clamp integrate hold trim[3] trim[2] trim[1] trim[0]
+ pre_out pre_out buf_out buf_out out out bias vref alfis_channel_loops
.ends
