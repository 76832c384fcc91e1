cell range, WE high

.include ../include/core_fixture.sp
.param state=1
.include cell_range_sweep.sp

.end
