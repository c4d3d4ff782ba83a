# Whole-macro transients of duty codes, run side by side

source [file join [file dirname [info script]] post wave.tcl]

namespace eval macro_runs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 81.380208e-9
    variable frame 8
    variable clocks_per_code 32

    # The first bit is launched 1 ns after the first rising clock edge at 10 ns.
    variable start 11e-9

    # The nine codes run as three transients side by side, each flushing its own line.
    variable chunks {{0 1 2} {3 4 5} {6 7 8}}
}

# Give the PWM bits of a list of codes, each held for four whole frames
proc macro_runs::bits {codes} {
    variable frame
    variable clocks_per_code
    set bits {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $frame} {
            error "duty code '$code' is outside 0 to $frame"
        }
        for {set clock 0} {$clock < $clocks_per_code} {incr clock} {
            lappend bits [expr {$clock % $frame < $code ? 1 : 0}]
        }
    }
    return $bits
}

# Give the window of the last frame of a code position, in seconds
proc macro_runs::last_frame {position} {
    variable start
    variable period
    variable frame
    variable clocks_per_code
    set stop [expr {$start + ($position + 1) * $clocks_per_code * $period}]
    return [list [expr {$stop - $frame * $period}] $stop]
}

# Average a column of a transistor waveform over the last frame of every code
proc macro_runs::wave_levels {wave count {column 0}} {
    set levels {}
    for {set position 0} {$position < $count} {incr position} {
        lappend levels [wave::mean $wave $column {*}[last_frame $position]]
    }
    return $levels
}

# Write a whole-macro deck that plays a list of codes
# The wave file holds outp - outn and the current drawn from the vdd pin.
proc macro_runs::write_deck {path codes wave} {
    global env
    variable root
    variable period
    variable start
    set bits [bits $codes]
    set lines [list "FIR-DAC, duty codes [join $codes {, }]" ""]
    lappend lines ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"
    lappend lines ".include [file join $root analog firdac.spice]" \
        ".include [file join $root build extracted firdac_wires.spice]" ""

    lappend lines "* timing" ".param period = [expr {$period * 1e9}]n" ".param edge = 0.5n" \
        ".param first_rise = 10n" ""

    # Launch every bit just after its rising clock edge
    lappend lines "* bits, launched after each rising edge"
    set points [list 0 0]
    set level 0
    set clock 0
    foreach bit $bits {
        if {$bit != $level} {
            set time [expr {$start + $clock * $period}]
            lappend points [format %.6e $time] [expr {$level ? "vdd" : 0}]
            lappend points [format %.6e [expr {$time + 0.5e-9}]] [expr {$bit ? "vdd" : 0}]
            set level $bit
        }
        incr clock
    }
    set pairs {}
    foreach {time value} $points {
        lappend pairs "$time {$value}"
    }
    lappend lines "vdin din_drive 0 pwl([join $pairs { }])" "rdin din_drive din 200" ""
    lappend lines "* mute held low through 200 Ohm" "vmute mute_drive 0 0" "rmute mute_drive mute 200" ""

    lappend lines ".include [file join $root benches include macro.sp]"
    set stop [expr {$start + [llength $bits] * $period + 2e-9}]
    lappend lines [format ".tran 0.5n %.6e 0 10n" $stop] ""
    lappend lines ".control" "linearize v(outp) v(outn) i(vdd)" "let diff = v(outp) - v(outn)" \
        "let supply = -i(vdd)" "wrdata $wave diff supply" ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Give the name of a chunk's deck and wave without their endings
proc macro_runs::chunk_name {codes} {
    return codes_[join $codes ""]
}

# Write one deck a chunk of codes into the current folder and give the decks' names
proc macro_runs::write_chunks {} {
    variable chunks
    set decks {}
    foreach codes $chunks {
        set name [chunk_name $codes]
        write_deck $name.sp $codes ${name}_wave.txt
        lappend decks $name.sp
    }
    return $decks
}

# Give the waves that the chunks' decks write
proc macro_runs::chunk_waves {} {
    variable chunks
    return [lmap codes $chunks {string cat [chunk_name $codes]_wave.txt}]
}

# Read the wave that a chunk's deck wrote
proc macro_runs::chunk_wave {folder codes} {
    return [wave::read [file join $folder [chunk_name $codes]_wave.txt] 2]
}

# Start ngspice decks side by side
proc macro_runs::start {decks} {
    set channels {}
    foreach deck $decks {
        set log [file rootname $deck].log
        lappend channels [open |[list sh -c "exec ngspice -b $deck > $log 2>&1" </dev/null] r]
    }
    return $channels
}

# End started decks early, after a failure elsewhere
proc macro_runs::stop {channels} {
    foreach channel $channels {
        foreach id [pid $channel] {
            catch {exec kill $id}
        }
        catch {close $channel}
    }
}

# Wait for started decks and stop on any that failed
proc macro_runs::finish {channels decks} {
    set failed {}
    foreach channel $channels deck $decks {
        if {[catch {close $channel}]} {
            lappend failed $deck
        }
    }
    if {[llength $failed] > 0} {
        error "the simulation of [join $failed {, }] failed, see the logs beside them"
    }
}

# Run decks side by side in a folder and wait for them
proc macro_runs::run_decks {folder decks} {
    set here [pwd]
    cd $folder
    set status [catch {finish [start $decks] $decks} message]
    cd $here
    if {$status} {
        error $message
    }
}

# Give a deck's text with every file it includes written out in its place, comment lines left
# out, so that two benches' copies of one netlist give the same text
proc macro_runs::expanded {path {depth 1}} {
    if {[catch {open $path r} channel]} {
        error "cannot read the deck '$path'"
    }
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "*"} {
            continue
        }
        if {$depth > 0 && [regexp -nocase {^\.include\s+(\S+)\s*$} $line -> included]} {
            lappend lines [expanded $included [expr {$depth - 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Give the digest of a bench folder's decks and of the files that they include
proc macro_runs::key {folder decks} {
    set path [file join $folder runs_key.txt]
    set channel [open $path w]
    foreach deck $decks {
        puts $channel "deck $deck"
        puts $channel [expanded [file join $folder $deck]]
    }
    close $channel
    if {[catch {exec sha256sum $path} output] || ![regexp {^([0-9a-f]{64})\s} $output -> digest]} {
        error "cannot take the digest of $path: $output"
    }
    return $digest
}

# Run a bench folder's decks once for every bench of the same sign-off run that writes them alike
# The codes and model benches both play the nine codes on the same netlists at each corner. The
# first bench to claim the decks' digest runs them in a folder of the run's own, beside the
# benches' folders, and any other waits for them, polling every half second. Each then copies
# the waves and logs into its own folder.
proc macro_runs::shared {folder decks waves {polls 2400} {runner macro_runs::run_decks}} {
    set key [key $folder $decks]
    set base [file join [file dirname [file dirname $folder]] shared_runs]
    file mkdir $base
    set place [file join $base $key]
    if {![catch {open $place.claim {WRONLY CREAT EXCL}} channel]} {
        close $channel
        file mkdir $place
        foreach deck $decks {
            file copy -force [file join $folder $deck] $place
        }
        if {[catch {{*}$runner $place $decks} message]} {
            set channel [open [file join $place failed] w]
            puts $channel $message
            close $channel
            error $message
        }
        close [open [file join $place done] w]
    } else {
        for {set poll 0} {$poll < $polls && ![file exists [file join $place done]]} {incr poll} {
            if {[file exists [file join $place failed]]} {
                set channel [open [file join $place failed] r]
                set message [string trim [read $channel]]
                close $channel
                error "the shared runs in $place failed: $message"
            }
            after 500
        }
        if {![file exists [file join $place done]]} {
            error "the shared runs in $place did not end within $polls polls"
        }
    }
    foreach name [concat $waves [lmap deck $decks {string cat [file rootname $deck].log}]] {
        if {[catch {file copy -force [file join $place $name] $folder} message]} {
            error "the shared runs left no $name: $message"
        }
    }
    return $place
}
