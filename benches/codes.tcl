# Settled duty codes bench

source [file join [file dirname [info script]] macro_runs.tcl]

namespace eval codes {
    # The supply figure adds the reference current to the vdd pin's, at the 50% pattern.
    variable iref 25e-6
    variable supply_code 4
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

# Supply current over the last frame of a code position, pin plus reference, in uA
proc codes::supply {wave position} {
    variable iref
    set pin [wave::mean $wave 1 {*}[macro_runs::last_frame $position]]
    return [expr {1e6 * ($pin + $iref)}]
}

# Read every code's level and the supply current from the waves of the chunks
proc codes::figures {folder} {
    variable supply_code
    if {[concat {*}$macro_runs::chunks] ne {0 1 2 3 4 5 6 7 8}} {
        error "the chunks hold codes [concat {*}$macro_runs::chunks], not 0 to 8 in order"
    }
    set levels {}
    foreach codes $macro_runs::chunks {
        set wave [macro_runs::chunk_wave $folder $codes]
        lappend levels {*}[macro_runs::wave_levels $wave [llength $codes]]
        set position [lsearch -exact $codes $supply_code]
        if {$position >= 0} {
            set idd [supply $wave $position]
        }
    }
    return [dict create levels $levels idd_ua $idd]
}

# Run the nine codes side by side and print the figures
proc codes::main {folder} {
    global env
    wave::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER}
    set folder [file normalize $folder]
    cd $folder
    puts "starting the nine codes in [llength $macro_runs::chunks] runs at $env(SIGNOFF_CORNER)"
    set decks [macro_runs::write_chunks]
    puts "ran in [macro_runs::shared $folder $decks [macro_runs::chunk_waves]]"

    set figures [figures .]
    set code 0
    foreach level [dict get $figures levels] {
        puts [format "code %d/8 settles at %.3f mV" $code [expr {1e3 * $level}]]
        incr code
    }
    puts [format "line_error_pct = %.4f" [line_error [dict get $figures levels]]]
    puts [format "idd_ua = %.2f" [dict get $figures idd_ua]]
}

wave::run "codes bench" codes::main
