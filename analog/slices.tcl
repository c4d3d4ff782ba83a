# Second channel slices writer

namespace eval slices {
    variable here [file dirname [file normalize [info script]]]

    # taps 1 to 16 rise, 17 to 28 hold 88, and 29 to 44 mirror 16 to 1
    variable rising {3 6 10 15 21 28 36 44 52 60 67 73 78 82 85 87}
    variable coefficients [concat $rising [lrepeat 12 88] [lreverse $rising]]

    # The tails hold the first channel's 2550 mirror units, one a coefficient unit.
    variable units 2550

    # stages whose master node rests high while muted, the state of a 50% frame
    variable rest_high {1 2 7 8 9 10 15 16 17 18 23 24 25 26 31 32 33 34 39 40 41 42}

    # The first channel's switch is one 0.42/0.5 finger per five mirror units.
    variable units_per_finger 5
    variable switch_width 0.42
    variable switch_length 0.5
    variable grid 0.005
}

# Check the coefficient table and the muted pattern
proc slices::check {} {
    variable coefficients
    variable units
    variable rest_high
    if {[llength $coefficients] != 44} {
        error "[llength $coefficients] coefficients, expected 44"
    }
    set sum [tcl::mathop::+ {*}$coefficients]
    if {$sum != $units} {
        error "the coefficients sum to $sum, expected $units"
    }
    if {$coefficients ne [lreverse $coefficients]} {
        error "the coefficients are not symmetric"
    }
    set high 0
    foreach stage $rest_high {
        incr high [lindex $coefficients [expr {$stage - 1}]]
    }
    if {2 * $high != $units} {
        error "the muted pattern holds $high of $units units high, not [expr {$units / 2}]"
    }
    return [list $sum $high]
}

# Give the finger count and length of a switch for a tail of some units
# Every switch carries the first channel's current per square. A tail whose share is not a whole
# number of 0.42/0.5 fingers gets one finger more, lengthened to keep the density, because the
# slices' tail drains must sit where the first channel's do.
proc slices::switch_size {units} {
    variable units_per_finger
    variable switch_width
    variable switch_length
    variable grid
    set fingers [expr {int(ceil(double($units) / $units_per_finger))}]
    set length [expr {$switch_length * $fingers * $units_per_finger / double($units)}]
    set length [expr {$grid * round($length / $grid)}]
    return [list $fingers [format %.3f $length]]
}

# Give the ratio of a switch's W/L to the first channel's, at equal current
proc slices::density_ratio {units} {
    variable units_per_finger
    variable switch_width
    variable switch_length
    lassign [switch_size $units] fingers length
    set first [expr {$switch_width / $switch_length / $units_per_finger}]
    return [expr {$fingers * $switch_width / $length / ($first * $units)}]
}

# Give a device line
proc slices::device {name drain gate source type width length count} {
    set area [format %.4g [expr {$width * 0.29}]]
    set perimeter [format %.4g [expr {2 * ($width + 0.29)}]]
    return "$name $drain $gate $source vss sky130_fd_pr__${type}_01v8 w=$width l=$length\
ad=$area as=$area pd=$perimeter ps=$perimeter m=$count mult=$count"
}

# Give the text of the netlist
proc slices::netlist {} {
    variable coefficients
    variable rest_high
    set count [llength $coefficients]
    set taps [lmap k [range $count] {string cat tap $k}]
    set tapbs [lmap k [range $count] {string cat tapb $k}]

    set lines {
        "* Second channel slices"
        "* Written by analog/slices.tcl, which checks the coefficient table. Edit that script and"
        "* run it again instead of this file."
        ""
        "* Tails and switch pairs"
        "* Each tail is folded in length. Its three series segments of c(k) parallel 0.5/20 fingers"
        "* have their inner diffusion joined across the slice, so the segments share their inner"
        "* nodes. m scales the current and mult the mismatch draw, as in the core's mirror unit."
    }
    lappend lines {*}[wrapped ".subckt slice_tails" [concat $taps $tapbs iref outp outn vss]]
    set k 0
    foreach units $coefficients {
        incr k
        lassign [switch_size $units] fingers length
        lappend lines "" "* tap $k, $units units"
        lappend lines [device xtail${k}a drain$k iref tail${k}_1 nfet 0.5 20 $units]
        lappend lines [device xtail${k}b tail${k}_1 iref tail${k}_2 nfet 0.5 20 $units]
        lappend lines [device xtail${k}c tail${k}_2 iref vss nfet 0.5 20 $units]
        lappend lines [device xon$k outn tap$k drain$k nfet 0.42 $length $fingers]
        lappend lines [device xoff$k outp tapb$k drain$k nfet 0.42 $length $fingers]
    }
    lappend lines ".ends slice_tails" ""

    lappend lines "* Slices" \
        ".subckt slices din ph1 ph1b ph2 ph2b muted mutedb iref outp outn vdd vss" "" \
        "* Stages" \
        "* While muted, the master nodes hold the state of a 50% frame, as the first channel's do." \
        "* The high stages carry 1275 of the 2550 units, so the muted output is zero."
    set previous din
    for {set k 1} {$k <= $count} {incr k} {
        set rest [expr {$k in $rest_high ? "vdd" : "vss"}]
        lappend lines "x$k $previous q$k tap$k tapb$k ph1 ph1b ph2 ph2b muted mutedb $rest vdd vss delay_stage"
        set previous q$k
    }

    lappend lines "" "* Tails and switch pairs"
    lappend lines {*}[wrapped xtails [concat $taps $tapbs iref outp outn vss slice_tails]]

    lappend lines "" "* Dummy load" \
        "* Stage $count and the phase 1 lines see the input of one more stage, as every other stage does." \
        "xdn q$count ph1 nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the master gate" \
        "xdp q$count ph1b nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the master gate" \
        "xdin ndo nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the master inverter" \
        "xdip ndo nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; copy of the master inverter" \
        "xdrn nd muted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the mute pull, to vss" \
        "xdrp nd mutedb vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the mute pull, to vss"

    lappend lines "" "* Estimated wiring" \
        "* Each phase line passes 45 stages, taken as the drawn delay line's 74 fF over its 21 stages" \
        "* scaled to 45. Each stage sits beside its own slice, so a tap line is taken as 15 fF."
    foreach phase {ph1 ph1b ph2 ph2b} {
        lappend lines "cwire_$phase $phase vss 160f"
    }
    foreach tap [concat $taps $tapbs] {
        lappend lines "cwire_$tap $tap vss 15f"
    }
    lappend lines ".ends slices"
    return [join $lines \n]\n
}

# Give a line of names, continued every eleven names
proc slices::wrapped {head names} {
    set lines {}
    set line $head
    foreach name $names {
        if {[llength $line] == 11} {
            lappend lines $line
            set line +
        }
        lappend line $name
    }
    lappend lines $line
    return [lmap line $lines {join $line}]
}

# Give 1 to n
proc slices::range {count} {
    set numbers {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend numbers $k
    }
    return $numbers
}

# Write the netlist
proc slices::write {path} {
    set channel [open $path w]
    puts -nonewline $channel [netlist]
    close $channel
}

# Run as a script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign [slices::check] sum high
        puts "slices: 44 coefficients sum to $sum, $high units rest high while muted"
        foreach units [lsort -integer -unique $slices::coefficients] {
            lassign [slices::switch_size $units] fingers length
            puts [format "slices: %2d units, switches of %2d x 0.42/%s um, density %.4f of the first channel's" \
                $units $fingers $length [slices::density_ratio $units]]
        }
        set path [expr {[llength $::argv] > 0 ? [lindex $::argv 0] : [file join $slices::here slices.spice]}]
        slices::write $path
        puts "slices: wrote $path"
    } message]} {
        puts stderr "slices: $message"
        exit 1
    }
}
