* deck_wide.sp  reference 5 nm wider than MRP
.param release_w=0.605  release_l=0.15
.end
