# ------------------------------------------------------------------------------
# bands.tcl  measured model/bench ratios of energy and standby
# ------------------------------------------------------------------------------

# Ratio of the karlatch::energy model to the bench at each corner, for the
# shipped sizes of commit a54b31a. A ratio below 1 means the model reads low,
# so a sizer holds model / ratio against the limit. Schematic figures come
# from `signoff sim signoff/comparator.toml energy standby --schematic` and
# extracted ones from the same without --schematic, with the model given the
# wiring of that run's netlist (`karlatch energy-check`).

set bands {
    energy {
        schematic  {tt 0.972  ss_cold 1.138  ss_hot 0.950  ff_cold 0.952  ff_hot 0.774}
        extracted  {tt 1.001  ss_cold 1.250  ss_hot 0.978  ff_cold 0.977  ff_hot 0.795}
    }
    standby {
        schematic  {tt 0.606  ss_cold 0.003  ss_hot 0.712  ff_cold 0.340  ff_hot 0.888}
        extracted  {tt 0.591  ss_cold 0.001  ss_hot 0.729  ff_cold 0.250  ff_hot 0.870}
    }
}
