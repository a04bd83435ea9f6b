ALFIS channel, pixel stream at the mid trim code
.param trim_code=8 t0_code=2
.include $ROOT/benches/harness.spice

* The configuration's reltol of 1e-4 is relaxed to ngspice's default here,
* because the function rows keep a margin of over 4 % of gain and the default
* moves the gain by about 0.015 %.
.options reltol=1e-3

* video levels, set 18 ns into each pixel while the CCD is in reset
vvideo video_level 0 pwl(0 0 218n 0 219n 0 418n 0 419n 0 618n 0 619n 0.4 818n 0.4 819n 0 1018n 0 1019n 0.2 1218n 0.2 1219n 0.4 1418n 0.4 1419n 0.1 1618n 0.1 1619n 0 1818n 0 1819n 0.3 2018n 0.3 2019n 0)

* Reset levels, uniform within +/-10 mV from pixel to pixel and drawn from
* the run's seed. Each draw is copied into a plain parameter, because a
* random parameter is drawn again at every place that names it, and a PWL
* that named it twice would ramp within the pixel.
.param draw0 = aunif(0, 10m)
.param draw1 = aunif(0, 10m)
.param draw2 = aunif(0, 10m)
.param draw3 = aunif(0, 10m)
.param draw4 = aunif(0, 10m)
.param draw5 = aunif(0, 10m)
.param draw6 = aunif(0, 10m)
.param draw7 = aunif(0, 10m)
.param draw8 = aunif(0, 10m)
.param draw9 = aunif(0, 10m)
.param level0 = {draw0}
.param level1 = {draw1}
.param level2 = {draw2}
.param level3 = {draw3}
.param level4 = {draw4}
.param level5 = {draw5}
.param level6 = {draw6}
.param level7 = {draw7}
.param level8 = {draw8}
.param level9 = {draw9}
vreset reset_level 0 pwl(0 0 218n 0 219n {level0} 418n {level0} 419n {level1} 618n {level1} 619n {level2} 818n {level2} 819n {level3} 1018n {level3} 1019n {level4} 1218n {level4} 1219n {level5} 1418n {level5} 1419n {level6} 1618n {level6} 1619n {level7} 1818n {level7} 1819n {level8} 2018n {level8} 2019n {level9})

.control
tran 0.1n 2150n 0 0.5n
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
