* Dark, full-scale, dark pixel stream for the crosstalk decks

.include $ROOT/benches/harness.spice

* The configuration's reltol of 1e-4 is relaxed to ngspice's default here,
* because the crosstalk rows keep a margin of over 0.16 % and the default
* moves their figures by about 0.001 %.
.options reltol=1e-3

* Video levels, set 18 ns into each pixel while the CCD is in reset. The
* first pixel settles the channel after reset, the second is the dark level
* before the full-scale one, and the stream ends once the dark pixel after
* it is read, in every t0 mode.
vvideo video_level 0 pwl(0 0 618n 0 619n {full_scale} 818n {full_scale} 819n 0)

* reset levels
vreset reset_level 0 dc 0

.control
tran 0.1n 1140n 0 0.5n
let strobe = v(adc_strobe)
let transfer = v(transfer)
let video = v(video_level)
let reset = v(reset_level)
let reference = v(xdut.xchannel.vref)
set wr_singlescale
set wr_vecnames
wrdata waves.txt out strobe transfer video reset reference
.endc
