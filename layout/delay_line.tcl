# Delay line layout

set stages 20
set row_stages 10
set rest_high {1 2 7 8 9 10 15 16 17 18}
set output build/layout/delay_line.gds

# Device pairs, left to right
# Each pair is a name, the nfet's and the pfet's width and length, the gate (a pair of
# lines or one inner net), the left net and the right net. A supply on the left is vss
# for the nfet and vdd for the pfet.
set stage_pairs {
    {master 0.42 0.3 0.42 0.3 {ph1 ph1b} d n1}
    {pull 0.42 0.3 0.42 0.3 {muted mutedb} n1 rest}
    {master_inverter 0.42 0.15 0.84 0.15 n1 supply n2}
    {slave 0.42 0.3 0.42 0.3 {ph2 ph2b} n2 n3}
    {tap_buffer 0.42 1.5 3 0.15 n3 supply tap}
    {slave_inverter 0.42 0.15 0.84 0.15 n3 supply q}
    {tapb_buffer 0.42 1.5 3 0.15 q supply tapb}
}
set dummy_pairs {
    {master 0.42 0.3 0.42 0.3 {ph1 ph1b} d nd}
    {pull 0.42 0.3 0.42 0.3 {muted mutedb} nd vss}
    {master_inverter 0.42 0.15 0.84 0.15 nd supply ndo}
}
set pads {tap tapb}

# Stage column in um, from the vss rail up
# The lines run clear of the devices, 1 um apart. The mute lines lie nearest the
# bands, and a supply shield parts them from the phase lines, because their small
# drivers would let a coupled phase edge open the pulls while n1 holds.
set pitch 21.8
set gap 0.7
set track 0.28
set line_pitch 1.28
set vss_rail {0.05 0.55}
set return_track -1.2
set shields {}

# Stack nets upwards from y at the line pitch, the shield apart from the signal lines
proc line_stack {y nets shield} {
    global line_pitch shields
    set lines {}
    foreach net $nets {
        if {$net eq $shield} {
            dict set shields $net $y
        } else {
            dict set lines $net $y
        }
        set y [expr {$y + $line_pitch}]
    }
    return $lines
}

set n_lines [line_stack 1.1 {ph1 ph2 vss muted} vss]
set n_middle [expr {[dict get $n_lines muted] + $track + 0.83}]
set channel [expr {$n_middle + 0.83}]
set pad_span [list [expr {$channel + 0.5}] [expr {$channel + 0.9}]]
set p_bottom [expr {[lindex $pad_span 1] + 0.5}]
set well_bottom [expr {$p_bottom - 0.5}]
set p_top $p_bottom
foreach pair $stage_pairs {
    set p_top [expr {max($p_top, $p_bottom + [lindex $pair 3])}]
}
set p_lines [line_stack [expr {$p_top + 0.3}] {mutedb vdd ph2b ph1b} vdd]
set vdd_low [expr {[dict get $p_lines ph1b] + $track + 0.26}]
set vdd_rail [list $vdd_low [expr {$vdd_low + 0.7}]]
set height [lindex $vdd_rail 1]

source [file join [file dirname [file normalize [info script]]] draw.tcl]
work_in $output

# Draw in a frame
# The upper row is the lower row turned upside down about the shared vdd rail, and
# its top-level wiring is drawn in stage coordinates through the same frame.
set frame {0 0 1}
proc draw {layer x1 y1 x2 y2} {
    lassign $::frame origin_x origin_y sign
    set y_a [expr {$origin_y + $sign * $y1}]
    set y_b [expr {$origin_y + $sign * $y2}]
    rect $layer [expr {$origin_x + $x1}] [expr {min($y_a, $y_b)}] [expr {$origin_x + $x2}] [expr {max($y_a, $y_b)}]
}
proc mark {name layer x1 y1 x2 y2 {port 0}} {
    lassign $::frame origin_x origin_y sign
    set y_a [expr {$origin_y + $sign * $y1}]
    set y_b [expr {$origin_y + $sign * $y2}]
    label_on $name $layer [expr {$origin_x + $x1}] [expr {min($y_a, $y_b)}] [expr {$origin_x + $x2}] [expr {max($y_a, $y_b)}] $port
}
proc put_device {cell x y} {
    lassign $::frame origin_x origin_y sign
    place $cell [expr {$origin_x + $x}] [expr {$origin_y + $sign * $y}] [expr {$sign > 0 ? 0 : "v"}]
}
proc column {x y1 y2} {
    draw metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}
proc land {x y} {
    draw via1 [expr {$x - 0.13}] [expr {$y + 0.01}] [expr {$x + 0.13}] [expr {$y + 0.27}]
}
proc contact_bar {x1 x2 y} {
    draw li [expr {$x1 - 0.085}] $y $x2 [expr {$y + 0.17}]
    draw mcon [expr {$x1 - 0.085}] $y [expr {$x1 + 0.085}] [expr {$y + 0.17}]
}

# Make the kit devices once
# Each device has only the gate contact that it uses, because a spare contact on
# n1 or n3 would sit beside a line. The generator centres the device on its poly,
# so the diffusion's centre is measured for placing.
set cells {}
set offsets {}
foreach pair [concat $stage_pairs $dummy_pairs] {
    lassign $pair name n_width n_length p_width p_length gate
    set line [expr {[llength $gate] == 2}]
    foreach {type width length top} [list nfet_01v8 $n_width $n_length [expr {!$line}] pfet_01v8 $p_width $p_length $line] {
        set key $type/$width/$length/$top
        if {[dict exists $cells $key]} {
            continue
        }
        set cell [device $type w $width l $length nf 1 guard 0 topc $top botc [expr {!$top}] viagate 0]
        load $cell
        box values -10 -10 10 10
        select clear
        select area [expr {$type eq "nfet_01v8" ? "ndiff" : "pdiff"}]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        dict set cells $key $cell
        dict set offsets $key [expr {($y1 + $y2) / 2}]
    }
}

# Measure a row of pairs
# The right columns of a pair line up, so that its nfet and pfet share one drain
# column through the channel, and a pair is as wide as its longer device.
proc half_length {length} {
    expr {$length / 2.0 + 0.145}
}
proc pair_width {pair} {
    lassign $pair name n_width n_length p_width p_length
    expr {0.55 + 2 * max([half_length $n_length], [half_length $p_length])}
}
proc pairs_width {pairs} {
    set width [expr {($::gap) * ([llength $pairs] - 1)}]
    foreach pair $pairs {
        set width [expr {$width + [pair_width $pair]}]
    }
    return $width
}

# Draw the supply rails, ties, well and lines of a row piece
# The tie strips stop short of the piece's ends, so that the n-well encloses the
# n-tap by its 0.18 um where a row ends.
proc draw_rails {width lines} {
    global vss_rail vdd_rail well_bottom height n_lines p_lines shields track
    lassign $vss_rail vss_low vss_high
    lassign $vdd_rail vdd_low vdd_high
    set tie_right [expr {$width - 0.2}]
    draw metal1 0 $vss_low $width $vss_high
    draw psd 0.2 [expr {$vss_low + 0.05}] $tie_right [expr {$vss_high - 0.05}]
    draw li 0.2 [expr {$vss_low + 0.085}] $tie_right [expr {$vss_high - 0.085}]
    draw metal1 0 $vdd_low $width $vdd_high
    draw nsd 0.2 [expr {$vdd_low + 0.05}] $tie_right [expr {$vdd_low + 0.45}]
    draw li 0.2 [expr {$vdd_low + 0.085}] $tie_right [expr {$vdd_low + 0.415}]
    set vss_y [expr {($vss_low + $vss_high) / 2}]
    set vdd_y [expr {$vdd_low + 0.25}]
    for {set x 0.45} {$x < $width - 0.45} {set x [expr {$x + 0.8}]} {
        foreach {contact y} [list psc $vss_y nsc $vdd_y] {
            draw $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            draw mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    draw nwell 0 $well_bottom $width $height
    foreach {net y} [concat $n_lines $p_lines $shields] {
        if {$net in $lines || [dict exists $shields $net]} {
            draw metal2 0 $y $width [expr {$y + $track}]
        }
    }
}

# Draw a row of pairs from their first gate column
# Gates on a phase or mute line take the contact away from the channel and drop
# to their line, so that the stored nodes n1 and n3 stay in the channel between
# the bands and never run beside a line. Returns each channel net's columns.
proc draw_pairs {pairs x} {
    global cells offsets shields gap n_middle p_bottom channel track vss_rail vdd_rail n_lines p_lines
    set landings {}
    foreach pair $pairs {
        lassign $pair name n_width n_length p_width p_length gate left right
        set n_half [half_length $n_length]
        set p_half [half_length $p_length]
        set right_x [expr {$x + [pair_width $pair]}]
        set n_x [expr {$right_x - $n_half}]
        set p_x [expr {$right_x - $p_half}]
        set p_middle [expr {$p_bottom + $p_width / 2.0}]
        set line [expr {[llength $gate] == 2}]
        foreach {key device_x device_y} [list nfet_01v8/$n_width/$n_length/[expr {!$line}] $n_x $n_middle pfet_01v8/$p_width/$p_length/$line $p_x $p_middle] {
            put_device [dict get $cells $key] $device_x [expr {$device_y - [dict get $offsets $key]}]
        }

        # Join each gate on local interconnect and drop it
        set n_gate_x [expr {$n_x - $n_half - 0.55}]
        set p_gate_x [expr {$p_x - $p_half - 0.55}]
        set n_head [expr {$n_x + max(0.165, $n_length / 2.0)}]
        set p_head [expr {$p_x + max(0.165, $p_length / 2.0)}]
        set n_top [expr {$n_middle + $n_width / 2.0 + 0.19}]
        set n_bottom [expr {$n_middle - $n_width / 2.0 - 0.36}]
        set p_top [expr {$p_middle + $p_width / 2.0 + 0.235}]
        set p_bottom_bar [expr {$p_bottom - 0.405}]
        if {$line} {
            lassign $gate n_line p_line
            set n_y [dict get $n_lines $n_line]
            set p_y [dict get $p_lines $p_line]
            contact_bar $n_gate_x $n_head $n_bottom
            column $n_gate_x [expr {$n_y - 0.02}] [expr {$n_bottom + 0.23}]
            land $n_gate_x $n_y
            contact_bar $p_gate_x $p_head $p_top
            column $p_gate_x [expr {$p_top - 0.06}] [expr {$p_y + $track + 0.02}]
            land $p_gate_x $p_y
        } else {
            contact_bar $n_gate_x $n_head $n_top
            column $n_gate_x [expr {$n_top - 0.06}] [expr {$channel + $track + 0.02}]
            contact_bar $p_gate_x $p_head $p_bottom_bar
            column $p_gate_x [expr {$p_bottom_bar + 0.23}] [expr {$channel - 0.02}]
            lappend landings [list $gate $n_gate_x] [list $gate $p_gate_x]
        }

        # Drop the source and drain columns
        # The left column of a pass gate or pull moves over into its gate's lane in
        # the channel, which the gate leaves free, so that d and n2 run 0.88 um from
        # the stored node beside them instead of 0.33 um.
        set n_left [expr {$n_x - $n_half}]
        set p_left [expr {$p_x - $p_half}]
        if {$left eq "supply"} {
            column $n_left $n_middle [expr {[lindex $vss_rail 0] + 0.25}]
            column $p_left $p_middle [expr {[lindex $vdd_rail 1] - 0.25}]
            land $n_left [dict get $shields vss]
            land $p_left [dict get $shields vdd]
        } elseif {$line} {
            set n_jog [expr {$n_middle + $n_width / 2.0 + 0.05}]
            set p_jog [expr {$p_bottom - 0.05}]
            column $n_left $n_middle [expr {$n_jog + 0.26}]
            draw metal1 [expr {$n_gate_x - 0.13}] $n_jog [expr {$n_left + 0.13}] [expr {$n_jog + 0.26}]
            column $n_gate_x $n_jog $p_jog
            draw metal1 [expr {$n_gate_x - 0.13}] [expr {$p_jog - 0.26}] [expr {$p_left + 0.13}] $p_jog
            column $p_left $p_middle [expr {$p_jog - 0.26}]
            lappend landings [list $left $n_gate_x]
        } elseif {$n_left == $p_left} {
            column $n_left $n_middle $p_middle
            lappend landings [list $left $n_left]
        } else {
            column $n_left $n_middle [expr {$channel + $track + 0.02}]
            column $p_left $p_middle [expr {$channel - 0.02}]
            lappend landings [list $left $n_left] [list $left $p_left]
        }
        column $right_x $n_middle $p_middle
        lappend landings [list $right $right_x]
        set x [expr {$right_x + $gap}]
    }
    return $landings
}

# Join the channel nets
# A net with columns at two or more places gets a metal2 segment in the channel,
# the chain nets d and q run to the piece's edges, and tap and tapb get pads.
# Returns each net's column places.
proc join_channel {landings width ports} {
    global channel track pads pad_span
    set nets {}
    foreach landing $landings {
        lassign $landing net x
        if {![dict exists $nets $net] || $x ni [dict get $nets $net]} {
            dict lappend nets $net $x
        }
    }
    set segments {}
    dict for {net places} $nets {
        set port [expr {$net in $ports}]
        if {$net in $pads} {
            lassign $pad_span pad_low pad_high
            set x [lindex $places 0]
            draw metal2 [expr {$x - 0.4}] $pad_low [expr {$x + 0.4}] $pad_high
            land $x [expr {($pad_low + $pad_high) / 2 - 0.14}]
            mark $net metal2 [expr {$x - 0.4}] $pad_low [expr {$x - 0.2}] $pad_high $port
            continue
        }
        set places [lsort -real $places]
        set left [expr {[lindex $places 0] - 0.16}]
        set right [expr {[lindex $places end] + 0.16}]
        if {$net eq "d"} {
            set left 0
            set label_x 0.5
        } elseif {$net eq "q"} {
            set right $width
            set label_x [expr {$width - 0.5}]
        } elseif {[llength $places] > 1} {
            set label_x [expr {([lindex $places 0] + [lindex $places 1]) / 2}]
        } else {
            set x [lindex $places 0]
            mark $net metal1 [expr {$x - 0.13}] $channel [expr {$x + 0.13}] [expr {$channel + $track}] $port
            continue
        }
        foreach x $places {
            land $x $channel
        }
        draw metal2 $left $channel $right [expr {$channel + $track}]
        mark $net metal2 $label_x $channel $label_x [expr {$channel + $track}] $port
        lappend segments [list $left $right $net]
    }
    set last {}
    foreach segment [lsort -real -index 0 $segments] {
        if {$last ne "" && [lindex $segment 0] < [lindex $last 1] + 0.14} {
            error "channel segments [lindex $last 2] and [lindex $segment 2] overlap"
        }
        set last $segment
    }
    return $nets
}

# Tie a pull's rest column to a rail
proc tie_rest {x net} {
    global p_bottom vdd_rail n_middle vss_rail
    if {$net eq "vdd"} {
        column $x $p_bottom [expr {[lindex $vdd_rail 1] - 0.25}]
    } else {
        column $x $n_middle [expr {[lindex $vss_rail 0] + 0.25}]
    }
}

# Draw the stage
set stage_width [pairs_width $stage_pairs]
if {$stage_width + 1.0 > $pitch} {
    error "the stage needs [format %.2f $stage_width] um, more than its pitch"
}
set first_gate [expr {round(50 * ($pitch - $stage_width)) / 100.0}]
cellname create delay_stage
load delay_stage
draw_rails $pitch [concat [dict keys $n_lines] [dict keys $p_lines]]
set stage_nets [join_channel [draw_pairs $stage_pairs $first_gate] $pitch {d q tap tapb rest}]
foreach {net y} [concat $n_lines $p_lines] {
    mark $net metal2 0 $y 1.0 [expr {$y + $track}] 1
}
mark vss metal1 0 {*}$vss_rail 1.0 1
mark vdd metal1 0 [lindex $vdd_rail 0] 1.0 [lindex $vdd_rail 1] 1

# Place the stages in two rows
# Stages 1 to 10 run left to right in the lower row and 11 to 20 left to right in
# the upper row, the order of the core's two switch banks.
set stages_x 5.1
set top [expr {2 * $height}]
set row_end [expr {$stages_x + $row_stages * $pitch}]
proc stage_frame {stage} {
    global stages_x pitch row_stages top
    set x [expr {$stages_x + (($stage - 1) % $row_stages) * $pitch}]
    if {$stage <= $row_stages} {
        return [list $x 0 1]
    }
    return [list $x $top -1]
}
cellname create delay_line
load delay_line
for {set stage 1} {$stage <= $stages} {incr stage} {
    set frame [stage_frame $stage]
    put_device delay_stage 0 0
    identify x$stage
}

# Tie each stage's rest and label its taps
lassign $pad_span pad_low pad_high
for {set stage 1} {$stage <= $stages} {incr stage} {
    set frame [stage_frame $stage]
    tie_rest [dict get $stage_nets rest] [expr {$stage in $rest_high ? "vdd" : "vss"}]
    foreach net $pads {
        set x [dict get $stage_nets $net]
        draw metal2 [expr {$x - 0.4}] $pad_low [expr {$x + 0.4}] $pad_high
        mark $net$stage metal2 [expr {$x - 0.4}] $pad_low [expr {$x - 0.2}] $pad_high 1
    }
}

# Draw the dummy load after stage 20
set frame [list $row_end $top -1]
set dummy_width [expr {ceil(2 * ([pairs_width $dummy_pairs] + 2.0)) / 2.0}]
draw_rails $dummy_width {ph1 muted ph1b mutedb}
set dummy_nets [join_channel [draw_pairs $dummy_pairs 1.0] $dummy_width {}]
tie_rest [dict get $dummy_nets vss] vss
mark vdd metal1 [expr {$dummy_width - 1.0}] [lindex $vdd_rail 0] $dummy_width [lindex $vdd_rail 1] 1
set line_right [expr {$row_end + $dummy_width}]

# Join the vss rails at the right end
set frame {0 0 1}
set strap_x [expr {$line_right + 0.6}]
lassign $vss_rail vss_low vss_high
rect metal1 $row_end $vss_low [expr {$strap_x + 0.13}] $vss_high
rect metal1 $line_right [expr {$top - $vss_high}] [expr {$strap_x + 0.13}] [expr {$top - $vss_low}]
column $strap_x $vss_low [expr {$top - $vss_low}]
label_on vss metal1 [expr {$strap_x - 0.13}] $vss_low [expr {$strap_x + 0.13}] [expr {$top - $vss_low}] 1

# Return q10 to stage 11
# Run q10 back on a track below the lower row's vss rail, away from the channel
# and the lines, because it switches while the masters hold n1.
set turn_x [expr {$row_end + 0.7}]
set hook_x [expr {$stages_x - 0.7}]
set upper_channel [expr {$top - $channel - $track}]
rect metal2 $row_end $channel [expr {$turn_x + 0.15}] [expr {$channel + $track}]
rect metal2 [expr {$turn_x - 0.15}] $return_track [expr {$turn_x + 0.15}] [expr {$channel + $track}]
rect metal2 [expr {$hook_x - 0.16}] $return_track [expr {$turn_x + 0.15}] [expr {$return_track + $track}]
column $hook_x [expr {$return_track - 0.02}] [expr {$upper_channel + $track + 0.02}]
land $hook_x $return_track
land $hook_x $upper_channel
rect metal2 [expr {$hook_x - 0.16}] $upper_channel $stages_x [expr {$upper_channel + $track}]

# Join the rows' lines at the left end
# The clock generator sits at this end, so every line is labelled here.
set jumper_x [expr {$hook_x - 0.3}]
foreach {net y} [concat $n_lines $p_lines] {
    set jumper_x [expr {$jumper_x - 0.6}]
    set upper_y [expr {$top - $y - $track}]
    rect metal2 [expr {$jumper_x - 0.16}] $y $stages_x [expr {$y + $track}]
    rect metal2 [expr {$jumper_x - 0.16}] $upper_y $stages_x [expr {$upper_y + $track}]
    column $jumper_x [expr {$y - 0.02}] [expr {$upper_y + $track + 0.02}]
    land $jumper_x $y
    land $jumper_x $upper_y
    label_on $net metal2 [expr {$jumper_x + 0.2}] $y $stages_x [expr {$y + $track}] 1
}

# Bring din in from the left edge
set left_edge [expr {$jumper_x - 0.66}]
rect metal2 $left_edge $channel $stages_x [expr {$channel + $track}]
label_on din metal2 $left_edge $channel [expr {$left_edge + 1.0}] [expr {$channel + $track}] 1

# Report the line
set right_edge [expr {$strap_x + 0.13}]
puts [format "delay line: %d stages in two rows of %d, stage pitch %.2f um" $stages $row_stages $pitch]
puts [format "delay line: %.1f um wide, %.1f um tall" [expr {$right_edge - $left_edge}] [expr {$top - $return_track}]]
puts [format "stage: %.2f um of devices in its %.2f um pitch, %.2f um tall" $stage_width $pitch $height]

# Write the layout
write_layout $output
quit -noprompt
