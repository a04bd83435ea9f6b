* Sixteen video levels from 0 to full scale for the linearity decks

.include $ROOT/benches/harness.spice

* Video levels, set 18 ns into each pixel while the CCD is in reset: a pixel
* that settles the channel after reset, the dark level, 15 steps up to full
* scale and a dark pixel after it. The stream ends once that pixel is read.
vvideo video_level 0 pwl(0 0 618n 0
+ 619n {1 * full_scale / 15} 818n {1 * full_scale / 15} 819n {2 * full_scale / 15} 1018n {2 * full_scale / 15}
+ 1019n {3 * full_scale / 15} 1218n {3 * full_scale / 15} 1219n {4 * full_scale / 15} 1418n {4 * full_scale / 15}
+ 1419n {5 * full_scale / 15} 1618n {5 * full_scale / 15} 1619n {6 * full_scale / 15} 1818n {6 * full_scale / 15}
+ 1819n {7 * full_scale / 15} 2018n {7 * full_scale / 15} 2019n {8 * full_scale / 15} 2218n {8 * full_scale / 15}
+ 2219n {9 * full_scale / 15} 2418n {9 * full_scale / 15} 2419n {10 * full_scale / 15} 2618n {10 * full_scale / 15}
+ 2619n {11 * full_scale / 15} 2818n {11 * full_scale / 15} 2819n {12 * full_scale / 15} 3018n {12 * full_scale / 15}
+ 3019n {13 * full_scale / 15} 3218n {13 * full_scale / 15} 3219n {14 * full_scale / 15} 3418n {14 * full_scale / 15}
+ 3419n {15 * full_scale / 15} 3618n {15 * full_scale / 15} 3619n 0)

* reset levels
vreset reset_level 0 dc 0

.control
tran 0.1n 3920n 0 0.5n
let strobe = v(adc_strobe)
let transfer = v(transfer)
let video = v(video_level)
let reset = v(reset_level)
let reference = v(xdut.xchannel.vref)
set wr_singlescale
set wr_vecnames
wrdata waves.txt out strobe transfer video reset reference
.endc
