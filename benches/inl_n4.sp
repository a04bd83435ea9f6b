ALFIS linearity at t0 = 4 clocks, 16 levels from 0 to 292 mV
* the input full scale at lambda = 2 is 0.4 V x 0.632 / 0.865
.param trim_code=8 t0_code=4 full_scale=0.292
.include $ROOT/benches/inl.spice
.end
