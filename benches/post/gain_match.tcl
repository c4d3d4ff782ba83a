# Gain match figure

source [file join [file dirname [info script]] wave.tcl]

namespace eval gain_match {}

# Swing of one channel, ones minus zeros
proc gain_match::swing {readings channel} {
    set swing [expr {[dict get $readings ones$channel] - [dict get $readings zeros$channel]}]
    if {$swing <= 0} {
        error [format "channel %d swings %.4f V, not positive" $channel $swing]
    }
    return $swing
}

# Second channel's swing over the first's, minus one, in percent
proc gain_match::error_pct {readings} {
    return [expr {100.0 * ([swing $readings 2] / [swing $readings 1] - 1)}]
}

# Print the figure for a run folder
proc gain_match::main {folder} {
    set readings [wave::params [file join $folder gain_match.txt] {ones1 zeros1 ones2 zeros2}]
    puts [format "swings %.5f V and %.5f V" [swing $readings 1] [swing $readings 2]]
    puts [format "gain_error_pct = %.4f" [error_pct $readings]]
}

wave::run gain_match gain_match::main
