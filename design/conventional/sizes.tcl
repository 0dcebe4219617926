# ------------------------------------------------------------------------------
# sizes.tcl  device sizes of the conventional dynamic comparator
# ------------------------------------------------------------------------------

# w is the total width of a device in um and nf its finger count, as in the
# kit's xschem symbols.

# Every device but the first buffer inverters takes the size of a device of
# the shipped comparator, as listed below.
#
#   device                    size taken from, or reason
#   MTAIL                     MTAIL1
#   MINP, MINN                MINP, MINN
#   MLN1, MLN2, MLP1, MLP2    MLN1, MLN2, MLP1, MLP2
#   MRSTP, MRSTN              MRSTP, MRSTN
#   MOPN, MOPP, MONN, MONP    MOPN, MOPP, MONN, MONP
#   MBPP, MBNP                none, 2/0.35 drives the output NMOS gate on the timed edge
#   MBPN, MBNN                none, 1/0.15 only clears bp and bn during reset

set sizes {
    MTAIL   {model nfet_01v8_lvt  w 16.00  l 0.15  nf 8}
    MINP    {model nfet_01v8_lvt  w 30.00  l 0.50  nf 4}
    MINN    {model nfet_01v8_lvt  w 30.00  l 0.50  nf 4}
    MLN1    {model nfet_01v8_lvt  w  1.00  l 0.15  nf 1}
    MLN2    {model nfet_01v8_lvt  w  1.00  l 0.15  nf 1}
    MLP1    {model pfet_01v8_lvt  w  4.00  l 0.35  nf 1}
    MLP2    {model pfet_01v8_lvt  w  4.00  l 0.35  nf 1}
    MRSTP   {model pfet_01v8_lvt  w  4.00  l 0.35  nf 1}
    MRSTN   {model pfet_01v8_lvt  w  4.00  l 0.35  nf 1}
    MBPN    {model nfet_01v8_lvt  w  1.00  l 0.15  nf 1}
    MBPP    {model pfet_01v8_lvt  w  2.00  l 0.35  nf 1}
    MOPN    {model nfet_01v8_lvt  w  3.00  l 0.15  nf 1}
    MOPP    {model pfet_01v8_lvt  w  1.00  l 0.35  nf 1}
    MBNN    {model nfet_01v8_lvt  w  1.00  l 0.15  nf 1}
    MBNP    {model pfet_01v8_lvt  w  2.00  l 0.35  nf 1}
    MONN    {model nfet_01v8_lvt  w  3.00  l 0.15  nf 1}
    MONP    {model pfet_01v8_lvt  w  1.00  l 0.35  nf 1}
}
