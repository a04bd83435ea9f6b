ALFIS reset-level steps of +10 mV and -10 mV between dark pixels
* trim_code is replaced by the process corner's code in benches/pixel.tcl
.param trim_code=8 t0_code=2
.include $ROOT/benches/harness.spice

* dark pixels
vvideo video_level 0 dc 0

* Reset levels, set 18 ns into each pixel while the CCD is in reset: a pixel
* that settles the channel, a step of +10 mV after the second pixel and of
* -10 mV after the fourth. The stream ends once the fifth pixel is read.
vreset reset_level 0 pwl(0 0 618n 0 619n 0.01 1018n 0.01 1019n 0)

.control
tran 0.1n 1310n 0 0.5n
let strobe = v(adc_strobe)
let transfer = v(transfer)
let video = v(video_level)
let reset = v(reset_level)
let reference = v(xdut.xchannel.vref)
set wr_singlescale
set wr_vecnames
wrdata waves.txt out strobe transfer video reset reference
.endc
.end
