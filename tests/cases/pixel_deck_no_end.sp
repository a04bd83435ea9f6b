ALFIS test deck with no end
.param trim_code=8
vcode code 0 {trim_code}
