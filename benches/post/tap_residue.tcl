# Carrier residue from static tap currents

source [file join [file dirname [info script]] wave.tcl]

namespace eval tap_residue {
    variable peak 0.4
    variable frame 8

    # second channel's coefficients
    variable half {3 6 10 15 21 28 36 44 52 60 67 73 78 82 85 87}
    variable coefficients [concat $half [lrepeat 12 88] [lreverse $half]]

    # Stop on a tap whose share of the current is this far from its coefficient's, because
    # that is a tap the deck failed to set, not mismatch.
    variable share_limit 0.25
}

# Names that the deck writes
proc tap_residue::names {} {
    variable coefficients
    set names {ones zeros leakage}
    for {set k 1} {$k <= [llength $coefficients]} {incr k} {
        lappend names current$k
    }
    return $names
}

# Carrier of a 50% stream through the tap currents, in dBFS, for a channel of a given swing
# Tap k carries the bit of k clocks back. The output holds each level for one clock, so its
# fundamental is that of the clock samples times sin(pi/8)/(pi/8), 0.22 dB lower.
proc tap_residue::carrier_dbfs {currents swing} {
    variable peak
    variable frame
    if {[llength $currents] == 0} {
        error "no tap currents"
    }
    foreach current $currents {
        if {![wave::finite $current] || $current <= 0} {
            error "a tap current of '$current' A, not positive"
        }
    }
    if {$swing <= 0} {
        error [format "a swing of %.4f V, not positive" $swing]
    }
    set total [tcl::mathop::+ {*}$currents]

    # Sum the current steered to outn at each clock of a frame
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    for {set t 0} {$t < $frame} {incr t} {
        set level 0.0
        set k 0
        foreach current $currents {
            incr k
            if {($t - $k) % $frame < $frame / 2} {
                set level [expr {$level + $current}]
            }
        }
        set angle [expr {2 * $pi * $t / $frame}]
        set real [expr {$real + $level * cos($angle)}]
        set imaginary [expr {$imaginary - $level * sin($angle)}]
    }

    # Take the held fundamental and scale it to the channel's swing
    set hold [expr {sin($pi / $frame) / ($pi / $frame)}]
    set amplitude [expr {2.0 * hypot($real, $imaginary) / $frame * $hold * $swing / $total}]
    if {$amplitude <= 0} {
        error "no carrier found"
    }
    return [expr {20.0 * log10($amplitude / $peak)}]
}

# Check each tap's share of the current against its coefficient
proc tap_residue::check_shares {currents} {
    variable coefficients
    variable share_limit
    set total [tcl::mathop::+ {*}$currents]
    set units [tcl::mathop::+ {*}$coefficients]
    set k 0
    foreach current $currents coefficient $coefficients {
        incr k
        set ratio [expr {double($current) / $total * $units / $coefficient}]
        if {abs($ratio - 1) > $share_limit} {
            error [format "tap %d carries %.3f times its coefficient's share" $k $ratio]
        }
    }
}

# Take each tail's current from the outn2 readings
# outn2 also carries about 1 nA of leakage at tt whatever the pattern, 0.4% of tap 1, so the
# reading at all zeros is taken off every tap's reading.
proc tap_residue::currents {readings} {
    variable coefficients
    set leakage [dict get $readings leakage]
    set currents {}
    for {set k 1} {$k <= [llength $coefficients]} {incr k} {
        lappend currents [expr {[dict get $readings current$k] - $leakage}]
    }
    return $currents
}

# Print the figure for a run folder
proc tap_residue::main {folder} {
    set readings [wave::params [file join $folder tap_residue.txt] [names]]
    set currents [currents $readings]
    set swing [expr {[dict get $readings ones] - [dict get $readings zeros]}]
    set dbfs [carrier_dbfs $currents $swing]
    check_shares $currents
    puts [format "tap currents sum to %.3f uA beside %.3f nA of leakage, swing %.5f V" \
              [expr {1e6 * [tcl::mathop::+ {*}$currents]}] [expr {1e9 * [dict get $readings leakage]}] $swing]
    puts [format "carrier_dbfs = %.3f" $dbfs]
}

wave::run tap_residue tap_residue::main
