bias window, WE high

.include include/core_fixture.sp
.param state=1 vcmd=0.55
.include include/bias_sweep.sp

.end
