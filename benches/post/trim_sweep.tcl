# Trim sweep figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval trim_sweep {
    variable codes 128
    variable target 0.8
}

# Order the swings by code, each code once
proc trim_sweep::swings {rows} {
    variable codes
    set swings [dict create]
    foreach row $rows {
        lassign $row code ones zeros
        if {$code != round($code)} {
            error "code $code is not a whole number"
        }
        set code [expr {int(round($code))}]
        if {$code < 0 || $code >= $codes} {
            error "code $code lies outside 0 to [expr {$codes - 1}]"
        }
        if {[dict exists $swings $code]} {
            error "code $code is given twice"
        }
        set swing [expr {$ones - $zeros}]
        if {$swing <= 0} {
            error [format "code %d swings %.4f V, not positive" $code $swing]
        }
        dict set swings $code $swing
    }

    set ordered {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $swings $code]} {
            error "code $code is missing"
        }
        lappend ordered [dict get $swings $code]
    }
    return $ordered
}

# Largest change between adjacent codes, over the smaller swing
proc trim_sweep::largest_step {swings} {
    set largest 0.0
    foreach this [lrange $swings 0 end-1] next [lrange $swings 1 end] {
        set largest [expr {max($largest, abs($this - $next) / min($this, $next))}]
    }
    return [expr {100.0 * $largest}]
}

# Range, step and reach of the trim, in percent
proc trim_sweep::figures {swings} {
    variable target
    set first [lindex $swings 0]
    set last [lindex $swings end]
    return [dict create \
        range_pct [expr {100.0 * ($first - $last) / ($first + $last)}] \
        step_pct [largest_step $swings] \
        reach_low_pct [expr {100.0 * (1 - $target / $first)}] \
        reach_high_pct [expr {100.0 * ($target / $last - 1)}]]
}

# Print the figures for a run folder
proc trim_sweep::main {folder} {
    set swings [swings [wave::table [file join $folder trim_sweep_swings.txt] 3]]
    foreach code {0 64 127} {
        puts [format "swing_code%d_v = %.6f" $code [lindex $swings $code]]
    }
    dict for {name value} [figures $swings] {
        puts [format "%s = %.5f" $name $value]
    }
}

wave::run trim_sweep trim_sweep::main
