ALFIS supply ripple on a stream of dark pixels
* trim_code is replaced by the process corner's code in benches/pixel.tcl
.param trim_code=8 t0_code=2
.include $ROOT/benches/harness.spice

* dark pixels, reset level constant
vvideo video_level 0 dc 0
vreset reset_level 0 dc 0

* Put 10 mV of ripple on the supply at 1.37 MHz, which is no multiple of
* the 5 MHz pixel rate, so the eight pixels read sample the ripple at
* phases spread over its whole period.
.control
let supply = @vdd[dc]
alter @vdd[sin] = [ $&supply 10m 1.37meg ]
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
