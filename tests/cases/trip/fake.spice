* ------------------------------------------------------------------------------
* fake.spice  behavioural comparator with a set trip point
* ------------------------------------------------------------------------------

* Stand-in for the comparator in tests of the offset bench. INP wins when the
* input difference is above trip + band, INN when it is below trip - band,
* and within the band both outputs stay high. The includer sets trip and band.
.subckt comparator CLK INP INN OUTP_B OUTN_B VDD VSS
Bp  xp  0  V = v(CLK) > 0.6 ? (v(INP) - v(INN) > trip + band ? 0 : v(VDD)) : v(VDD)
Bn  xn  0  V = v(CLK) > 0.6 ? (v(INP) - v(INN) < trip - band ? 0 : v(VDD)) : v(VDD)
Rp  xp  OUTP_B  1k
Rn  xn  OUTN_B  1k
.ends
