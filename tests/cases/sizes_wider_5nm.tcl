# ------------------------------------------------------------------------------
# sizes_wider_5nm.tcl  base sizes with MINP 5 nm wider
# ------------------------------------------------------------------------------

set sizes {
    MTAIL1  {model nfet_01v8_lvt  w 10.00  l 0.18  nf 2}
    MSWN    {model nfet_01v8_lvt  w  6.00  l 0.18  nf 2}
    MSWP    {model nfet_01v8_lvt  w  6.00  l 0.18  nf 2}
    MINP    {model nfet_01v8_lvt  w 20.005  l 0.45  nf 4}
    MINN    {model nfet_01v8_lvt  w 20.00  l 0.45  nf 4}
    MRSTN   {model pfet_01v8_lvt  w  1.50  l 0.35  nf 1}
    MRSTP   {model pfet_01v8_lvt  w  1.50  l 0.35  nf 1}
    MCN     {model pfet_01v8_lvt  w  3.00  l 0.40  nf 1}
    MCP     {model pfet_01v8_lvt  w  3.00  l 0.40  nf 1}
    MCKN    {model nfet_01v8_lvt  w  0.84  l 0.15  nf 1}
    MCKP    {model pfet_01v8_lvt  w  1.68  l 0.35  nf 1}
    MTAIL2  {model pfet_01v8_lvt  w  6.00  l 0.50  nf 2}
    MLP1    {model pfet_01v8_lvt  w  2.50  l 0.35  nf 1}
    MLP2    {model pfet_01v8_lvt  w  2.50  l 0.35  nf 1}
    MLN1    {model nfet_01v8_lvt  w  1.50  l 0.40  nf 1}
    MLN2    {model nfet_01v8_lvt  w  1.50  l 0.40  nf 1}
    MRP     {model nfet_01v8_lvt  w  1.50  l 0.40  nf 1}
    MRN     {model nfet_01v8_lvt  w  1.50  l 0.40  nf 1}
    MOPN    {model nfet_01v8_lvt  w  1.00  l 0.15  nf 1}
    MOPP    {model pfet_01v8_lvt  w  2.00  l 0.35  nf 1}
    MONN    {model nfet_01v8_lvt  w  1.00  l 0.15  nf 1}
    MEQ     {model nfet_01v8_lvt  w  1.00  l 0.15  nf 1}
    MONP    {model pfet_01v8_lvt  w  2.00  l 0.35  nf 1}
    MOPR    {model pfet_01v8_lvt  w  0.42  l 0.35  nf 1}
    MONR    {model pfet_01v8_lvt  w  0.42  l 0.35  nf 1}
}
