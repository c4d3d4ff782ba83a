# Power-up settling of both channels

source [file join [file dirname [info script]] powerup.tcl]

namespace eval powerup2 {}

# Take one column of a wave as a wave of its own
proc powerup2::column {wave column} {
    return [dict create path [dict get $wave path] time [dict get $wave time] \
                values [list [lindex [dict get $wave values] $column]]]
}

# Give each channel's settling time and the later of the two, in seconds
proc powerup2::times {wave finals edge} {
    set times {}
    foreach final $finals column {0 1} {
        lappend times [powerup::settle_time [column $wave $column] $final $edge]
    }
    return [list {*}$times [tcl::mathfunc::max {*}$times]]
}

# Print the figures for a run folder
proc powerup2::main {folder} {
    set readings [wave::params [file join $folder powerup_readings.txt] {final final2 edge}]
    set wave [wave::read [file join $folder powerup_wave.txt] 2]
    set finals [list [dict get $readings final] [dict get $readings final2]]
    lassign [times $wave $finals [dict get $readings edge]] first second later
    puts [format "first channel settles in %.3f us, second in %.3f us" [expr {1e6 * $first}] [expr {1e6 * $second}]]
    puts [format "settle_us = %.3f" [expr {1e6 * $later}]]
}

wave::run powerup2 powerup2::main
