* the whole potentiostat with its logic as the application loads it; the deck drives the *_source nodes

.include host_fixture.sp
.include cell.sp

.param ru=1k ifar=0

Xcell ce re we_cell randles
