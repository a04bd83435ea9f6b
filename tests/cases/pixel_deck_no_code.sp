ALFIS test deck with no trim code
.param t0_code=2
vcode code 0 {t0_code}
.end
