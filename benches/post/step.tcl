# Step response figure

source [file join [file dirname [info script]] wave.tcl]

namespace eval step {
    variable coefficients {3 6 10 15 21 28 36 42 46 48 48 46 42 36 28 21 15 10 6 3}
}

# Ideal share of the full step after a number of clocks
proc step::ideal {clocks {coefficients ""}} {
    if {$coefficients eq ""} {
        set coefficients $step::coefficients
    }
    set sum 0
    foreach coefficient [lrange $coefficients 0 [expr {$clocks - 1}]] {
        incr sum $coefficient
    }
    return [expr {double($sum) / [tcl::mathop::+ {*}$coefficients]}]
}

# Largest distance from the running sum, in percent of the measured step
proc step::shape_error {wave params {coefficients ""}} {
    if {$coefficients eq ""} {
        set coefficients $step::coefficients
    }
    set period [dict get $params period]
    set first [dict get $params first_sample]
    set count [expr {int([dict get $params samples])}]
    set needed [expr {[llength $coefficients] + 1}]
    if {$count < $needed} {
        error "only $count samples, the step needs at least $needed"
    }

    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [wave::at $wave 0 [expr {$first + $k * $period}]]
    }
    set low [lindex $samples 0]
    set high [lindex $samples end]
    if {$high - $low <= 0} {
        error [format "the step goes the wrong way (%.4f V to %.4f V)" $low $high]
    }

    set worst 0.0
    set k 0
    foreach sample $samples {
        set error [expr {abs(($sample - $low) / ($high - $low) - [ideal $k $coefficients])}]
        set worst [expr {max($worst, $error)}]
        incr k
    }
    return [expr {100.0 * $worst}]
}

# Print the figure for a run folder
proc step::main {folder} {
    set wave [wave::read [file join $folder step_wave.txt]]
    set params [wave::params [file join $folder step_timing.txt] {period first_sample samples}]
    puts [format "shape_error_pct = %.4f" [shape_error $wave $params]]
}

wave::run step step::main
