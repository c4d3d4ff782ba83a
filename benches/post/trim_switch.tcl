# Headroom and trim switch figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval trim_switch {
    variable taps 20
}

# Names that the deck writes
proc trim_switch::names {} {
    variable taps
    set names {test_current offset perturbed_offset outn}
    for {set k 1} {$k <= $taps} {incr k} {
        lappend names drain$k
    }
    return $names
}

# MSB gate switch resistance from the gate offset that the test current adds
proc trim_switch::resistance {readings} {
    set current [dict get $readings test_current]
    if {$current <= 0} {
        error "the test current is $current A, not positive"
    }
    set resistance [expr {([dict get $readings perturbed_offset] - [dict get $readings offset]) / $current}]
    if {$resistance <= 0} {
        error [format "the switch resistance is %.4g Ohm, not positive" $resistance]
    }
    return $resistance
}

# Lowest tail drain and lowest conducting switch Vds over the taps
proc trim_switch::headroom {readings} {
    variable taps
    set output [dict get $readings outn]
    set tail {}
    set switch {}
    for {set k 1} {$k <= $taps} {incr k} {
        set drain [dict get $readings drain$k]
        if {$tail eq "" || $drain < $tail} {
            set tail $drain
        }
        if {$switch eq "" || $output - $drain < $switch} {
            set switch [expr {$output - $drain}]
        }
    }
    return [list $tail $switch]
}

# Print the figures for a run folder
proc trim_switch::main {folder} {
    set readings [wave::params [file join $folder trim_switch_readings.txt] [names]]
    set resistance [resistance $readings]
    lassign [headroom $readings] tail switch
    puts [format "switch_ohm = %.3f" $resistance]
    puts [format "tail_vds_v = %.5f" $tail]
    puts [format "switch_vds_v = %.5f" $switch]
}

wave::run trim_switch trim_switch::main
