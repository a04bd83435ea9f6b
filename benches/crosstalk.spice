* Dark, full-scale, dark pixel stream for the crosstalk decks

.include $ROOT/benches/harness.spice

* video levels, set 18 ns into each pixel while the CCD is in reset
vvideo video_level 0 pwl(0 0 218n 0 219n 0 418n 0 419n 0 618n 0 619n 0 818n 0 819n {full_scale} 1018n {full_scale} 1019n 0 1218n 0 1219n 0)

* reset levels
vreset reset_level 0 dc 0

.control
tran 0.1n 1550n 0 0.5n
let strobe = v(adc_strobe)
let transfer = v(transfer)
let video = v(video_level)
let reset = v(reset_level)
let reference = v(xdut.xchannel.vref)
set wr_singlescale
set wr_vecnames
wrdata waves.txt out strobe transfer video reset reference
.endc
