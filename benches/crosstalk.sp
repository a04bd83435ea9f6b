ALFIS crosstalk, dark, full scale, dark
.param trim_code=8 t0_code=2 full_scale=0.4
.include $ROOT/benches/crosstalk.spice
.end
