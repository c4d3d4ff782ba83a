# Tail drain match figure

source [file join [file dirname [info script]] wave.tcl]

namespace eval tail_drains {
    variable core_taps 20
    variable slice_taps 44
}

# Names that the deck writes
proc tail_drains::names {} {
    variable core_taps
    variable slice_taps
    set names {}
    for {set k 1} {$k <= $core_taps} {incr k} {
        lappend names core$k
    }
    for {set k 1} {$k <= $slice_taps} {incr k} {
        lappend names slice$k
    }
    return $names
}

# Split the readings into the core's drains and the slices' drains
proc tail_drains::drains {readings} {
    variable core_taps
    variable slice_taps
    set core {}
    set slices {}
    foreach {prefix count} [list core $core_taps slice $slice_taps] {
        for {set k 1} {$k <= $count} {incr k} {
            set drain [dict get $readings $prefix$k]
            if {$drain <= 0} {
                error [format "the %s drain of tap %d reads %.4g V, not positive" $prefix $k $drain]
            }
            if {$prefix eq "core"} {
                lappend core $drain
            } else {
                lappend slices $drain
            }
        }
    }
    return [list $core $slices]
}

# Largest difference between any slice drain and any core drain
proc tail_drains::largest_difference {core slices} {
    if {[llength $core] == 0 || [llength $slices] == 0} {
        error "no drains to compare"
    }
    set low [tcl::mathfunc::min {*}$core]
    set high [tcl::mathfunc::max {*}$core]
    set worst 0.0
    foreach drain $slices {
        foreach bound [list $low $high] {
            set difference [expr {abs($drain - $bound)}]
            if {$difference > $worst} {
                set worst $difference
            }
        }
    }
    return $worst
}

# Print the figure for a run folder
proc tail_drains::main {folder} {
    set readings [wave::params [file join $folder tail_drains.txt] [names]]
    lassign [drains $readings] core slices
    puts [format "core drains %.4f to %.4f V, slice drains %.4f to %.4f V" \
              [tcl::mathfunc::min {*}$core] [tcl::mathfunc::max {*}$core] \
              [tcl::mathfunc::min {*}$slices] [tcl::mathfunc::max {*}$slices]]
    puts [format "drain_mv = %.3f" [expr {1e3 * [largest_difference $core $slices]}]]
}

wave::run tail_drains tail_drains::main
