# ------------------------------------------------------------------------------
# spec_nokit.tcl  default specification on a made-up kit
# ------------------------------------------------------------------------------

set specification {
    kit              nokit
    supply           1.2
    load             20
    clock            {period_ns 4.0  duty 0.5  edge_ps 20}
    delay            {max_ns 1.0   dvin_mv 10  vcm 0.6}
    offset_sigma     {max_mv 8.0   vcm 0.6}
    offset_spread    {max_mv 24.0  vcm 0.6}
    noise_rms        {max_mv 1.0}
    energy           {max_pj 0.66}
    common_mode      {low 0.45  high 1.1  dvin_mv 50}
    standby_current  {max_ua 1.0}
    corners          {tt ss_cold ss_hot ff_cold ff_hot}
    search           {evaluations 2000  candidates 3}
}
