# ------------------------------------------------------------------------------
# circuit.tcl  devices and pins of the comparator layout
# ------------------------------------------------------------------------------

#   device  type  drain    gate  source
variable circuit {
    MTAIL1  nfet  tail     clk   vss
    MSWN    nfet  sn       fp    tail
    MSWP    nfet  sp       fn    tail
    MINP    nfet  fn       inp   sn
    MINN    nfet  fp       inn   sp
    MRSTN   pfet  fn       clk   vdd
    MRSTP   pfet  fp       clk   vdd
    MCN     pfet  fn       fp    vdd
    MCP     pfet  fp       fn    vdd
    MCKN    nfet  clkb     clk   vss
    MCKP    pfet  clkb     clk   vdd
    MTAIL2  pfet  top      clkb  vdd
    MLP1    pfet  lp       ln    top
    MLP2    pfet  ln       lp    top
    MLN1    nfet  lp       ln    vss
    MLN2    nfet  ln       lp    vss
    MRP     nfet  lp       fn    vss
    MRN     nfet  ln       fp    vss
    MOPN    nfet  outp_b   lp    vss
    MOPP    pfet  outp_b   lp    vdd
    MOPR    pfet  outp_b   clk   vdd
    MONN    nfet  outn_b   ln    vss
    MONP    pfet  outn_b   ln    vdd
    MONR    pfet  outn_b   clk   vdd
    MEQ     nfet  sn       clkb  sp
}

#   pin     port  class   use     edge
variable pins {
    CLK     1     input   signal  left
    INP     2     input   signal  left
    INN     3     input   signal  right
    OUTP_B  4     output  signal  left
    OUTN_B  5     output  signal  right
    VDD     6     inout   power   left
    VSS     7     inout   ground  left
}
