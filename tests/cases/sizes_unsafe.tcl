# ------------------------------------------------------------------------------
# sizes_unsafe.tcl  sizes file that tries to run a program
# ------------------------------------------------------------------------------

exec touch unsafe_sizes_ran

set sizes {
    MTAIL1  {model nfet_01v8_lvt  w 10.00  l 0.18  nf 2}
}
