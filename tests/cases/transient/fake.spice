* ------------------------------------------------------------------------------
* fake.spice  behavioural comparator for the transient benches
* ------------------------------------------------------------------------------

* Stand-in for the comparator in tests of the low-end and source benches.
* While the clock is high OUTP_B falls through 50 kOhm into its load when
* decides is 1, and OUTN_B falls through 10 kOhm when dips is 1. The source
* nodes sit follow times the input difference apart. The includer sets
* decides, dips and follow.
.subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS
Bp  xp  0  V = v(CLK) > 0.6 ? v(VDD) * (1 - decides) : v(VDD)
Bn  xn  0  V = v(CLK) > 0.6 ? v(VDD) * (1 - dips) : v(VDD)
Rp  xp  OUTP_B  50k
Rn  xn  OUTN_B  10k
Bsn sn  0  V = 0.3 + follow * (v(INP) - v(INN)) / 2
Bsp sp  0  V = 0.3 - follow * (v(INP) - v(INN)) / 2
.ends
