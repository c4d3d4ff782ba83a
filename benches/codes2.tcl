# Second channel settled codes bench

source [file join [file dirname [info script]] macro_runs.tcl]

namespace eval codes2 {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 81.380208e-9
    variable frame 8
    variable taps 44
    variable codes {0 2 4 6 8}

    # Each code runs on its own line from the operating point, which leaves the master nodes
    # undriven. Seven frames clear all 44 stages before the last frame is read.
    variable clocks_per_code 56

    # The first bit is launched 1 ns after the first rising clock edge at 10 ns.
    variable start 11e-9

    # The supply figure adds the reference current to the vdd pin's, at the 50% pattern.
    variable iref 25e-6
    variable supply_code 4
}

# Stop unless the last frame of a code starts after its oldest tap has taken the code
proc codes2::check_timing {clocks} {
    variable frame
    variable taps
    if {$clocks - $frame < $taps} {
        error "$clocks clocks a code leave stages that still hold the operating point's state in the frame that is read"
    }
}

# Give the PWM bits of a code, whole frames
proc codes2::bits {code clocks} {
    variable frame
    if {![string is integer -strict $code] || $code < 0 || $code > $frame} {
        error "duty code '$code' is outside 0 to $frame"
    }
    set bits {}
    for {set clock 0} {$clock < $clocks} {incr clock} {
        lappend bits [expr {$clock % $frame < $code ? 1 : 0}]
    }
    return $bits
}

# Give the window of a run's last frame, in seconds
proc codes2::last_frame {clocks} {
    variable start
    variable period
    variable frame
    set stop [expr {$start + $clocks * $period}]
    return [list [expr {$stop - $frame * $period}] $stop]
}

# Give the name of a code's deck and wave without their endings
proc codes2::run_name {code} {
    return code2_$code
}

# Write the deck of one code
# The wave file holds outp2 - outn2 and the current drawn from the vdd pin.
proc codes2::write_deck {path code} {
    global env
    variable root
    variable period
    variable start
    variable clocks_per_code
    set name [run_name $code]
    set lines [list "Second channel, duty code $code/8" ""]
    lappend lines ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ""

    lappend lines "* timing" ".param period = [format %.6f [expr {$period * 1e9}]]n" ".param edge = 0.5n" \
        ".param first_rise = 10n" ""

    # Launch every bit just after its rising clock edge
    lappend lines "* bits, launched after each rising edge"
    set points [list 0 0]
    set level 0
    set clock 0
    foreach bit [bits $code $clocks_per_code] {
        if {$bit != $level} {
            set time [expr {$start + $clock * $period}]
            lappend points [format %.6e $time] [expr {$level ? "{vdd}" : 0}]
            lappend points [format %.6e [expr {$time + 0.5e-9}]] [expr {$bit ? "{vdd}" : 0}]
            set level $bit
        }
        incr clock
    }
    lappend lines "vdin din2_drive 0 pwl([join $points { }])" "rdin din2_drive din2 200" ""

    lappend lines ".include [file join $root benches include channel2.sp]" \
        ".include [file join $root benches include channel2_dut.sp]"
    set stop [expr {[lindex [last_frame $clocks_per_code] 1] + 2e-9}]
    lappend lines [format ".tran 0.5n %.6e 0 10n" $stop] ""
    lappend lines ".control" "linearize v(outp2) v(outn2) i(vdd)" "let diff = v(outp2) - v(outn2)" \
        "let supply = -i(vdd)" "wrdata ${name}_wave.txt diff supply" ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Average each code's level and its supply current over the last frame of its run
proc codes2::levels {folder clocks} {
    variable codes
    set levels {}
    set supplies {}
    foreach code $codes {
        set wave [wave::read [file join $folder [run_name $code]_wave.txt] 2]
        lappend levels [wave::mean $wave 0 {*}[last_frame $clocks]]
        lappend supplies [wave::mean $wave 1 {*}[last_frame $clocks]]
    }
    return [list $levels $supplies]
}

# Largest distance from the endpoint line, in percent of full scale
proc codes2::line_error {levels} {
    variable codes
    variable frame
    if {[llength $levels] != [llength $codes]} {
        error "[llength $levels] levels for the [llength $codes] codes $codes"
    }
    set low [lindex $levels 0]
    set high [lindex $levels end]
    if {$high - $low <= 0} {
        error [format "code 8/8 (%.4f V) does not lie above code 0/8 (%.4f V)" $high $low]
    }
    set worst 0.0
    foreach level $levels code $codes {
        set line [expr {$low + ($high - $low) * $code / double($frame)}]
        set worst [expr {max($worst, abs($level - $line))}]
    }
    return [expr {100.0 * $worst / ($high - $low)}]
}

# Give the levels, the line error and the supply current at 4/8 of a run folder
proc codes2::figures {folder} {
    variable codes
    variable clocks_per_code
    variable iref
    variable supply_code
    check_timing $clocks_per_code
    lassign [levels $folder $clocks_per_code] levels supplies
    set pin [lindex $supplies [lsearch -exact $codes $supply_code]]
    return [dict create levels $levels line_error_pct [line_error $levels] \
        idd_ua [expr {1e6 * ($pin + $iref)}]]
}

# Run the five codes side by side and print the figures
proc codes2::main {folder} {
    global env
    variable codes
    wave::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER}
    set folder [file normalize $folder]
    cd $folder

    # Write and run one deck a code
    puts "starting the codes [join $codes {, }] of the second channel at $env(SIGNOFF_CORNER)"
    set decks {}
    foreach code $codes {
        write_deck [run_name $code].sp $code
        lappend decks [run_name $code].sp
    }
    macro_runs::run_decks $folder $decks
    foreach code $codes {
        wave::operating_points [run_name $code].log
    }
    puts "ran [llength $decks] decks in $folder"

    # Print the figures
    set figures [figures $folder]
    foreach level [dict get $figures levels] code $codes {
        puts [format "code %d/8 settles at %.3f mV" $code [expr {1e3 * $level}]]
    }
    puts [format "line_error_pct = %.4f" [dict get $figures line_error_pct]]
    puts [format "idd_ua = %.2f" [dict get $figures idd_ua]]
}

wave::run "second channel codes" codes2::main
