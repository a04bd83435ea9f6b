ALFIS supply power over whole pixels
* trim_code is replaced by the process corner's code in benches/pixel.tcl
.param trim_code=8 t0_code=2
.include $ROOT/benches/harness.spice

* mid-scale video, set 18 ns into each pixel while the CCD is in reset
vvideo video_level 0 pwl(0 0 218n 0 219n 0 418n 0 419n 0 618n 0 619n 0.2 818n 0.2 819n 0.4 1018n 0.4 1019n 0.2 1218n 0.2 1219n 0 1418n 0 1419n 0.2)
vreset reset_level 0 dc 0

.control
tran 0.1n 1600n 0 0.5n
let strobe = v(adc_strobe)
let transfer = v(transfer)
let current = i(vdd)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt strobe transfer current supply
.endc
.end
