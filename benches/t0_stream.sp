ALFIS pixel stream at t0 = 1 clock, then at t0 = 4 clocks
* the input full scale at lambda = 2 is 0.4 V x 0.632 / 0.865
* trim_code is replaced by the process corner's code in benches/pixel.tcl
.param trim_code=8 full_scale_n1=0.4 full_scale_n4=0.292
.include $ROOT/benches/stream_harness.spice

* The phase generator takes t0 at slot 0, so pins that move 50 ns into
* pixel 4 give t0 = 4 clocks from pixel 5 on.
vt02 t0_2 0 pwl(0 0 1050n 0 1051n {vdd})
vt01 t0_1 0 0
vt00 t0_0 0 pwl(0 {vdd} 1050n {vdd} 1051n 0)

* Video levels, set 18 ns into each pixel while the CCD is in reset. At
* t0 = 1 clock a pixel settles the channel, then come dark, full scale and
* dark (pixels 1 to 3). Pixel 4 is read with the new timing and pixel 5
* settles it. At t0 = 4 clocks come dark, 15 steps up to full scale and
* dark (pixels 6 to 22), and the stream ends once the last one is read.
vvideo video_level 0 pwl(0 0 618n 0 619n {full_scale_n1} 818n {full_scale_n1} 819n 0
+ 1618n 0 1619n {1 * full_scale_n4 / 15} 1818n {1 * full_scale_n4 / 15} 1819n {2 * full_scale_n4 / 15}
+ 2018n {2 * full_scale_n4 / 15} 2019n {3 * full_scale_n4 / 15} 2218n {3 * full_scale_n4 / 15} 2219n {4 * full_scale_n4 / 15}
+ 2418n {4 * full_scale_n4 / 15} 2419n {5 * full_scale_n4 / 15} 2618n {5 * full_scale_n4 / 15} 2619n {6 * full_scale_n4 / 15}
+ 2818n {6 * full_scale_n4 / 15} 2819n {7 * full_scale_n4 / 15} 3018n {7 * full_scale_n4 / 15} 3019n {8 * full_scale_n4 / 15}
+ 3218n {8 * full_scale_n4 / 15} 3219n {9 * full_scale_n4 / 15} 3418n {9 * full_scale_n4 / 15} 3419n {10 * full_scale_n4 / 15}
+ 3618n {10 * full_scale_n4 / 15} 3619n {11 * full_scale_n4 / 15} 3818n {11 * full_scale_n4 / 15} 3819n {12 * full_scale_n4 / 15}
+ 4018n {12 * full_scale_n4 / 15} 4019n {13 * full_scale_n4 / 15} 4218n {13 * full_scale_n4 / 15} 4219n {14 * full_scale_n4 / 15}
+ 4418n {14 * full_scale_n4 / 15} 4419n {15 * full_scale_n4 / 15} 4618n {15 * full_scale_n4 / 15} 4619n 0)

* reset levels
vreset reset_level 0 dc 0

.control
tran 0.1n 4880n 0 0.5n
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
