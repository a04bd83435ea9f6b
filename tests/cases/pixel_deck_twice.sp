ALFIS test deck that sets the code twice
.param trim_code=8 t0_code=2
.param trim_code=9
vcode code 0 {trim_code}
.end
