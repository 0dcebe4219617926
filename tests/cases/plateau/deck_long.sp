* deck_long.sp  reference 10 nm longer than MRP
.param release_w=0.6  release_l=0.16
.end
