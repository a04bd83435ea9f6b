CDS core linearity, 16 steps into the core alone at the mid trim code
.param t0_code=2

* phase generator in Icarus
.include $ROOT/spice/alfis.spice

* Preamplifier output stand-in: rests at 0.5 V, rises by the level from
* the transfer edge until the next CCD reset, through a 190 Ohm kit
* resistor into Cc
.subckt core_source vss ccd_reset transfer level out
vone one vss {vdd}
aph [one ccd_reset transfer] [d_one d_reset d_transfer] source_in
avid d_one d_transfer null d_reset d_step null source_latch
aout [d_step] [step] source_out
bsource drive vss v = 0.5 + v(level) * v(step)
xrs drive out vss sky130_fd_pr__res_high_po_5p73 l=2
.model source_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model source_latch d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model source_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.ends

* supply, 40 MHz clock, reset until 190 ns so pixel 0 starts at 200 ns
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 24.5n 1n 1n 11.5n 25n)

* Breakpoints just past every clock and phase edge fix each bridge's edge in time, which reltol alone does not
vmark_clock mark_clock 0 pwl(0 0 25.001n 0 37.501n 1 50.001n 0) r=25.001n
vmark_phase mark_phase 0 pwl(0 0 25.113n 0 37.613n 1 50.113n 0) r=25.113n
vrst rst_n 0 pwl(0 0 190n 0 191n {vdd})
vt02 t0_2 0 0
vt01 t0_1 0 {vdd}
vt00 t0_0 0 0

* mid trim code 8
vtr3 trim_3 0 {vdd}
vtr2 trim_2 0 0
vtr1 trim_1 0 0
vtr0 trim_0 0 0

* references and bias line from the bias block, and the S/H as the
* buffer's load, both from their schematics
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/sample_hold.spice
.include $ROOT/build/xschem/sample_hold_ota.spice
xbias vdd 0 bias vref vcm_pre vcm_sh bias
xsh vdd 0 buf_out sh_out sh_out integrate hold vcm_sh bias sample_hold
xadc sh_out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Steps of 0 to 0.72 V, 16 levels, about 0 to 0.4 V at the buffer. Each
* level is set 18 ns into its pixel and applied at that pixel's transfer.
vlevel level 0 pwl(0 0 218n 0 219n 0 418n 0 419n 0 618n 0 619n 0.048 818n 0.048 819n 0.096
+ 1018n 0.096 1019n 0.144 1218n 0.144 1219n 0.192 1418n 0.192 1419n 0.24 1618n 0.24 1619n 0.288
+ 1818n 0.288 1819n 0.336 2018n 0.336 2019n 0.384 2218n 0.384 2219n 0.432 2418n 0.432 2419n 0.48
+ 2618n 0.48 2619n 0.528 2818n 0.528 2819n 0.576 3018n 0.576 3019n 0.624 3218n 0.624 3219n 0.672
+ 3418n 0.672 3419n 0.72 3618n 0.72 3619n 0)

* phases, source and the core with its buffer loop closed
xphase clk rst_n t0_2 t0_1 t0_0 restore clamp integrate hold ccd_reset transfer adc_strobe alfis_phase_gen
xsource 0 ccd_reset transfer level in core_source
xdut vdd 0 in buf_out buf_out clamp trim_3 trim_2 trim_1 trim_0 vref bias cds_core

* The buffer output is read where integrate falls, the S/H sample instant,
* so the strobe column is integrate inverted.
.control
tran 0.1n 3950n 0 0.5n
let out = v(buf_out)
let strobe = v(vdd) - v(integrate)
let transfer = v(transfer)
let video = v(level)
let reset = 0 * v(level)
let reference = v(vref)
set wr_singlescale
set wr_vecnames
wrdata waves.txt out strobe transfer video reset reference
.endc
.end
