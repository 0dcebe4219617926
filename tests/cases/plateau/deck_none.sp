* deck_none.sp  no reference parameters
.param vdd=1.2
.end
