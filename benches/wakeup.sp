gotfir wake-up at +0.5 FS
.param vin_fs=0.5
.include modulator_body.sp
.end
