* Sixteen video levels from 0 to full scale for the linearity decks

.include $ROOT/benches/harness.spice

* video levels, set 18 ns into each pixel while the CCD is in reset
vvideo video_level 0 pwl(0 0 218n 0 219n 0 418n 0 419n 0 618n 0 619n 0 818n 0 
+ 819n {1 * full_scale / 15} 1018n {1 * full_scale / 15} 1019n {2 * full_scale / 15} 
+ 1218n {2 * full_scale / 15} 1219n {3 * full_scale / 15} 1418n {3 * full_scale / 15} 
+ 1419n {4 * full_scale / 15} 1618n {4 * full_scale / 15} 1619n {5 * full_scale / 15} 
+ 1818n {5 * full_scale / 15} 1819n {6 * full_scale / 15} 2018n {6 * full_scale / 15} 
+ 2019n {7 * full_scale / 15} 2218n {7 * full_scale / 15} 2219n {8 * full_scale / 15} 
+ 2418n {8 * full_scale / 15} 2419n {9 * full_scale / 15} 2618n {9 * full_scale / 15} 
+ 2619n {10 * full_scale / 15} 2818n {10 * full_scale / 15} 2819n {11 * full_scale / 15} 
+ 3018n {11 * full_scale / 15} 3019n {12 * full_scale / 15} 3218n {12 * full_scale / 15} 
+ 3219n {13 * full_scale / 15} 3418n {13 * full_scale / 15} 3419n {14 * full_scale / 15} 
+ 3618n {14 * full_scale / 15} 3619n {15 * full_scale / 15} 3818n {15 * full_scale / 15} 3819n 0)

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
