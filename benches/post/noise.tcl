# Output noise figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval noise {
    variable peak 0.4
}

# Dynamic range of a noise voltage against a sine of 400 mV peak
proc noise::dynamic_range {total} {
    variable peak
    if {$total <= 0} {
        error "the integrated noise is $total V, not positive"
    }
    return [expr {20.0 * log10($peak / sqrt(2.0) / $total)}]
}

# Check that the loads' share fits inside the total
proc noise::check_loads {total loads} {
    if {$loads <= 0 || $loads > $total} {
        error [format "the loads give %.4g V of a total of %.4g V" $loads $total]
    }
}

# Noise of the loads from the shares of their devices
# Each device's own total is taken, not its thermal and flicker parts.
proc noise::loads {path} {
    set squares 0.0
    set devices 0
    foreach {number fields} [wave::lines $path "noise contributions file"] {
        lassign $fields name equals value
        if {[llength $fields] != 3 || $equals ne "=" || ![wave::finite $value]} {
            error "$path line $number is garbled: '[join $fields]'"
        }
        if {[string match {onoise_total_*.xload.*} $name] && ![regexp {_(thermal|1overf)$} $name]} {
            set squares [expr {$squares + $value * $value}]
            incr devices
        }
    }
    if {$devices == 0} {
        error "$path names no device of the loads"
    }
    return [expr {sqrt($squares)}]
}

# Print the figures for a run folder
proc noise::main {folder} {
    set total [dict get [wave::params [file join $folder noise_totals.txt] {total}] total]
    set loads [loads [file join $folder noise_contributions.txt]]
    set range [dynamic_range $total]
    check_loads $total $loads
    puts [format "loads give %.3f uV" [expr {1e6 * $loads}]]
    puts [format "noise_uv = %.4f" [expr {1e6 * $total}]]
    puts [format "dr_db = %.3f" $range]
}

wave::run noise noise::main
