* conventional_stand_in.spice  falling-latch stand-in for the timing bench
* ------------------------------------------------------------------------------

* A conventional dynamic comparator drawn by hand: reset PMOS hold lp and ln
* at VDD while CLK is low, and INP above INN pulls lp down first. Two
* inverters take each latch output to its active-low pin.
.subckt conventional_stand_in CLK INP INN OUTP_B OUTN_B VDD VSS

* reset
XMRSTP  lp     CLK  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=2  L=0.35
XMRSTN  ln     CLK  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=2  L=0.35

* latch
XMLP1   lp     ln   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=2  L=0.35
XMLP2   ln     lp   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=2  L=0.35
XMLN1   lp     ln   dp    VSS  sky130_fd_pr__nfet_01v8_lvt  W=2  L=0.15
XMLN2   ln     lp   dn    VSS  sky130_fd_pr__nfet_01v8_lvt  W=2  L=0.15

* input pair and tail
XMINP   dp     INP  tail  VSS  sky130_fd_pr__nfet_01v8_lvt  W=8  L=0.5
XMINN   dn     INN  tail  VSS  sky130_fd_pr__nfet_01v8_lvt  W=8  L=0.5
XMTAIL  tail   CLK  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=8  L=0.15

* outputs
XMBPP   lpb    lp   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=2  L=0.35
XMBPN   lpb    lp   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1  L=0.15
XMOPP   OUTP_B lpb  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4  L=0.35
XMOPN   OUTP_B lpb  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2  L=0.15
XMBNP   lnb    ln   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=2  L=0.35
XMBNN   lnb    ln   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1  L=0.15
XMONP   OUTN_B lnb  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4  L=0.35
XMONN   OUTN_B lnb  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=2  L=0.15

.ends
