bias window, WE low

.include include/core_fixture.sp
.param state=0 vcmd=2.55
.include include/bias_sweep.sp

.end
