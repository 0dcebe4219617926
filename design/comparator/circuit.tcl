# ------------------------------------------------------------------------------
# circuit.tcl  devices and placement of the comparator schematic
# ------------------------------------------------------------------------------

# name, drain, gate, source, x, y, mirrored
set devices {
    MRSTN   fn      CLK   VDD    0     -700  0
    MCN     fn      fp    VDD    340   -700  0
    MCP     fp      fn    VDD    740   -700  1
    MRSTP   fp      CLK   VDD    1080  -700  1
    MINP    fn      INP   sn     340   -500  0
    MINN    fp      INN   sp     740   -500  1
    MSWN    sn      fp    tail   340   -300  0
    MSWP    sp      fn    tail   740   -300  1
    MTAIL1  tail    CLK   VSS    540   -100  0
    MEQ     sn      clkb  sp     900   -100  0
    MCKP    clkb    CLK   VDD    1280  -500  0
    MCKN    clkb    CLK   VSS    1280  -300  0
    MTAIL2  top     clkb  VDD    2160  -700  0
    MLP1    lp      ln    top    1960  -500  0
    MLP2    ln      lp    top    2360  -500  1
    MRP     lp      fn    VSS    1640  -300  0
    MLN1    lp      ln    VSS    1960  -300  0
    MLN2    ln      lp    VSS    2360  -300  1
    MRN     ln      fp    VSS    2700  -300  1
    MOPR    OUTP_B  CLK   VDD    3060  -700  0
    MOPP    OUTP_B  lp    VDD    3060  -500  0
    MOPN    OUTP_B  lp    VSS    3060  -300  0
    MONR    OUTN_B  CLK   VDD    3400  -700  0
    MONP    OUTN_B  ln    VDD    3400  -500  0
    MONN    OUTN_B  ln    VSS    3400  -300  0
}

# group titles
set titles {
    -40   -880  "first stage"
    1220  -880  "clock inverter"
    1700  -880  "second stage latch"
    3020  -880  "output inverters"
}
