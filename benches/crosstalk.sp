ALFIS crosstalk, dark, full scale, dark
* trim_code is replaced by the process corner's code in benches/pixel.tcl
.param trim_code=8 t0_code=2 full_scale=0.4
.include $ROOT/benches/crosstalk.spice
.end
