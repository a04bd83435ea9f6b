ALFIS bias start-up from a supply ramp
.param started=0
.include $ROOT/spice/channel.spice

* supply from zero over 10 us, or already up for the biased run
vdd vdd 0 pwl(0 {started * vdd} 10u {vdd})

* phases as the generator holds them in reset
xloops vdd 0 ccd_in vdd vdd 0 0 0 0 0 0 pre_out pre_out buf_out buf_out out out bias vref alfis_channel_loops
vccd ccd_source 0 1.0
xrs ccd_source ccd_in 0 sky130_fd_pr__res_high_po w=1 l=4.99
xadc out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* unit copy of the bias line, read by its drain source
xunit meter bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeter meter 0 0.6

.control
tran 20n 20u 0 50n uic
let current = i(vmeter)
set wr_singlescale
set wr_vecnames
wrdata ramped.txt current
alterparam started = 1
reset
tran 20n 2u 0 50n
let current = i(vmeter)
wrdata biased.txt current
.endc
.end
