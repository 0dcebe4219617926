* deck_garbled.sp  reference width not a number
.param release_w=0.6u7  release_l=0.15
.end
