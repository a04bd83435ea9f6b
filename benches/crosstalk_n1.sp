ALFIS crosstalk at t0 = 1 clock, dark, full scale, dark
.param trim_code=8 t0_code=1 full_scale=0.4
.include $ROOT/benches/crosstalk.spice
.end
