# Load resistance figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval loads {
    variable paths build/layout/load_paths.txt
    variable outputs {outp outn}
}

# Names that the deck writes
proc loads::reading_names {} {
    return {current design_drop outp_excess outn_excess}
}

# Names that the layout script writes
proc loads::path_names {} {
    variable outputs
    set names {mcon_ohm via1_ohm}
    foreach net $outputs {
        lappend names vdd_${net}_mcon ${net}_mcon ${net}_via1
    }
    return $names
}

# Resistance of each load's unshared head paths from their cut counts
proc loads::path_ohms {counts} {
    variable outputs
    foreach name {mcon_ohm via1_ohm} {
        if {[dict get $counts $name] <= 0} {
            error "$name is [dict get $counts $name], not positive"
        }
    }
    set ohms [dict create]
    foreach net $outputs {
        foreach name [list vdd_${net}_mcon ${net}_mcon ${net}_via1] {
            set count [dict get $counts $name]
            if {![string is integer -strict $count] || $count < 1} {
                error "$name is $count, not a whole number of cuts"
            }
        }
        set mcon [dict get $counts mcon_ohm]
        set via1 [dict get $counts via1_ohm]
        dict set ohms $net [expr {$mcon / [dict get $counts vdd_${net}_mcon] \
            + $mcon / [dict get $counts ${net}_mcon] + $via1 / [dict get $counts ${net}_via1]}]
    }
    return $ohms
}

# Larger load with its paths, whole and above the design's load
proc loads::figures {readings path_ohms} {
    variable outputs
    set current [dict get $readings current]
    if {$current <= 0} {
        error "the test current is $current A, not positive"
    }
    set design [expr {[dict get $readings design_drop] / $current}]
    if {$design <= 0} {
        error [format "the design's load is %.4g Ohm, not positive" $design]
    }
    set worst ""
    foreach net $outputs {
        set path [dict get $path_ohms $net]
        set excess [expr {[dict get $readings ${net}_excess] / $current + $path}]
        if {$worst eq "" || $excess > [dict get $worst excess_ohm]} {
            set worst [dict create load_ohm [expr {$design + $excess}] path_ohm $path excess_ohm $excess]
        }
    }
    return $worst
}

# Print the figures for a run folder
proc loads::main {folder} {
    variable paths
    set readings [wave::params [file join $folder load_readings.txt] [reading_names]]
    set path_ohms [path_ohms [wave::params $paths [path_names]]]
    set worst [figures $readings $path_ohms]
    puts [format "load_ohm = %.3f" [dict get $worst load_ohm]]
    puts [format "path_ohm = %.4f" [dict get $worst path_ohm]]
    puts [format "excess_ohm = %.4f" [dict get $worst excess_ohm]]
}

wave::run load loads::main
