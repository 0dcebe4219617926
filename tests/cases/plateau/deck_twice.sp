* deck_twice.sp  reference width set twice
.param release_w=0.6  release_l=0.15
.param release_w=0.6
.end
