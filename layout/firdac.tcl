# Macro top level layout

set leaves {dac_core delay_line clock_gen load}
set output build/layout/firdac.gds

# floorplan in um, the core at its own origin
set edge -54.0
set line_origin {31.5 -95.745}
set clock_origin {-48.0 -90.805}
set load_centre {-14.0 -3.6}
set ring_width 0.5
set ring_gap 1.0

# tap channel under the core, a vss shield between every two tracks
set track_pitch 1.2
set shield_bottom -60.4
set near_bottom -59.8
set far_bottom -35.8
set core_bottom -12.4
set shield_bars {-0.25 253.25}
set landing_offset 0.75
set jog_offsets {1.2 -1.2 2.0 -2.0}
set clearance 0.8

# phase lines between the clock generator and the line
set phases {muted ph1 ph1b ph2b ph2 mutedb}
set phase_columns {27.4 0.7}

source [file join [file dirname [file normalize [info script]]] draw.tcl]
work_in $output

# Stack vias between metals at a point
proc via12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via23 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via34 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc stack {x y from to} {
    for {set metal $from} {$metal < $to} {incr metal} {
        via$metal[expr {$metal + 1}] $x $y
    }
}

# Draw a vertical or horizontal wire of a given width along a centre line
proc vertical {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2)}] [expr {$x + $width / 2}] [expr {max($y1, $y2)}]
}
proc horizontal {layer y x1 x2 width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2}] [expr {max($x1, $x2)}] [expr {$y + $width / 2}]
}

# Make a port of the macro on a drawn rectangle
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make
}

# Read the leaves and their port rectangles
set pins {}
foreach cell $leaves {
    gds read $cell.gds
    set channel [open $cell.pins r]
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line name layer x1 y1 x2 y2
        set rectangles {}
        if {[dict exists $pins $cell $name]} {
            set rectangles [dict get $pins $cell $name]
        }
        dict set pins $cell $name [lappend rectangles [list $layer $x1 $y1 $x2 $y2]]
    }
    close $channel
}

# Give a leaf's port rectangle in the macro, after the leaf's offset and turn
set placement [dict create dac_core {0 0 0} delay_line [list {*}$line_origin 0] \
                   clock_gen [list {*}$clock_origin 0] load [list {*}$load_centre 270]]
proc port_of {cell name {index 0}} {
    lassign [lindex [dict get $::pins $cell $name] $index] layer x1 y1 x2 y2
    lassign [dict get $::placement $cell] dx dy turn
    if {$turn == 270} {
        lassign [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] x1 y1 x2 y2
    }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}
proc centre_of {cell name} {
    lassign [port_of $cell $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Place the leaves
load firdac
dict for {cell where} $placement {
    lassign $where x y turn
    box values 0 0 0 0
    getcell $cell $turn child 0 0 parent [format %.3f $x] [format %.3f $y]
    identify [dict get {dac_core xcore delay_line xline clock_gen xclock load xload} $cell]
}

# Plan the tap straps
# Taps 11 to 20 leave the line's upper row for the lower switch bank on metal3 and jog
# on metal2 in the channel next to the line. Taps 1 to 10 leave the lower row on metal4,
# past the upper row and the lower bank, and jog on metal2 in the channel next to the
# core. Each strap lands 0.75 um beside its pair's drain strap on metal3. In each channel
# the tracks go up in the order of the pads along the line.
set nets {}
for {set tap 1} {$tap <= 20} {incr tap} {
    lappend nets tap$tap tapb$tap
}
set centres {}
foreach net $nets {
    lassign [centre_of dac_core $net] x
    regexp {[0-9]+} $net tap
    dict set centres $tap $x
}
foreach net $nets {
    regexp {[0-9]+} $net tap
    set side [expr {[string match tapb* $net] ? 1 : -1}]
    lassign [centre_of delay_line $net] pad pad_y
    lassign [port_of dac_core $net] strip_left strip_bottom strip_right strip_top
    set landing [expr {[dict get $centres $tap] + $side * $landing_offset}]
    if {$landing < $strip_left + 0.2 || $landing > $strip_right - 0.2} {
        error "$net lands off its strip at $landing um"
    }
    set strip_y [expr {[string match tapb* $net] ? $strip_top - 0.13 : $strip_bottom + 0.13}]
    dict set straps $net [dict create far [expr {$tap <= 10}] pad $pad pad_y $pad_y landing $landing \
                              strip_y $strip_y]
}
set near_lands {}
foreach net $nets {
    if {![dict get $straps $net far]} {
        lappend near_lands [dict get $straps $net landing]
    }
}

# Keep clear of every strap on metal3 that a stack meets
# A far strap's stacks sit where the near straps and the core's drain straps pass on metal3.
proc clear_of {x others} {
    foreach other $others {
        if {abs($x - $other) < $::clearance} {
            return 0
        }
    }
    return 1
}
foreach net $nets {
    if {![dict get $straps $net far]} {
        dict set straps $net rise [dict get $straps $net pad]
        continue
    }
    set landing [dict get $straps $net landing]
    regexp {[0-9]+} $net tap
    set drains [lmap {other x} $centres {expr {$other == $tap ? [continue] : $x}}]
    if {![clear_of $landing [concat $near_lands $drains]]} {
        error "$net lands within $clearance um of another strap on metal3"
    }
    set rise ""
    foreach offset $jog_offsets {
        set x [expr {[dict get $straps $net pad] + $offset}]
        if {[clear_of $x $near_lands]} {
            set rise $x
            break
        }
    }
    if {$rise eq ""} {
        error "$net finds no place to rise clear of the near straps"
    }
    dict set straps $net rise $rise
}

# Order the tracks and check the channel
# A strap that rises within reach of another's landing must keep its track below that
# strap's, with their metal3 ends 0.3 um apart.
proc conflicts {low high} {
    expr {abs([dict get $::straps $low rise] - [dict get $::straps $high landing]) < $::clearance}
}
foreach group {0 1} bottom [list $near_bottom $far_bottom] top [list $far_bottom [expr {$core_bottom + $track_pitch / 2}]] {
    set members [lsort -real -command {apply {{a b} {
        expr {[dict get $::straps $a pad] < [dict get $::straps $b pad] ? -1 : 1}
    }}} [lmap net $nets {expr {[dict get $straps $net far] == $group ? $net : [continue]}}]]
    set y $bottom
    foreach net $members {
        dict set straps $net track $y
        set y [expr {$y + $track_pitch}]
    }
    if {$y - $track_pitch > $top - $track_pitch + 1e-6} {
        error "the tracks of the [expr {$group ? "far" : "near"}] straps reach [expr {$y - $track_pitch}] um, past $top um"
    }
    foreach low $members {
        foreach high $members {
            if {$low ne $high && [conflicts $low $high]
                && [dict get $straps $high track] - [dict get $straps $low track] < 1.0} {
                error "$low rises across $high in the channel"
            }
        }
    }
}

# Draw the tap straps
foreach net $nets {
    dict with straps $net {
        if {$far} {
            via23 $pad $pad_y
            horizontal metal3 $pad_y $pad $rise 0.4
            via34 $rise $pad_y
            vertical metal4 $rise $pad_y $track 0.4
            stack $rise $track 2 4
            horizontal metal2 $track $rise $landing 0.3
            stack $landing $track 2 4
            vertical metal4 $landing $track $strip_y 0.4
            stack $landing $strip_y 1 4
            set jog metal2
        } elseif {abs($pad - $landing) < 1.0} {
            set jog metal3
            via23 $pad $pad_y
            vertical metal3 $pad $pad_y $track 0.4
            horizontal metal3 $track [expr {min($pad, $landing) - 0.2}] [expr {max($pad, $landing) + 0.2}] 0.4
            vertical metal3 $landing $track $strip_y 0.4
            stack $landing $strip_y 1 3
        } else {
            set jog metal2
            via23 $pad $pad_y
            vertical metal3 $pad $pad_y $track 0.4
            via23 $pad $track
            horizontal metal2 $track $pad $landing 0.3
            via23 $landing $track
            vertical metal3 $landing $track $strip_y 0.4
            stack $landing $strip_y 1 3
        }
        label_on $net $jog [expr {min($pad, $landing)}] [expr {$track - 0.15}] \
            [expr {max($pad, $landing)}] [expr {$track + 0.15}]
    }
}

# Shield the tracks from each other
# Adjacent tap tracks ran up to 100 um side by side and coupled 5 to 10 fF, which moved the
# settled codes at ss_cold by up to 0.2 %FS. A vss line between every two tracks takes that
# coupling to ground, and two metal1 bars join the shields to the substrate ring.
lassign $shield_bars bar_left bar_right
set shield_top [expr {$far_bottom + [llength $nets] / 2 * $track_pitch - $track_pitch / 2}]
for {set y $shield_bottom} {$y < $shield_top + 1e-6} {set y [expr {$y + $track_pitch}]} {
    horizontal metal2 $y $bar_left $bar_right 0.3
    via12 $bar_left $y
    via12 $bar_right $y
}

# Draw the phase lines from the clock generator into the line
# The generator's ports stand between the line's mute and ph2b lines, so each line
# leaves on metal2, drops or climbs on metal3 in its own column, and enters the line
# on metal2 at the height where the line runs it.
lassign $phase_columns column_x column_pitch
foreach net $phases {
    lassign [port_of clock_gen $net] source_left source_bottom source_right source_top
    lassign [port_of delay_line $net] target_left target_bottom target_right target_top
    set source_y [expr {($source_bottom + $source_top) / 2}]
    set target_y [expr {($target_bottom + $target_top) / 2}]
    horizontal metal2 $source_y $source_left $column_x 0.28
    via23 $column_x $source_y
    vertical metal3 $column_x $source_y $target_y 0.4
    via23 $column_x $target_y
    horizontal metal2 $target_y $column_x $target_right 0.28
    label_on $net metal2 $source_right [expr {$source_y - 0.14}] $column_x [expr {$source_y + 0.14}]
    set column_x [expr {$column_x + $column_pitch}]
}

# Tie the substrate around the line and the clock generator
# The ring stands 1 um clear of both, with a contact every 0.8 um, and carries their vss.
proc tie_run {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set across [expr {$x2 - $x1 < $y2 - $y1}]
    set length [expr {$across ? $y2 - $y1 : $x2 - $x1}]
    set middle [expr {$across ? ($x1 + $x2) / 2 : ($y1 + $y2) / 2}]
    for {set step 0.4} {$step < $length - 0.3} {set step [expr {$step + 0.8}]} {
        if {$across} {
            set x $middle
            set y [expr {$y1 + $step}]
        } else {
            set x [expr {$x1 + $step}]
            set y $middle
        }
        rect psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}
set line_box [list [expr {[lindex $line_origin 0] - 0.16}] [expr {[lindex $line_origin 1] - 1.22}] \
                  [expr {[lindex $line_origin 0] + 230.83}] [expr {[lindex $line_origin 1] + 33.345}]]
set inner [list [expr {[lindex $clock_origin 0] - $ring_gap}] [expr {[lindex $line_box 1] - $ring_gap}] \
               [expr {[lindex $line_box 2] + $ring_gap}] [expr {[lindex $line_box 3] + $ring_gap}]]
lassign $inner ring_left ring_bottom ring_right ring_top
set w $ring_width
tie_run [expr {$ring_left - $w}] [expr {$ring_bottom - $w}] [expr {$ring_right + $w}] $ring_bottom
tie_run [expr {$ring_left - $w}] $ring_top [expr {$ring_right + $w}] [expr {$ring_top + $w}]
tie_run [expr {$ring_left - $w}] $ring_bottom $ring_left $ring_top
tie_run $ring_right $ring_bottom [expr {$ring_right + $w}] $ring_top

# Drop the shields' bars onto the ring
foreach x $shield_bars {
    vertical metal1 $x $ring_top [expr {$shield_top + 0.15}] 0.5
}

# Join the digital blocks' vss to the ring
lassign [port_of delay_line vss] x1 y1 x2 y2
foreach y [list [expr {$y1 + 0.25}] [expr {$y2 - 0.25}]] {
    horizontal metal1 $y $x2 $ring_right 0.5
}
lassign [port_of clock_gen vss] x1 y1 x2 y2
rect metal1 $ring_left $y1 $x1 $y2

# Run the digital vdd over the line's vdd rail and the generator's
lassign [port_of delay_line vdd] x1 y1 x2 y2
set digital_vdd_y [expr {($y1 + $y2) / 2}]
set digital_vdd_x -52.2
horizontal metal3 $digital_vdd_y $digital_vdd_x [expr {$x2 - 0.2}] 1.2
stack [expr {($x1 + $x2) / 2}] $digital_vdd_y 1 3
lassign [port_of clock_gen vdd] x1 y1 x2 y2
rect metal3 $x1 $y1 $x2 $y2
for {set x [expr {$x1 + 4.0}]} {$x < $x2 - 1.0} {set x [expr {$x + 15.0}]} {
    stack $x [expr {($y1 + $y2) / 2}] 1 3
}

# Join the loads to the core's outputs at the heads
foreach net {outn outp} y {-3.05 -6.3} joint {-0.5 -1.3} {
    horizontal metal3 $y $joint $edge 0.4
    lassign [centre_of load $net] x
    via23 $x $y
}

# Join the core's vss and the loads' vss
set vss_pin {-24.0 -22.0}
lassign [port_of dac_core vss] x1 y1 x2 y2
set core_vss_x -48.55
vertical metal1 $core_vss_x [lindex $vss_pin 0] -11.2 0.5
lassign [port_of load vss] x1 y1 x2 y2
rect metal1 $x1 -12.3 $x2 $y2
rect metal1 $core_vss_x -12.3 $x2 -11.8

# Feed the supplies from their pins apart
# The core, the loads and the digital blocks each have their own strap from the pin, so
# that the line's switching current does not flow in the core's ground.
set vdd_pin {-18.0 -16.0}
set vss_digital_x -53.5
set vdd_core_x -50.9
stack $core_vss_x [expr {[lindex $vss_pin 0] + 1.0}] 1 3
vertical metal4 $vss_digital_x [expr {[lindex $vss_pin 0] + 1.0}] [expr {$ring_top + $w / 2}] 0.8
stack $vss_digital_x [expr {[lindex $vss_pin 0] + 1.0}] 3 4
rect metal1 [expr {$vss_digital_x - 0.4}] $ring_top $ring_left [expr {$ring_top + $w}]
stack $vss_digital_x [expr {$ring_top + $w / 2}] 1 4
set vdd_y [expr {([lindex $vdd_pin 0] + [lindex $vdd_pin 1]) / 2}]
vertical metal4 $digital_vdd_x $vdd_y $digital_vdd_y 0.8
stack $digital_vdd_x $vdd_y 3 4
via34 $digital_vdd_x $digital_vdd_y
lassign [port_of dac_core vdd] x1 y1 x2 y2
set core_vdd_y [expr {$y2 - 4.8}]
vertical metal4 $vdd_core_x $vdd_y $core_vdd_y 0.8
stack $vdd_core_x $vdd_y 3 4
horizontal metal4 $core_vdd_y $vdd_core_x [expr {($x1 + $x2) / 2}] 0.8
stack [expr {($x1 + $x2) / 2}] $core_vdd_y 1 4
lassign [port_of load vdd] x1 y1 x2 y2
set load_vdd_x [expr {($x1 + $x2) / 2}]
vertical metal2 $load_vdd_x $y1 $vdd_y 0.5
horizontal metal3 $vdd_y $edge $load_vdd_x 2.0
via23 $load_vdd_x $vdd_y

# Protect every input that reaches a gate with the kit's diode at its pin
# A diode hangs off its pin's metal1 riser, clear of the supply straps above it.
set diode [device diode_pw2nd_05v5 w 0.45 l 0.45]
set diode_x -51.2
proc protect {net y pin_y} {
    place $::diode $::diode_x $y
    vertical metal1 $::diode_x $y $pin_y 0.32
    via12 $::diode_x $pin_y
}
foreach net {clk mute} offset {-1.4 1.35} {
    lassign [centre_of clock_gen $net] x y
    horizontal metal2 $y $edge $x 0.28
    protect $net [expr {$y + $offset}] $y
}
for {set bit 0} {$bit < 7} {incr bit} {
    lassign [port_of dac_core trim$bit] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    rect metal2 $edge $y1 $x2 $y2
    protect trim$bit [expr {$y - 1.4}] $y
}

# Bring din round the clock generator on metal4
set din_y [expr {[lindex $clock_origin 1] - 1.195}]
lassign [centre_of delay_line din] x y
set din_x [expr {$x + 0.3}]
stack $din_x $y 2 4
vertical metal4 $din_x $y $din_y 0.4
horizontal metal4 $din_y [expr {$din_x + 0.2}] $edge 0.4
place $diode $diode_x $din_y
stack $diode_x $din_y 1 4

# Take iref to the edge
set iref_y 20.0
lassign [port_of dac_core iref] x1 y1 x2 y2
stack [expr {($x1 + $x2) / 2}] $iref_y 1 3
horizontal metal3 $iref_y [expr {($x1 + $x2) / 2}] $edge 0.4

# Make the ports on the macro's edge, in the schematic's order
set tip [expr {$edge + 1.0}]
lassign [centre_of clock_gen clk] x y
pin clk metal2 $edge [expr {$y - 0.14}] $tip [expr {$y + 0.14}]
pin din metal4 $edge [expr {$din_y - 0.2}] $tip [expr {$din_y + 0.2}]
lassign [centre_of clock_gen mute] x y
pin mute metal2 $edge [expr {$y - 0.14}] $tip [expr {$y + 0.14}]
for {set bit 0} {$bit < 7} {incr bit} {
    lassign [port_of dac_core trim$bit] x1 y1 x2 y2
    pin trim$bit metal2 $edge $y1 $tip $y2
}
pin iref metal3 $edge [expr {$iref_y - 0.2}] $tip [expr {$iref_y + 0.2}]
pin outp metal3 $edge -6.5 $tip -6.1
pin outn metal3 $edge -3.25 $tip -2.85
pin vdd metal3 $edge [lindex $vdd_pin 0] [expr {$edge + 4.0}] [lindex $vdd_pin 1]
pin vss metal3 $edge [lindex $vss_pin 0] [expr {$core_vss_x + 0.25}] [lindex $vss_pin 1]

# Report the macro
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "firdac: %.1f um wide, %.1f um tall, %.4f mm2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
          [expr {($x2 - $x1) * ($y2 - $y1) * 1e-6}]]

# Write the layout and its abstract view
write_layout $output
lef write firdac.lef -hide
quit -noprompt
