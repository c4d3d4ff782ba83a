# Two-channel trim bench

source [file join [file dirname [info script]] post wave.tcl]

namespace eval trim2 {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 0.8
    variable read_code 64
    variable channels {1 2}
}

# Write a deck of both channels at one supply, temperature and code
# The fixture's supply parameter is replaced by the number, because the tester readings are
# taken at 1.8 V whatever the run's supply.
proc trim2::write_deck {path title supply temperature code} {
    global env
    variable root
    set fixture [file join $root benches include stereo_static.sp]
    if {[catch {open $fixture r} channel]} {
        error "cannot read the fixture '$fixture'"
    }
    set text [read $channel]
    close $channel

    set lines [list "Both channels, static taps, $title" ""]
    lappend lines ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ""
    lappend lines [string map [list "{vdd}" $supply] $text]
    lappend lines "* saved nodes" ".save v(outp) v(outn) v(outp2) v(outn2) i(vsupply)" ""

    lappend lines ".control" "set num_threads=1" "option temp=$temperature" ""
    lappend lines "* code $code"
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "alter vbit$bit dc = [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }

    set expected [expr {2 * 25e-6 * 2550.0 / (251 + $code)}]
    set previous const
    foreach {pattern high low} [list ones $supply 0 zeros 0 $supply] {
        lappend lines "" "* both channels at all $pattern"
        lappend lines "alter vones dc = $high" "alter vzeros dc = $low"
        for {set k 1} {$k <= 44} {incr k} {
            lappend lines "alter vslice$k dc = $high" "alter vsliceb$k dc = $low"
        }
        lappend lines "op" "strcmp failed \$curplot $previous" {if $failed eq 0} \
            "  echo error: operating point at all $pattern failed" "  quit 1" "end"
        lappend lines "let current = 0" "let current = -i(vsupply)" \
            "if abs(current / $expected - 1) > 0.05" \
            "  echo error: operating point at all $pattern did not hold" "  quit 1" "end"
        lappend lines "let reading = v(outp) - v(outn)" "echo reading $pattern 1 \$&reading"
        lappend lines "let reading = v(outp2) - v(outn2)" "echo reading $pattern 2 \$&reading"
        lappend lines {set previous = $curplot}
        set previous {$previous}
    }
    lappend lines "quit 0" ".endc" "" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Collect a deck's printed readings as ones and zeros by channel
proc trim2::readings {text deck} {
    variable channels
    set readings [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "reading"} {
            continue
        }
        lassign [lrange $fields 1 end] pattern channel value
        if {[llength $fields] != 4 || $pattern ni {ones zeros} || $channel ni $channels
                || ![wave::finite $value]} {
            error "$deck printed an unreadable reading: '$line'"
        }
        if {[dict exists $readings $channel $pattern]} {
            error "$deck printed the $pattern reading of channel $channel twice"
        }
        dict set readings $channel $pattern $value
    }
    foreach channel $channels {
        foreach pattern {ones zeros} {
            if {![dict exists $readings $channel $pattern]} {
                error "$deck printed no $pattern reading of channel $channel"
            }
        }
    }
    return $readings
}

# Swing of one channel, ones minus zeros
proc trim2::swing {readings channel deck} {
    set swing [expr {[dict get $readings $channel ones] - [dict get $readings $channel zeros]}]
    if {$swing <= 0} {
        error [format "%s swings %.4f V on channel %d, not positive" $deck $swing $channel]
    }
    return $swing
}

# Pick the error farthest from zero, keeping its sign
proc trim2::worst {errors} {
    if {[llength $errors] == 0} {
        error "no channel errors to compare"
    }
    set worst [lindex $errors 0]
    foreach error [lrange $errors 1 end] {
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# Write the tester's readings file
proc trim2::write_readings {path code readings} {
    set channel [open $path w]
    puts $channel "code $code"
    puts $channel [format "ones %.4f" [dict get $readings 1 ones]]
    puts $channel [format "zeros %.4f" [dict get $readings 1 zeros]]
    puts $channel [format "ones2 %.4f" [dict get $readings 2 ones]]
    puts $channel [format "zeros2 %.4f" [dict get $readings 2 zeros]]
    close $channel
}

# Run one deck and return its readings
proc trim2::simulate {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log}]} {
        error "the simulation of $deck failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [readings $text $deck]
}

# Read, trim and measure the part in a run folder
proc trim2::main {folder} {
    global env
    variable root
    variable read_code
    variable target
    variable channels

    # Check the environment
    wave::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}
    set supply $env(SIGNOFF_VDD)
    set temperature $env(SIGNOFF_TEMP)
    cd $folder

    # Take the tester readings of both channels at code 64, 1.8 V and 25 C
    puts "reading both channels at code $read_code, 1.8 V and 25 C"
    write_deck readings.sp "tester readings" 1.8 25 $read_code
    write_readings readings.txt $read_code [simulate readings.sp]

    # Run the production trim procedure for two channels
    if {[catch {exec tclsh [file join $root trim trim.tcl] -channels 2 readings.txt} result]} {
        error "the trim procedure failed: $result"
    }
    set code [string trim $result]
    if {![string is integer -strict $code]} {
        error "the trim procedure printed '$code', not a code"
    }
    puts "trim code $code"

    # Measure both channels at the trimmed code, the run's supply and temperature
    puts "measuring code $code at $supply V and $temperature C"
    write_deck trimmed.sp "trimmed swings" $supply $temperature $code
    set trimmed [simulate trimmed.sp]

    # Report each channel against 800 mV and the worse of the two
    set errors {}
    foreach channel $channels {
        set error [expr {100.0 * ([swing $trimmed $channel trimmed.sp] / $target - 1)}]
        puts [format "channel %d error %.4f %%" $channel $error]
        lappend errors $error
    }
    puts "code = $code"
    puts [format "error_pct = %.4f" [worst $errors]]
}

wave::run "two-channel trim bench" trim2::main
