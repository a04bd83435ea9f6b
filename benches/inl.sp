ALFIS linearity, 16 levels from 0 to 400 mV
* trim_code is replaced by the process corner's code in benches/pixel.tcl
.param trim_code=8 t0_code=2 full_scale=0.4
.include $ROOT/benches/inl.spice
.end
