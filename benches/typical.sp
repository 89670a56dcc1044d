gotfir conversion at -0.25 FS
.param vin_fs=-0.25
.include modulator_body.sp
.end
