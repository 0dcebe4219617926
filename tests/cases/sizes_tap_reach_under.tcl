# ------------------------------------------------------------------------------
# sizes_tap_reach_under.tcl  probe 22, input fingers just below the tap column limit
# ------------------------------------------------------------------------------

set sizes {
    MTAIL1  {model nfet_01v8_lvt  w 16.00  l 0.54  nf 4}
    MSWN    {model nfet_01v8_lvt  w  7.48  l 0.64  nf 2}
    MSWP    {model nfet_01v8_lvt  w  7.48  l 0.64  nf 2}
    MINP    {model nfet_01v8_lvt  w 23.30  l 0.44  nf 1}
    MINN    {model nfet_01v8_lvt  w 23.30  l 0.44  nf 1}
    MRSTN   {model pfet_01v8_lvt  w  0.95  l 0.59  nf 1}
    MRSTP   {model pfet_01v8_lvt  w  0.95  l 0.59  nf 1}
    MCN     {model pfet_01v8_lvt  w  9.79  l 0.66  nf 1}
    MCP     {model pfet_01v8_lvt  w  9.79  l 0.66  nf 1}
    MCKN    {model nfet_01v8_lvt  w  1.45  l 0.70  nf 1}
    MCKP    {model pfet_01v8_lvt  w  3.38  l 0.44  nf 1}
    MTAIL2  {model pfet_01v8_lvt  w  9.60  l 0.42  nf 2}
    MLP1    {model pfet_01v8_lvt  w  2.19  l 0.36  nf 3}
    MLP2    {model pfet_01v8_lvt  w  2.19  l 0.36  nf 3}
    MLN1    {model nfet_01v8_lvt  w  2.36  l 0.83  nf 2}
    MLN2    {model nfet_01v8_lvt  w  2.36  l 0.83  nf 2}
    MRP     {model nfet_01v8_lvt  w  0.90  l 0.86  nf 2}
    MRN     {model nfet_01v8_lvt  w  0.90  l 0.86  nf 2}
    MOPN    {model nfet_01v8_lvt  w  2.40  l 0.79  nf 2}
    MOPP    {model pfet_01v8_lvt  w  3.08  l 0.79  nf 1}
    MONN    {model nfet_01v8_lvt  w  2.40  l 0.79  nf 2}
    MEQ     {model nfet_01v8_lvt  w  1.00  l 0.15  nf 1}
    MONP    {model pfet_01v8_lvt  w  3.08  l 0.79  nf 1}
    MOPR    {model pfet_01v8_lvt  w  0.42  l 0.35  nf 1}
    MONR    {model pfet_01v8_lvt  w  0.42  l 0.35  nf 1}
}
