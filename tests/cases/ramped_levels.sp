Reset levels drawn at each use, which ramp within a pixel
.param level0 = aunif(0, 10m)
.param level1 = aunif(0, 10m)
vreset reset_level 0 pwl(0 0 218n 0 219n {level0} 418n {level0} 419n {level1} 618n {level1})
