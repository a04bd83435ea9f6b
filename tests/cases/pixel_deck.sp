ALFIS test deck at a trim code
* trim_code=8 in a comment stays
.param trim_code=8 t0_code=2
vcode code 0 {trim_code}
.end
