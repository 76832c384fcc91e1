cell range, WE low

.include ../include/core_fixture.sp
.param state=0
.include cell_range_sweep.sp

.end
