ALFIS linearity, 16 levels from 0 to 400 mV
.param trim_code=8 t0_code=2
.include $ROOT/benches/harness.spice

* video levels, set 18 ns into each pixel while the CCD is in reset
vvideo video_level 0 pwl(0 0 218n 0 219n 0 418n 0 419n 0 618n 0 619n 0 818n 0 819n 0.026667 1018n 0.026667 1019n 0.053333 1218n 0.053333 1219n 0.08 1418n 0.08 1419n 0.10667 1618n 0.10667 1619n 0.13333 1818n 0.13333 1819n 0.16 2018n 0.16 2019n 0.18667 2218n 0.18667 2219n 0.21333 2418n 0.21333 2419n 0.24 2618n 0.24 2619n 0.26667 2818n 0.26667 2819n 0.29333 3018n 0.29333 3019n 0.32 3218n 0.32 3219n 0.34667 3418n 0.34667 3419n 0.37333 3618n 0.37333 3619n 0.4 3818n 0.4 3819n 0)

* reset levels
vreset reset_level 0 dc 0

.control
tran 0.1n 4150n 0 0.5n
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
