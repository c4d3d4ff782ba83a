# Switch headroom edge figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval switch_edge {
    variable band 1e-4
}

# Order the sweep by switch Vds, each row the forced output, its current and the lowest Vds
proc switch_edge::points {rows} {
    set points {}
    foreach row $rows {
        lassign $row forced current again vds
        if {$forced != $again} {
            error "a row holds two different sweep values, $forced and $again"
        }
        if {$current <= 0} {
            error [format "the current at %.4f V is %.4g A, not positive" $forced $current]
        }
        lappend points [list $vds $current]
    }
    if {[llength $points] < 3} {
        error "the sweep holds fewer than three points"
    }
    return [lsort -real -decreasing -index 0 $points]
}

# Lowest switch Vds whose current stays within the band of the current at the highest Vds
proc switch_edge::edge {points} {
    variable band
    set reference [lindex $points 0 1]
    set edge [lindex $points 0 0]
    foreach point [lrange $points 1 end] {
        lassign $point vds current
        if {abs($current / $reference - 1) > $band} {
            return $edge
        }
        set edge $vds
    }
    error [format "the current never leaves the %g band, down to %.4f V" $band $edge]
}

# Print the figures for a run folder
proc switch_edge::main {folder} {
    set points [points [wave::table [file join $folder switch_edge_sweep.txt] 4]]
    puts [format "switch_edge_v = %.5f" [edge $points]]
    puts [format "top_vds_v = %.5f" [lindex $points 0 0]]
}

wave::run switch_edge switch_edge::main
