* no_alter.sp  noise deck that never sets its trnoise amplitude
Vnoise INP   np    0  trnoise(0 {source_step} 0 0)
.control
  tran 20p 1n
.endc
.end
