# ------------------------------------------------------------------------------
# benchmark.tcl  shared procedures of the model benchmarks
# ------------------------------------------------------------------------------

# Cores this process may run on, as taskset reports them.
proc benchmark_cores {} {
    if {[catch {exec taskset -cp [pid]} affinity] || ![regexp {:\s*(\S+)\s*$} $affinity -> cores]} {
        return unknown
    }
    return $cores
}

proc median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# The machine is shared, so its load goes into the report beside the times.
proc benchmark_load {} {
    if {![file readable /proc/loadavg]} {
        return unknown
    }
    return [lrange [karlatch::tables::slurp /proc/loadavg "load"] 0 2]
}
