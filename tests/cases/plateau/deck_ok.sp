* deck_ok.sp  reference at 0.6/0.15
.param vdd=1.2  vcm=1.1
.param release_w=0.6  release_l=0.15
.end
