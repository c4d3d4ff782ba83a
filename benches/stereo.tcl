# Crosstalk between the channels and the stereo supply current

source [file join [file dirname [info script]] macro_runs.tcl]

namespace eval stereo {
    variable period 81.380208e-9
    variable start 11e-9
    variable frame 8
    variable iref 25e-6
    variable full_scale 0.8
    variable read_frames 1

    # Each line is flushed for a few clocks more than its oldest tap.
    variable flush {first 24 second 48}

    # Channel that plays and its duty code in each run
    variable runs {
        first0 {first 0}
        first4 {first 4}
        first8 {first 8}
        second0 {second 0}
        second4 {second 4}
        second8 {second 8}
    }
}

# Give the clock count of a run whose given channel plays
proc stereo::clocks {channel} {
    variable flush
    variable read_frames
    variable frame
    if {![dict exists $flush $channel]} {
        error "no channel '$channel'"
    }
    return [expr {[dict get $flush $channel] + $read_frames * $frame}]
}

# Give the window of the frames that are read, in seconds
proc stereo::window {channel} {
    variable start
    variable period
    variable read_frames
    variable frame
    set stop [expr {$start + [clocks $channel] * $period}]
    return [list [expr {$stop - $read_frames * $frame * $period}] $stop]
}

# Give a PWL source for a duty code, each bit launched 1 ns after its rising clock edge
proc stereo::pwl {node code clocks} {
    variable start
    variable period
    variable frame
    if {![string is integer -strict $code] || $code < 0 || $code > $frame} {
        error "duty code '$code' is outside 0 to $frame"
    }
    set points [list 0 "{vdd}"]
    set level 1
    for {set clock 0} {$clock < $clocks} {incr clock} {
        set bit [expr {$clock % $frame < $code ? 1 : 0}]
        if {$bit != $level} {
            set time [expr {$start + $clock * $period}]
            lappend points [format %.6e $time] [expr {$level ? "{vdd}" : 0}]
            lappend points [format %.6e [expr {$time + 0.5e-9}]] [expr {$bit ? "{vdd}" : 0}]
            set level $bit
        }
    }
    return "v$node ${node}_drive 0 pwl([join $points { }])\nr$node ${node}_drive $node 200"
}

# Give numbered node names
proc stereo::nodes {prefix count} {
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names $prefix$k
    }
    return [join $names]
}

# Write the deck of one run
# The channel that plays has its clock generator and line. The other channel's taps are held
# at all ones by sources, because a line whose input stays high moves none of them.
proc stereo::write_deck {path channel code} {
    global env
    variable period
    set clocks [clocks $channel]
    set lines [list "Stereo FIR-DAC, $channel channel at $code/8, the other at all ones" ""]
    lappend lines ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" "" ".option klu" ""

    lappend lines "* supplies and reference" "vdd vdd 0 {vdd}" "vref ref 0 {vdd}" "iref ref iref 25u" ""
    lappend lines "* clock and mute through 200 Ohm" ".param period = [format %.6f [expr {$period * 1e9}]]n" \
        "vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n {period / 2 - 0.5n} {period})" \
        "rclk clk_drive clk 200" "vmute mute_drive 0 0" "rmute mute_drive mute 200" ""
    lappend lines "* trim code 64 through 200 Ohm" "vhigh high 0 {vdd}"
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "rtrim$bit 0 trim$bit 200"
    }
    lappend lines "rtrim6 high trim6 200" ""

    set taps [nodes tap 20]
    set tapbs [nodes tapb 20]
    set slices [nodes slice 44]
    set slicebs [nodes sliceb 44]
    if {$channel eq "first"} {
        lappend lines "* first channel playing" [pwl din $code $clocks] \
            "xclock clk mute ph1 ph1b ph2 ph2b muted mutedb vdd 0 clock_gen" \
            "xline din $taps $tapbs ph1 ph1b ph2 ph2b muted mutedb vdd 0 delay_line"
        foreach tap [concat $taps $tapbs] {
            lappend lines "cwire_$tap $tap 0 25f"
        }
        lappend lines "" "* second channel's taps at all ones"
        foreach slice $slices {
            lappend lines "r$slice high $slice 200"
        }
        foreach slice $slicebs {
            lappend lines "r$slice 0 $slice 200"
        }
        lappend lines "xtails $slices $slicebs iref outp2 outn2 0 slice_tails"
        set victim {outp2 outn2}
    } else {
        lappend lines "* second channel playing" [pwl din2 $code $clocks] \
            "xclock clk mute ph1 ph1b ph2 ph2b muted mutedb vdd 0 clock_gen" \
            "xslices din2 ph1 ph1b ph2 ph2b muted mutedb iref outp2 outn2 vdd 0 slices" "" \
            "* first channel's taps at all ones"
        foreach tap $taps {
            lappend lines "r$tap high $tap 200"
        }
        foreach tap $tapbs {
            lappend lines "r$tap 0 $tap 200"
        }
        set victim {outp outn}
    }
    lappend lines "xcore $taps $tapbs trim0 trim1 trim2 trim3 trim4 trim5 trim6 iref outp outn vdd 0 dac_core" \
        "vload vdd load_vdd 0" "xload load_vdd outp outn outp2 outn2 0 stereo_load"
    foreach node {outp outn outp2 outn2} {
        lappend lines "c$node $node 0 2p"
    }
    lappend lines "" "* guess the phase lines" ".nodeset v(ph1)=0 v(ph1b)={vdd} v(ph2)={vdd} v(ph2b)=0" ""

    set stop [expr {[lindex [window $channel] 1] + 2e-9}]
    lappend lines [format ".tran 0.5n %.6e 0 10n" $stop] ""

    # The currents are written at the simulator's own points, because resampling them on a
    # fixed step misses the charge of their spikes.
    lassign $victim plus minus
    set name [file rootname [file tail $path]]
    lappend lines ".control" "set num_threads=1" "save v($plus) v($minus) i(vdd) i(vload) v(iref)" \
        "op" "let bias = v(iref)" {set bias_op = "$&bias"} "run" \
        {if abs(v(iref)[0] - $bias_op) > 1m} \
        "  echo error: the transient did not start from the operating point" "  quit 1" "end" \
        "let victim = v($plus) - v($minus)" "let supply = -i(vdd)" "let tails = i(vload)" \
        "wrdata ${name}_wave.txt victim supply tails" ".endc" ".end"

    set channel_file [open $path w]
    puts $channel_file [join $lines \n]
    close $channel_file
}

# Read the other channel's output, the vdd pin's current and the tails' current of every run
proc stereo::readings {folder} {
    variable runs
    set readings [dict create]
    foreach {name run} $runs {
        lassign $run channel code
        set wave [wave::read [file join $folder ${name}_wave.txt] 3]
        lassign [window $channel] from to
        dict set readings $name [lmap column {0 1 2} {wave::mean $wave $column $from $to}]
    }
    return $readings
}

# Give the widest spread of the other channel's output over a set of runs, in % of full scale
proc stereo::spread {readings names} {
    variable full_scale
    set levels [lmap name $names {lindex [dict get $readings $name] 0}]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    return [expr {100.0 * ($high - $low) / $full_scale}]
}

# Give the crosstalk both ways and the supply current at 50% duty on both
# Each 4/8 run draws the current of one playing channel and the tails of both, which draw the
# same current at every code, so the stereo macro draws what both runs draw less the tails once.
proc stereo::figures {readings} {
    variable runs
    variable iref
    foreach {name run} $runs {
        if {![dict exists $readings $name]} {
            error "the run $name has no readings"
        }
    }
    set to_second [spread $readings {first0 first4 first8}]
    set to_first [spread $readings {second0 second4 second8}]
    lassign [dict get $readings first4] victim first_supply first_tails
    lassign [dict get $readings second4] victim second_supply second_tails
    if {$first_tails <= 0 || $second_tails <= 0} {
        error [format "the tails draw %.3f and %.3f uA, not a positive current" \
                   [expr {1e6 * $first_tails}] [expr {1e6 * $second_tails}]]
    }
    if {$first_supply <= $first_tails || $second_supply <= $second_tails} {
        error [format "the 4/8 runs draw %.3f and %.3f uA, not above their tails' %.3f and %.3f uA" \
                   [expr {1e6 * $first_supply}] [expr {1e6 * $second_supply}] \
                   [expr {1e6 * $first_tails}] [expr {1e6 * $second_tails}]]
    }
    set tails [expr {($first_tails + $second_tails) / 2.0}]
    set supply [expr {1e6 * ($first_supply + $second_supply - $tails + $iref)}]
    return [dict create \
        crosstalk_pct [expr {max($to_second, $to_first)}] \
        to_second_pct $to_second \
        to_first_pct $to_first \
        idd_ua $supply]
}

# Run every channel and code side by side and print the figures
proc stereo::main {folder} {
    global env
    variable runs
    wave::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER}
    set folder [file normalize $folder]
    cd $folder
    puts "starting [expr {[llength $runs] / 2}] runs at $env(SIGNOFF_CORNER)"
    set decks {}
    foreach {name run} $runs {
        write_deck $name.sp {*}$run
        lappend decks $name.sp
    }
    macro_runs::run_decks $folder $decks
    foreach deck $decks {
        wave::operating_points [file join $folder [file rootname $deck].log]
    }
    dict for {name value} [figures [readings $folder]] {
        puts [format "%s = %.5f" $name $value]
    }
}

wave::run "stereo bench" stereo::main
