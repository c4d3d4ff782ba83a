# Settled duty code figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval codes {}

# Mean of each code over the last frame it holds
proc codes::levels {wave params} {
    set period [dict get $params period]
    set start [dict get $params start]
    set clocks [expr {int([dict get $params clocks_per_code])}]
    set levels {}
    for {set code 0} {$code <= 8} {incr code} {
        set stop [expr {$start + ($code + 1) * $clocks * $period}]
        lappend levels [wave::mean $wave 0 [expr {$stop - 8 * $period}] $stop]
    }
    return $levels
}

# Largest distance from the endpoint line, in percent of full scale
proc codes::line_error {levels} {
    set low [lindex $levels 0]
    set high [lindex $levels 8]
    if {$high - $low <= 0} {
        error [format "code 8/8 (%.4f V) does not lie above code 0/8 (%.4f V)" $high $low]
    }
    set worst 0.0
    set code 0
    foreach level $levels {
        set line [expr {$low + ($high - $low) * $code / 8.0}]
        set worst [expr {max($worst, abs($level - $line))}]
        incr code
    }
    return [expr {100.0 * $worst / ($high - $low)}]
}

# Supply current at code 4/8, pin plus reference, in uA
proc codes::supply {wave params} {
    set period [dict get $params period]
    set stop [expr {[dict get $params start] + 5 * [dict get $params clocks_per_code] * $period}]
    set pin [wave::mean $wave 1 [expr {$stop - 8 * $period}] $stop]
    return [expr {1e6 * ($pin + [dict get $params iref])}]
}

# Print the figures for a run folder
proc codes::main {folder} {
    set wave [wave::read [file join $folder codes_wave.txt] 2]
    set params [wave::params [file join $folder codes_timing.txt] {period start clocks_per_code iref}]
    set levels [levels $wave $params]
    set code 0
    foreach level $levels {
        puts [format "code %d/8 settles at %.3f mV" $code [expr {1e3 * $level}]]
        incr code
    }
    puts [format "line_error_pct = %.4f" [line_error $levels]]
    puts [format "idd_ua = %.2f" [supply $wave $params]]
}

wave::run codes codes::main
