* two_sources.sp  noise deck with a second trnoise source
Vnoise INP   np    0  trnoise(0 {source_step} 0 0)
Vnoise INN   nn    0  trnoise(0 {source_step} 0 0)
.control
  alter @Vnoise[trnoise] = [ $&amplitude $&source_step 0 0 ]
.endc
.end
