# Two-phase clock generator layout

set output build/layout/clock_gen.gds

# rows and channel in um
set track_pitch 0.46
set track_width 0.28
set track_gap 0.5
set row_n 1.75
set rail_height 0.9

source [file join [file dirname [file normalize [info script]]] draw.tcl]
work_in $output

# Devices of the shared logic, left to right
# Each line holds a device's group, row, left column, gate, right column, w and l.
# The columns are turned so that an n and a p column that meet in x carry one net.
set shared {
    delay  n cs   clk vss  0.42 0.6
    delay  n cd   cs  vss  0.42 0.15
    delay  p cs   clk vdd  0.84 0.15
    delay  p cd   cs  vdd  0.42 0.6
    enable n le   clk vss  0.42 0.15
    enable n le   cd  vss  0.42 0.15
    enable n leb  le  vss  0.42 0.15
    enable p vdd  clk r0   1.68 0.15
    enable p le   cd  r0   1.68 0.15
    enable p leb  le  vdd  0.84 0.15
    latch  n l2   l1  vss  0.42 0.15
    latch  n l3   l2  vss  0.42 0.15
    latch  n mute le  l1   0.42 0.15
    latch  n l1   leb l3   0.42 0.15
    latch  p l2   l1  vdd  0.84 0.15
    latch  p l3   l2  vdd  0.84 0.15
    latch  p mute leb l1   0.42 0.15
    latch  p l1   le  l3   0.42 0.15
    mute   n muted l2 vss  0.42 0.15
    mute   n mutedb l3 vss 0.42 0.15
    mute   p muted l2 vdd  0.84 0.15
    mute   p mutedb l3 vdd 0.84 0.15
    input  n ckb  cd  r1   0.84 0.15
    input  n r1   l2  vss  0.84 0.15
    input  p ckb  cd  vdd  0.84 0.15
    input  p vdd  l2  ckb  0.84 0.15
    buffer n ck   ckb vss  0.42 0.15
    buffer p ck   ckb vdd  0.84 0.15
}

# Devices of the phase 1 half, outer end first
# A strap takes its rail into the channel for the gates of the always-on pass gate.
set phase {
    nor    n a1   ckb vss  0.42 0.15
    nor    n a1   f2d vss  0.42 0.15
    nor    p vdd  ckb s1   1.68 0.15
    nor    p a1   f2d s1   1.68 0.15
    split  n c1   a1  vss  0.42 0.15
    split  n a1   vdd d1   0.42 0.15
    split  n -    vss -    strap -
    split  p c1   a1  vdd  0.84 0.15
    split  p -    vdd -    strap -
    split  p a1   vss d1   0.84 0.15
    end    n h1   f1  vss  0.42 0.15
    end    n f1d  h1  vss  0.42 0.4
    end    p h1   f1  vdd  0.42 0.4
    end    p f1d  h1  vdd  0.84 0.15
    sense  n f1   g1  m1   0.84 0.15
    sense  n m1   ph1b vss 0.84 0.15
    sense  n g1   ph1 vss  0.42 0.15
    sense  p f1   g1  vdd  0.84 0.15
    sense  p vdd  ph1b f1  0.84 0.15
    sense  p g1   ph1 vdd  0.84 0.15
    driver n ph1  c1  vss  1 0.15
    driver n ph1b d1  vss  1 0.15
    driver p ph1  c1  vdd  2 0.15
    driver p ph1b d1  vdd  2 0.15
}
set twins {a1 a2 s1 s2 c1 c2 d1 d2 h1 h2 f1 f2 g1 g2 m1 m2 f1d f2d f2d f1d ckb ck
    ph1 ph2 ph1b ph2b vdd1 vdd2 vss1 vss2}

# Fix the lowest tracks for the lines that must load both phases alike
# Each phase line runs between two lines that span it, and so do the two feedback
# lines above them, so that every line of a pair sees the same neighbours and the
# same crossings of drops.
set block {muted 0 ph1 1 ph1b 2 ph2b 3 ph2 4 mutedb 5 f1d 6 f2d 7 ck 8}
set inputs {clk mute}
set outputs {ph1 ph1b ph2 ph2b muted mutedb}

# Measure a device and find its columns
proc finger {l} {
    expr {$l + 0.29}
}
proc width {entry} {
    lassign $entry left gate right w l
    expr {$w eq "strap" ? 0.8 : [finger $l] + 1.3}
}
proc columns {x side entry} {
    lassign $entry left gate right w l
    if {$w eq "strap"} {
        return [list [list [expr {$x + $side * 0.4}] $gate]]
    }
    set first [expr {$x + $side * 0.7}]
    list [list [expr {$first - $side * 0.55}] $gate] [list $first $left] \
        [list [expr {$first + $side * [finger $l]}] $right]
}
proc on_rail {row column entry} {
    set net [lindex $entry [lindex {1 0 2} $column]]
    expr {[lindex $entry 3] ne "strap" && $column > 0 && $net eq [dict get {n vss p vdd} $row]}
}
proc key {net half} {
    expr {$net in {vdd vss} ? "$net$half" : $net}
}
proc twin {net} {
    if {[dict exists $::twins $net]} {
        return [dict get $::twins $net]
    }
    return $net
}

# Test a p device against the n columns of its group
# Two drops that meet in x must carry one net or stand a metal1 width and space
# apart, whatever tracks they reach.
proc clashes {x entry taken} {
    set index 0
    foreach column [columns $x 1 $entry] {
        lassign $column column_x net
        if {![on_rail p $index $entry]} {
            foreach other $taken {
                lassign $other other_x other_net
                set distance [expr {abs($column_x - $other_x)}]
                if {$distance < 0.4 && !($net eq $other_net && $distance < 0.005)} {
                    return 1
                }
            }
        }
        incr index
    }
    return 0
}

# Lay out groups from x and return the end
# The n devices of a group stand side by side, and each p device moves right until
# it clashes with none of them.
proc lay {table half x} {
    global items
    set groups {}
    foreach {group row left gate right w l} $table {
        dict lappend groups $group [list $row [list $left $gate $right $w $l]]
    }
    dict for {group devices} $groups {
        set taken {}
        set n_x $x
        foreach device [lsearch -all -inline -index 0 $devices n] {
            set entry [lindex $device 1]
            lappend items [list n $n_x 1 $half $entry]
            set index 0
            foreach column [columns $n_x 1 $entry] {
                if {![on_rail n $index $entry]} {
                    lappend taken $column
                }
                incr index
            }
            set n_x [expr {$n_x + [width $entry]}]
        }
        set p_x $x
        foreach device [lsearch -all -inline -index 0 $devices p] {
            set entry [lindex $device 1]
            while {[clashes $p_x $entry $taken]} {
                set p_x [expr {round($p_x * 200 + 10) / 200.0}]
            }
            lappend items [list p $p_x 1 $half $entry]
            set p_x [expr {$p_x + [width $entry]}]
        }
        set x [expr {max($n_x, $p_x)}]
    }
    return $x
}

# Place the shared logic and the phase 1 half
set items {}
set phase_start [lay $shared 0 0.5]
set axis [lay $phase 1 $phase_start]
set right_edge [expr {2 * $axis - $phase_start + 0.5}]

# Mirror the phase 1 half into the phase 2 half
# The drivers of both halves meet at the axis, and the shared logic stays at the left
# edge where clk and mute enter, so the axis lies right of the cell's middle.
foreach item [lsearch -all -inline -index 3 $items 1] {
    lassign $item row x side half entry
    lassign $entry left gate right w l
    lappend items [list $row [expr {2 * $axis - $x}] -1 2 [list [twin $left] [twin $gate] [twin $right] $w $l]]
}
puts "clock_gen: [llength $items] places, phase axis at [format %.2f $axis] um"

# Span the tracks
set spans {}
foreach item $items {
    lassign $item row x side half entry
    set index 0
    foreach column [columns $x $side $entry] {
        lassign $column column_x net
        if {![on_rail $row $index $entry]} {
            set name [key $net $half]
            set low [expr {$column_x - 0.3}]
            set high [expr {$column_x + 0.3}]
            if {[dict exists $spans $name]} {
                lassign [dict get $spans $name] old_low old_high
                set low [expr {min($low, $old_low)}]
                set high [expr {max($high, $old_high)}]
            }
            dict set spans $name [list $low $high]
        }
        incr index
    }
}
foreach net $inputs {
    dict set spans $net [list 0 [lindex [dict get $spans $net] 1]]
}
set phase_low [tcl::mathfunc::min {*}[lmap net {ph1 ph1b ph2 ph2b} {lindex [dict get $spans $net] 0}]]
foreach net $outputs {
    set low [lindex [dict get $spans $net] 0]
    if {$net ni {muted mutedb}} {
        set low $phase_low
    }
    dict set spans $net [list $low $right_edge]
}

# Pack the tracks
# A net of the phase 1 half shares its track with its phase 2 twin where they do not
# meet, so that the halves stay mirror images in the channel too.
proc overlap {a b} {
    expr {[lindex $a 0] < [lindex $b 1] + $::track_gap && [lindex $b 0] < [lindex $a 1] + $::track_gap}
}
set slot {}
set used {}
dict for {net index} $block {
    dict set slot $net $index
    dict lappend used $index [dict get $spans $net]
}
set groups {}
set grouped {}
dict for {net span} $spans {
    if {[dict exists $slot $net] || $net in $grouped} {
        continue
    }
    set members [list $net]
    set other [twin $net]
    if {$other ne $net && [dict exists $spans $other] && ![overlap $span [dict get $spans $other]]} {
        lappend members $other
    }
    lappend grouped {*}$members
    set low [tcl::mathfunc::min {*}[lmap member $members {lindex [dict get $spans $member] 0}]]
    lappend groups [list $low $members]
}
foreach group [lsort -real -index 0 $groups] {
    set members [lindex $group 1]
    for {set index 0} {1} {incr index} {
        set free 1
        foreach member $members {
            foreach span [expr {[dict exists $used $index] ? [dict get $used $index] : {}}] {
                if {[overlap [dict get $spans $member] $span]} {
                    set free 0
                }
            }
        }
        if {$free} {
            break
        }
    }
    foreach member $members {
        dict set slot $member $index
        dict lappend used $index [dict get $spans $member]
    }
}
set tracks [expr {[tcl::mathfunc::max {*}[dict values $slot]] + 1}]
puts "clock_gen: [dict size $slot] nets on $tracks tracks"

# Stack the rows
set channel_base [expr {$row_n + 0.5 + 0.36 + 0.45}]
set channel_top [expr {$channel_base + ($tracks - 1) * $track_pitch + $track_width}]
set row_p [expr {$channel_top + 0.45 + 1.405}]
set vdd_rail [expr {$row_p + 1.35}]
set top [expr {$vdd_rail + $rail_height}]

# Reach the tracks and the rails
proc track_y {net} {
    expr {$::channel_base + [dict get $::slot $net] * $::track_pitch}
}
proc drop {x from net} {
    set y [track_y $net]
    if {$y > $from} {
        rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$y + 0.3}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.02}] [expr {$x + 0.13}] $from
    }
    via1 $x [expr {$y + 0.01}]
}
proc to_rail {x from row} {
    if {$row eq "n"} {
        rect metal1 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] $from
    } else {
        rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$::vdd_rail + 0.5}]
    }
}
proc span_rect {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

cellname create clock_gen
load clock_gen

# Draw the devices and drop their columns
set cells {}
set count 0
foreach item $items {
    lassign $item row x side half entry
    lassign $entry left gate right w l
    if {$w eq "strap"} {
        set from [expr {$row eq "n" ? 0.4 : $vdd_rail + 0.5}]
        drop [expr {$x + $side * 0.4}] $from [key $gate $half]
        continue
    }
    set type [expr {$row eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set middle [expr {$row eq "n" ? $row_n : $row_p}]
    set key $type/$w/$l
    if {![dict exists $cells $key]} {
        dict set cells $key [device $type w $w l $l nf 1 guard 0 topc 1 botc 1 viagate 0]
    }
    lassign [columns $x $side $entry] gate_column left_column right_column
    set join [lindex $gate_column 0]
    set first [lindex $left_column 0]
    place [dict get $cells $key] [expr {$first + $side * [finger $l] / 2}] $middle
    incr count

    # Join the gates on local interconnect towards the channel
    set contact_gap [expr {$row eq "n" ? 0.19 : 0.235}]
    set top_bar [expr {$middle + $w / 2.0 + $contact_gap}]
    set bottom_bar [expr {$middle - $w / 2.0 - $contact_gap - 0.17}]
    foreach bar [list $top_bar $bottom_bar] {
        span_rect li [expr {$join - $side * 0.085}] $bar [expr {$first + $side * ([finger $l] - 0.1)}] [expr {$bar + 0.17}]
    }
    rect li [expr {$join - 0.085}] $bottom_bar [expr {$join + 0.085}] [expr {$top_bar + 0.17}]
    if {$row eq "n"} {
        rect mcon [expr {$join - 0.085}] $top_bar [expr {$join + 0.085}] [expr {$top_bar + 0.17}]
        drop $join [expr {$top_bar - 0.06}] [key $gate $half]
    } else {
        rect mcon [expr {$join - 0.085}] $bottom_bar [expr {$join + 0.085}] [expr {$bottom_bar + 0.17}]
        drop $join [expr {$bottom_bar + 0.23}] [key $gate $half]
    }

    # Drop the source and drain columns
    foreach column [list $left_column $right_column] index {1 2} {
        lassign $column column_x net
        if {[on_rail $row $index $entry]} {
            to_rail $column_x $middle $row
        } else {
            drop $column_x $middle [key $net $half]
        }
    }
}
if {$count != 72} {
    error "$count devices drawn, not the 72 of the schematic"
}

# Run the tracks and label the pins at the edges
dict for {net span} $spans {
    lassign $span low high
    set y [track_y $net]
    rect metal2 $low $y $high [expr {$y + $track_width}]
}
foreach net $inputs {
    set y [track_y $net]
    label_on $net metal2 0 $y 0.5 [expr {$y + $track_width}] 1
}
set heights {}
foreach net $outputs {
    set y [track_y $net]
    label_on $net metal2 [expr {$right_edge - 0.5}] $y $right_edge [expr {$y + $track_width}] 1
    lappend heights [format "%s %.2f" $net $y]
}
puts "clock_gen: output tracks at the right edge, bottoms at [join $heights {, }] um"

# Run the rails over their ties
# Both rows lie within 3 um of a continuous tie, well inside the 15 um of the
# latch-up rules.
set well_bottom [expr {$row_p - 1.6}]
rect nwell 0 $well_bottom $right_edge $top
foreach {net rail tap contact} [list vss 0 psd psc vdd $vdd_rail nsd nsc] {
    rect metal1 0 $rail $right_edge [expr {$rail + $rail_height}]
    rect $tap 0.3 [expr {$rail + 0.25}] [expr {$right_edge - 0.3}] [expr {$rail + 0.65}]
    rect li 0.3 [expr {$rail + 0.285}] [expr {$right_edge - 0.3}] [expr {$rail + 0.615}]
    for {set x 0.6} {$x < $right_edge - 0.5} {set x [expr {$x + 0.8}]} {
        rect $contact [expr {$x - 0.085}] [expr {$rail + 0.365}] [expr {$x + 0.085}] [expr {$rail + 0.535}]
        rect mcon [expr {$x - 0.085}] [expr {$rail + 0.365}] [expr {$x + 0.085}] [expr {$rail + 0.535}]
    }
    label_on $net metal1 0 $rail $right_edge [expr {$rail + $rail_height}] 1
}

# Report the size
puts [format "clock_gen: %d devices, %.2f um wide, %.2f um tall" $count $right_edge $top]

# Write the layout
write_layout $output
quit -noprompt
