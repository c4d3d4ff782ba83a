# Power-up settling figure

source [file join [file dirname [info script]] wave.tcl]

namespace eval powerup {
    variable band 0.001

    # A run cut short must not pass, so the output has to stay settled for at least this part
    # of the time from the edge to the end of the run.
    variable settled_part 0.5
}

# Time from the edge until the swing stays within the band about its final value
proc powerup::settle_time {wave final edge} {
    variable band
    variable settled_part
    if {$final == 0} {
        error "the final value is 0 V, which leaves no band"
    }
    set width [expr {$band * abs($final)}]
    set times [dict get $wave time]
    set values [lindex [dict get $wave values] 0]
    set stop [lindex $times end]

    # Check that the edge lies in the run and that the swing starts outside the band
    if {$edge <= [lindex $times 0] || $edge >= $stop} {
        error [format "the edge at %.4g s lies outside the run, %.4g s to %.4g s" $edge [lindex $times 0] $stop]
    }
    if {abs([wave::at $wave 0 $edge] - $final) <= $width} {
        error [format "the swing already lies within %.4g V of its final value at the edge" $width]
    }

    # Find the last sample outside the band
    set last [expr {[llength $times] - 1}]
    while {abs([lindex $values $last] - $final) <= $width} {
        incr last -1
    }
    if {$last == [llength $times] - 1} {
        error [format "the swing ends %.4g V from its final value, outside the band of %.4g V" \
                   [expr {[lindex $values end] - $final}] $width]
    }

    # Interpolate the last exit on the side of the band that it crosses
    set t0 [lindex $times $last]
    set v0 [lindex $values $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set v1 [lindex $values [expr {$last + 1}]]
    set level [expr {$v0 > $final ? $final + $width : $final - $width}]
    set exit [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]

    # Refuse a run that ends too soon after the exit
    set settled [expr {$stop - $exit}]
    if {$settled < $settled_part * ($stop - $edge)} {
        error [format "the swing stayed settled for only %.4g us of the %.4g us after the edge" \
                   [expr {1e6 * $settled}] [expr {1e6 * ($stop - $edge)}]]
    }
    return [expr {$exit - $edge}]
}

# Print the figure for a run folder
proc powerup::main {folder} {
    set readings [wave::params [file join $folder powerup_readings.txt] {final edge}]
    set wave [wave::read [file join $folder powerup_wave.txt]]
    set time [settle_time $wave [dict get $readings final] [dict get $readings edge]]
    puts [format "settle_us = %.3f" [expr {1e6 * $time}]]
}

wave::run powerup powerup::main
