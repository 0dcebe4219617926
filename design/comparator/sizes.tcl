# ------------------------------------------------------------------------------
# sizes.tcl  device sizes of the modified double-tail comparator
# ------------------------------------------------------------------------------

# w is the total width of a device in um and nf its finger count, as in the
# kit's xschem symbols. The layout draws w/nf per finger.

set sizes {
    MTAIL1  {model nfet_01v8_lvt  w 16.00  l 0.15  nf 8}
    MSWN    {model nfet_01v8_lvt  w  8.00  l 0.15  nf 2}
    MSWP    {model nfet_01v8_lvt  w  8.00  l 0.15  nf 2}
    MINP    {model nfet_01v8_lvt  w 30.00  l 0.50  nf 4}
    MINN    {model nfet_01v8_lvt  w 30.00  l 0.50  nf 4}
    MRSTN   {model pfet_01v8_lvt  w  4.00  l 0.35  nf 1}
    MRSTP   {model pfet_01v8_lvt  w  4.00  l 0.35  nf 1}
    MCN     {model pfet_01v8_lvt  w  8.00  l 0.35  nf 2}
    MCP     {model pfet_01v8_lvt  w  8.00  l 0.35  nf 2}
    MCKN    {model nfet_01v8_lvt  w  3.00  l 0.15  nf 1}
    MCKP    {model pfet_01v8_lvt  w  2.00  l 0.35  nf 1}
    MTAIL2  {model pfet_01v8_lvt  w  8.00  l 0.50  nf 2}
    MLP1    {model pfet_01v8_lvt  w  4.00  l 0.35  nf 1}
    MLP2    {model pfet_01v8_lvt  w  4.00  l 0.35  nf 1}
    MLN1    {model nfet_01v8_lvt  w  1.00  l 0.15  nf 1}
    MLN2    {model nfet_01v8_lvt  w  1.00  l 0.15  nf 1}
    MRP     {model nfet_01v8_lvt  w  0.60  l 0.15  nf 1}
    MRN     {model nfet_01v8_lvt  w  0.60  l 0.15  nf 1}
    MOPN    {model nfet_01v8_lvt  w  3.00  l 0.15  nf 1}
    MOPP    {model pfet_01v8_lvt  w  1.00  l 0.35  nf 1}
    MONN    {model nfet_01v8_lvt  w  3.00  l 0.15  nf 1}
    MEQ     {model nfet_01v8_lvt  w  6.00  l 0.15  nf 1}
    MONP    {model pfet_01v8_lvt  w  1.00  l 0.35  nf 1}
    MOPR    {model pfet_01v8_lvt  w  0.50  l 0.35  nf 1}
    MONR    {model pfet_01v8_lvt  w  0.50  l 0.35  nf 1}
}
