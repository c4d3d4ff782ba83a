# Matched current core layout

# taps, mirror and trim
set coefficients {3 6 10 15 21 28 36 42 46 48 48 46 42 36 28 21 15 10 6 3}
set units_per_coefficient 5
set reference_units 251
set trim_bits 7
set tail_rows 6
set ring 2
set bank_taps 10
set output build/layout/dac_core.gds

# pitches and rules in um
set pitch 0.8
set stripe 63.0
set gates {{0.3 20.3} {21.5 41.5} {42.7 62.7}}
set tie_spacing 33
set bus_pitch 0.46
set bus_width 0.28
set finger_pitch 0.79

source [file join [file dirname [file normalize [info script]]] draw.tcl]
work_in $output
set cell_top dac_core

# Draw the unit and the dummy
# The kit's generator contacts the diffusion between fingers, so the three series
# fingers of one unit are painted here on one uncontacted stripe. A dummy has its
# inner diffusions contacted as well, under the vss strips that cross the finger
# gaps, so that all its fingers have drain and source on vss and LVS drops them.
set gaps {}
foreach lower [lrange $gates 0 end-1] upper [lrange $gates 1 end] {
    lappend gaps [expr {([lindex $lower 1] + [lindex $upper 0]) / 2.0}]
}
foreach {cell inner} [list mirror_unit {} dummy_unit $gaps] {
    cellname create $cell
    load $cell
    rect ndiff 0.15 0 0.65 $stripe
    foreach gate $gates {
        lassign $gate y1 y2
        rect poly 0 $y1 0.8 $y2
        rect nfet 0.15 $y1 0.65 $y2
    }
    foreach {y1 y2 li1 li2 m1 m2} {0.065 0.235 -0.15 0.315 -0.2 0.295 62.765 62.935 62.685 63.15 62.705 63.2} {
        rect li 0.315 $li1 0.485 $li2
        rect ndc 0.315 $y1 0.485 $y2
        rect mcon 0.315 $y1 0.485 $y2
        rect metal1 0.27 $m1 0.53 $m2
    }
    foreach gap_y $inner {
        rect li 0.315 [expr {$gap_y - 0.165}] 0.485 [expr {$gap_y + 0.165}]
        rect ndc 0.315 [expr {$gap_y - 0.085}] 0.485 [expr {$gap_y + 0.085}]
        rect mcon 0.315 [expr {$gap_y - 0.085}] 0.485 [expr {$gap_y + 0.085}]
    }
    save $cell
}

# Seat the units for matching
# Every tail and M_ref is spread point-symmetric about the centre of the trim row.
# The half is rows 1 up to the trim row, with the trim row's outer places left of
# its trim groups, taken column by column. Each net takes places at equal steps
# along the half, and the other half repeats it turned about the centre. The odd
# unit of a net pairs with another net's next to the centre column, the smaller
# net's in the row below the trim row, which lies nearer the centre than the row
# above. Trim bit 0 sits on the centre column and every other bit in two groups
# mirrored about it, the largest outermost, with two empty places between groups
# for the poly cut and the gate contacts. A dummy row closes the array at the top
# and at the bottom, dummy columns close every row, and dummies fill what is left.

# Count the units of every net
set tails {}
set tap 0
foreach coefficient $coefficients {
    incr tap
    dict set tails drain$tap [expr {$units_per_coefficient * $coefficient}]
}
dict set tails iref $reference_units

# Pair the odd units
set pairs {}
set singles {}
dict for {net count} $tails {
    dict set pairs $net [expr {$count / 2}]
    if {$count % 2} {
        lappend singles $net
    }
}
set singles [lsort -command {apply {{a b} {
    expr {[dict get $::tails $a] - [dict get $::tails $b]}
}}} $singles]
if {[llength $singles] % 2} {
    lappend singles vss
}
set odd_pairs [expr {[llength $singles] / 2}]
set lower [lrange $singles 0 $odd_pairs-1]
set upper [lrange $singles $odd_pairs end]

# Size the rows
set half_rows [expr {$tail_rows / 2}]
set rows [expr {$tail_rows + 3}]
set trim_row [expr {$half_rows + 1}]
set pair_total [expr {[llength $lower] + [tcl::mathop::+ {*}[dict values $pairs]]}]
set trim_width [expr {(1 << $trim_bits) - 1 + 4 * $trim_bits}]
set columns [expr {$trim_width + 2 * $ring}]
proc half_places {columns} {
    global half_rows ring trim_width
    expr {$half_rows * ($columns - 2 * $ring) + ($columns - $trim_width) / 2 - $ring}
}
while {[half_places $columns] < $pair_total} {
    incr columns 2
}
set side [expr {($columns - $trim_width) / 2}]
set middle [expr {($columns - 1) / 2}]
dict set pairs vss [expr {[half_places $columns] - $pair_total}]
for {set row 0} {$row < $rows} {incr row} {
    set slots($row) [lrepeat $columns vss]
}

# Order the half
set half {}
for {set column $ring} {$column < $columns - $ring} {incr column} {
    for {set row 1} {$row <= $half_rows} {incr row} {
        lappend half [list $row $column]
    }
    if {$column < $side} {
        lappend half [list $trim_row $column]
    }
}
set placed {}
proc put {row column net {twin_net ""}} {
    global slots rows columns placed
    if {$twin_net eq ""} {
        set twin_net $net
    }
    set twin_row [expr {$rows - 1 - $row}]
    set twin_column [expr {$columns - 1 - $column}]
    lset slots($row) $column $net
    lset slots($twin_row) $twin_column $twin_net
    lappend placed [list $net $row $column] [list $twin_net $twin_row $twin_column]
}

# Seat the odd units
set nearest [lsort -command {apply {{a b} {
    expr {abs([lindex $a 1] - $::middle) - abs([lindex $b 1] - $::middle)}
}}} [lsearch -all -inline -index 0 $half $half_rows]]
foreach first $lower second $upper place_at [lrange $nearest 0 [llength $lower]-1] {
    put {*}$place_at $first $second
    set half [lsearch -all -inline -not -exact $half $place_at]
}

# Spread the pairs
set wanted {}
set length [llength $half]
dict for {net count} $pairs {
    for {set index 0} {$index < $count} {incr index} {
        lappend wanted [list [expr {($index + 0.5) * $length / double($count)}] $net]
    }
}
foreach entry [lsort -real -index 0 $wanted] place_at $half {
    put {*}$place_at [lindex $entry 1]
}

# Group the trim units
set left {}
set right {gate0 1}
for {set bit 1} {$bit < $trim_bits} {incr bit} {
    set left [linsert $left 0 gate$bit [expr {1 << ($bit - 1)}]]
    lappend right gate$bit [expr {1 << ($bit - 1)}]
}
set groups {}
set column 0
foreach {net count} [list iref $side {*}$left {*}$right iref $side] {
    lappend groups [list $net $column [expr {$column + $count}]]
    if {$net ne "iref"} {
        for {set index 0} {$index < $count} {incr index} {
            lset slots($trim_row) [expr {$column + $index}] iref
        }
    }
    incr column $count
    if {$column < $columns} {
        lset slots($trim_row) $column {}
        lset slots($trim_row) [expr {$column + 1}] {}
        incr column 2
    }
}

# Lay out rows, rails and channels
# Rows alternate their drains down and up, the trim row's up, so that two rows
# share either a channel or a rail. Rows facing down sit half a pitch right, so the
# stubs of two rows that share a channel interleave at 0.14 um.
proc faces_down {row} {
    expr {($row + $::trim_row) % 2 == 1}
}
proc row_nets {row} {
    global slots groups trim_row
    set nets [lsearch -all -inline -not -exact [lsort -unique $slots($row)] {}]
    if {$row == $trim_row} {
        foreach group $groups {
            lappend nets [lindex $group 0]
        }
    }
    return $nets
}
proc bus_order {nets} {
    set order {vss iref}
    foreach prefix {gate drain} {
        set found {}
        foreach net $nets {
            if {[regexp "^${prefix}(\[0-9\]+)\$" $net -> number]} {
                lappend found $number
            }
        }
        foreach number [lsort -integer -unique $found] {
            lappend order $prefix$number
        }
    }
    return $order
}
proc open_channel {row nets} {
    global channel y bus_pitch
    set order [bus_order $nets]
    set channel($row) [list $y $order]
    set y [expr {$y + 0.4 + [llength $order] * $bus_pitch + 0.22}]
}

set y 0
set rails {}
for {set row 0} {$row < $rows} {incr row} {
    if {[faces_down $row]} {
        set nets [row_nets $row]
        if {$row > 0} {
            set nets [concat $nets [row_nets [expr {$row - 1}]]]
        }
        open_channel $row $nets
        set base($row) $y
        set y [expr {$y + $stripe}]
        lappend rails $y
        set y [expr {$y + 1.1}]
        continue
    }
    if {$row == 0} {
        lappend rails $y
        set y [expr {$y + 1.1}]
    }
    set base($row) $y
    set y [expr {$y + $stripe}]
    if {$row == $rows - 1} {
        open_channel $rows [row_nets $row]
    }
}
set top [expr {[faces_down [expr {$rows - 1}]] ? [lindex $rails end] + 1.0 : $y}]

# Insert tie columns
# Every finger gap must lie within 15 um of a substrate tie (LU.2), so a column of
# ties stands at both row ends and every 33 places out from the centre.
set ties [list -0.5 [expr {$columns - 0.5}]]
for {set offset 16.5} {$offset < $middle} {set offset [expr {$offset + $tie_spacing}]} {
    lappend ties [expr {$middle + $offset}] [expr {$middle - $offset}]
}
set ties [lsort -real $ties]
proc ties_before {column} {
    set count 0
    foreach tie $::ties {
        if {$tie < $column} {
            incr count
        }
    }
    return $count
}

set x0 0.0
set places [expr {$columns + [llength $ties]}]
set row_end [expr {$x0 + $places * $pitch}]
set right_bar [expr {$row_end + 0.6}]
set vss_left [expr {$right_bar + 1.3}]
set vss_right [expr {$vss_left + 1.2}]
set iref_left [expr {$x0 - 1.2}]
set iref_right [expr {$x0 - 0.1}]

proc slot_x {row column} {
    global x0 pitch
    expr {$x0 + ($column + [ties_before $column]) * $pitch + ([faces_down $row] ? $pitch / 2 : 0)}
}
proc bus_y {row net} {
    global channel bus_pitch
    set channel_row [expr {[faces_down $row] ? $row : $row + 1}]
    lassign $channel($channel_row) start order
    set index [lsearch -exact $order $net]
    if {$index < 0} {
        error "no $net bus next to row $row"
    }
    expr {$start + 0.4 + $index * $bus_pitch}
}

cellname create $cell_top
load $cell_top

# Place the units and drop their stubs
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [slot_x $row $column]
        set net [lindex $slots($row) $column]
        if {$net eq ""} {
            continue
        }
        set bus [bus_y $row $net]
        set unit [expr {$net eq "vss" ? "dummy_unit" : "mirror_unit"}]
        if {[faces_down $row]} {
            place $unit $x [expr {$base($row) + $stripe}] v
            rect metal1 [expr {$x + 0.27}] [expr {$bus - 0.02}] [expr {$x + 0.53}] $base($row)
        } else {
            place $unit $x $base($row)
            rect metal1 [expr {$x + 0.27}] [expr {$base($row) + $stripe}] [expr {$x + 0.53}] [expr {$bus + 0.3}]
        }
        via1 [expr {$x + 0.4}] [expr {$bus + 0.01}]
    }
}

# Draw the gate-line bars at the row ends
proc gate_ranges {row} {
    global base stripe gates
    set ranges {}
    foreach gate $gates {
        lassign $gate y1 y2
        if {[faces_down $row]} {
            lappend ranges [list [expr {$base($row) + $stripe - $y2}] [expr {$base($row) + $stripe - $y1}]]
        } else {
            lappend ranges [list [expr {$base($row) + $y1}] [expr {$base($row) + $y2}]]
        }
    }
    return [lsort -real -index 0 $ranges]
}
for {set row 0} {$row < $rows} {incr row} {
    if {$row == $trim_row} {
        continue
    }
    set ranges [gate_ranges $row]
    set first [slot_x $row 0]
    set last [slot_x $row $columns]
    set bottom [lindex $ranges 0 0]
    set upper [lindex $ranges end 1]
    rect poly [expr {$x0 - 1.2}] $bottom [expr {$x0 - 0.2}] $upper
    rect poly $right_bar $bottom [expr {$right_bar + 1.0}] $upper
    foreach range $ranges {
        lassign $range y1 y2
        rect poly [expr {$x0 - 0.2}] $y1 $first $y2
        rect poly $last $y1 $right_bar $y2
        rect poly $first $y1 $last $y2
        set middle_y [expr {($y1 + $y2) / 2}]
        rect li [expr {$x0 - 0.785}] [expr {$middle_y - 0.165}] [expr {$x0 - 0.615}] [expr {$middle_y + 0.165}]
        rect pc [expr {$x0 - 0.785}] [expr {$middle_y - 0.085}] [expr {$x0 - 0.615}] [expr {$middle_y + 0.085}]
        rect mcon [expr {$x0 - 0.785}] [expr {$middle_y - 0.085}] [expr {$x0 - 0.615}] [expr {$middle_y + 0.085}]
    }
}

# Cut the trim row's poly per group and contact the inner ends
set trim_gate_top [expr {$base($trim_row) + [lindex $gates end 1]}]
set blocked_ties {}
foreach group $groups {
    lassign $group net first last
    set left_x [slot_x $trim_row $first]
    set right_x [expr {[slot_x $trim_row [expr {$last - 1}]] + $pitch}]
    foreach range [gate_ranges $trim_row] {
        lassign $range y1 y2
        rect poly $left_x $y1 $right_x $y2
    }
    foreach tie $ties {
        if {($first > 0 && $tie == $first - 0.5) || ($last < $columns && $tie == $last - 0.5)} {
            lappend blocked_ties $tie
        }
    }
    foreach {bar_left inner} [list [expr {$left_x - 0.6}] [expr {$first > 0}] [expr {$right_x + 0.2}] [expr {$last < $columns}]] {
        if {!$inner} {
            continue
        }
        foreach range [gate_ranges $trim_row] {
            lassign $range y1 y2
            rect poly [expr {min($bar_left, $left_x)}] $y1 [expr {max($bar_left + 0.4, $right_x)}] $y2
        }
        rect poly $bar_left [expr {$base($trim_row) + 0.3}] [expr {$bar_left + 0.4}] $trim_gate_top
        set centre [expr {$bar_left + 0.2}]
        set contact_y [expr {$trim_gate_top - 0.4}]
        rect li [expr {$centre - 0.085}] [expr {$contact_y - 0.08}] [expr {$centre + 0.085}] [expr {$contact_y + 0.25}]
        rect pc [expr {$centre - 0.085}] $contact_y [expr {$centre + 0.085}] [expr {$contact_y + 0.17}]
        rect mcon [expr {$centre - 0.085}] $contact_y [expr {$centre + 0.085}] [expr {$contact_y + 0.17}]
        set bus [bus_y $trim_row $net]
        rect metal1 [expr {$centre - 0.13}] [expr {$contact_y - 0.06}] [expr {$centre + 0.13}] [expr {$bus + 0.3}]
        via1 $centre [expr {$bus + 0.01}]
    }
}

# Run the source rails with their substrate ties
foreach y $rails {
    set rail_top [expr {min($y + 1.4, $top)}]
    rect metal1 [expr {$x0 + 0.2}] [expr {$y - 0.3}] $vss_right $rail_top
    rect psd [expr {$x0 + 0.1}] [expr {$y + 0.35}] [expr {$row_end + 0.3}] [expr {$y + 0.75}]
    rect li [expr {$x0 + 0.1}] [expr {$y + 0.385}] [expr {$row_end + 0.3}] [expr {$y + 0.715}]
    for {set place 0} {$place < $places} {incr place} {
        set x [expr {$x0 + $place * $pitch}]
        rect psc [expr {$x + 0.315}] [expr {$y + 0.465}] [expr {$x + 0.485}] [expr {$y + 0.635}]
        rect mcon [expr {$x + 0.315}] [expr {$y + 0.465}] [expr {$x + 0.485}] [expr {$y + 0.635}]
    }
}

# Tie the finger gaps in the tie columns
foreach tie $ties {
    set place [expr {int($tie + 0.5) + [ties_before $tie]}]
    for {set row 0} {$row < $rows} {incr row} {
        if {$row == $trim_row && $tie in $blocked_ties} {
            continue
        }
        set x [expr {$x0 + $place * $pitch + ([faces_down $row] ? $pitch / 2 : 0)}]
        foreach range [lrange [gate_ranges $row] 0 end-1] next [lrange [gate_ranges $row] 1 end] {
            set y1 [expr {[lindex $range 1] + 0.2}]
            set y2 [expr {[lindex $next 0] - 0.2}]
            set middle_y [expr {($y1 + $y2) / 2}]
            rect psd [expr {$x + 0.15}] $y1 [expr {$x + 0.65}] $y2
            rect li [expr {$x + 0.315}] [expr {$middle_y - 0.2}] [expr {$x + 0.485}] [expr {$middle_y + 0.2}]
            rect psc [expr {$x + 0.315}] [expr {$middle_y - 0.085}] [expr {$x + 0.485}] [expr {$middle_y + 0.085}]
            rect mcon [expr {$x + 0.315}] [expr {$middle_y - 0.085}] [expr {$x + 0.485}] [expr {$middle_y + 0.085}]
        }
    }
}
for {set row 0} {$row < $rows} {incr row} {
    foreach range [lrange [gate_ranges $row] 0 end-1] next [lrange [gate_ranges $row] 1 end] {
        set middle_y [expr {([lindex $range 1] + [lindex $next 0]) / 2}]
        rect metal1 [expr {$x0 + 0.2}] [expr {$middle_y - 0.25}] $vss_right [expr {$middle_y + 0.25}]
    }
}

# Tie the channels next to the drains
foreach row [array names channel] {
    if {$row == 0} {
        continue
    }
    set y [expr {$base([expr {$row - 1}]) + $stripe}]
    rect psd [expr {$x0 + 0.1}] [expr {$y + 0.35}] [expr {$row_end + 0.3}] [expr {$y + 0.75}]
    rect li [expr {$x0 + 0.1}] [expr {$y + 0.385}] [expr {$vss_left + 0.5}] [expr {$y + 0.715}]
    rect mcon [expr {$vss_left + 0.2}] [expr {$y + 0.465}] [expr {$vss_left + 0.37}] [expr {$y + 0.635}]
    for {set place 0} {$place < $places} {incr place} {
        set x [expr {$x0 + $place * $pitch}]
        rect psc [expr {$x + 0.315}] [expr {$y + 0.465}] [expr {$x + 0.485}] [expr {$y + 0.635}]
    }
}

# Run the channel buses
set gate_reach {}
for {set bit 0} {$bit < $trim_bits} {incr bit} {
    dict set gate_reach gate$bit [expr {$x0 - 2.0 - $bit * 0.9}]
}
foreach row [lsort -integer [array names channel]] {
    lassign $channel($row) start order
    foreach net $order {
        set y [bus_y $row $net]
        set left $iref_left
        if {[dict exists $gate_reach $net]} {
            set left [expr {[dict get $gate_reach $net] - 0.3}]
        }
        rect metal2 $left $y $vss_right [expr {$y + $bus_width}]
        if {$net eq "vss"} {
            via1 [expr {$vss_left + 0.6}] [expr {$y + 0.01}]
        } elseif {$net eq "iref"} {
            via1 [expr {$iref_left + 0.5}] [expr {$y + 0.01}]
        }
        if {[regexp {^(drain|gate)[0-9]+$} $net]} {
            label_on $net metal2 $vss_left $y $vss_right [expr {$y + $bus_width}]
        }
    }
}

# Run the gate-line column
rect metal1 $iref_left -0.3 $iref_right $top
label_on iref metal1 $iref_left -0.3 $iref_right $top 1

# Place the switch pairs under the array
# Ten pairs stand in each bank, the banks one under the other, because one row of
# all twenty is wider than the array. Each pair sits under the middle of its drain
# strap. Both devices share the strap of their tail between them, the outputs run
# on the outer straps, and the banks' output straps join on metal3 at the left.
set bank_pitch 5.2
set banks [expr {([llength $coefficients] + $bank_taps - 1) / $bank_taps}]
set switch_bottom [expr {-1.0 - $banks * $bank_pitch - 0.05}]
set strap_xs {}
set tap 0
foreach coefficient $coefficients {
    set bank [expr {$tap / $bank_taps}]
    if {$tap % $bank_taps == 0} {
        set x [expr {$x0 + 0.5}]
    }
    incr tap
    set on_y [expr {-2.0 - $bank * $bank_pitch}]
    set off_y [expr {$on_y - 2.6}]
    set strap_outn [list [expr {$on_y - 0.9}] [expr {$on_y - 0.58}]]
    set strap_drain [list [expr {$on_y - 1.46}] [expr {$on_y - 1.14}]]
    set strap_outp [list [expr {$on_y - 2.02}] [expr {$on_y - 1.7}]]
    set outputs($bank) [list $strap_outn $strap_outp]
    set switch [device nfet_01v8 w 0.42 l 0.5 nf $coefficient guard 0 topc 1 botc 0]
    set width [expr {$coefficient * $finger_pitch}]
    set centre [expr {$x + $width / 2.0}]
    place $switch $centre $on_y
    place $switch $centre $off_y v
    set first [expr {$centre - $width / 2.0}]
    for {set column 0} {$column <= $coefficient} {incr column} {
        set column_x [expr {$first + $column * $finger_pitch}]
        if {$column % 2 == 0} {
            rect metal1 [expr {$column_x - 0.13}] [expr {[lindex $strap_outn 0] - 0.03}] [expr {$column_x + 0.13}] $on_y
            via1 $column_x [expr {[lindex $strap_outn 0] + 0.03}]
            rect metal1 [expr {$column_x - 0.13}] $off_y [expr {$column_x + 0.13}] [expr {[lindex $strap_outp 1] + 0.03}]
            via1 $column_x [expr {[lindex $strap_outp 0] + 0.03}]
        } else {
            rect metal1 [expr {$column_x - 0.13}] $off_y [expr {$column_x + 0.13}] $on_y
            via1 $column_x [expr {[lindex $strap_drain 0] + 0.03}]
        }
    }
    rect metal1 [expr {$first + 0.145}] [expr {$on_y + 0.37}] [expr {$first + $width - 0.145}] [expr {$on_y + 0.6}]
    rect metal1 [expr {$first + 0.145}] [expr {$off_y - 0.6}] [expr {$first + $width - 0.145}] [expr {$off_y - 0.37}]
    label_on tap$tap metal1 [expr {$first + 0.145}] [expr {$on_y + 0.37}] [expr {$first + $width - 0.145}] [expr {$on_y + 0.6}] 1
    label_on tapb$tap metal1 [expr {$first + 0.145}] [expr {$off_y - 0.6}] [expr {$first + $width - 0.145}] [expr {$off_y - 0.37}] 1
    rect metal2 [expr {$first - 0.2}] [lindex $strap_drain 0] [expr {$first + $width + 0.2}] [lindex $strap_drain 1]

    # Drop the drain strap over the array
    # A lower bank's strap passes the banks above it, so no two straps may come
    # closer than the width of one and its spacing.
    foreach other $strap_xs {
        if {abs($other - $centre) < 0.8} {
            error "drain straps at $other and $centre um are too close"
        }
    }
    lappend strap_xs $centre
    set strap_top [lindex $strap_drain 0]
    foreach row [array names channel] {
        lassign $channel($row) start order
        if {"drain$tap" in $order} {
            set bus [bus_y $row drain$tap]
            via2 $centre $bus
            set strap_top [expr {max($strap_top, $bus + 0.38)}]
        }
    }
    rect metal3 [expr {$centre - 0.2}] [expr {[lindex $strap_drain 0] - 0.05}] [expr {$centre + 0.2}] $strap_top
    via2 $centre [expr {[lindex $strap_drain 0] + 0.02}]
    set x [expr {$x + $width + 1.6}]
    if {$x > $row_end} {
        error "switch bank [expr {$bank + 1}] runs past the array at $x um"
    }
}

# Join the banks' output straps
foreach net {outn outp} joint_x [list [expr {$x0 - 0.5}] [expr {$x0 - 1.3}]] index {0 1} {
    for {set bank 0} {$bank < $banks} {incr bank} {
        lassign [lindex $outputs($bank) $index] y1 y2
        rect metal2 [expr {$joint_x - 0.2}] $y1 [expr {$row_end - 1.0}] $y2
        via2 $joint_x [expr {$y1 + 0.02}]
    }
    set joint_top [expr {[lindex $outputs(0) $index 0] + 0.35}]
    set joint_bottom [expr {[lindex $outputs([expr {$banks - 1}]) $index 0] - 0.05}]
    rect metal3 [expr {$joint_x - 0.2}] $joint_bottom [expr {$joint_x + 0.2}] $joint_top
    lassign [lindex $outputs(0) $index] y1 y2
    label_on $net metal2 [expr {$x0 + 0.2}] $y1 [expr {$x0 + 1.0}] $y2 1
}

# Build the trim switches and inverters at the left end
# Every bit is one slice of devices over seven tracks. Gate bars are local
# interconnect, so the source and drain columns can drop through them to the
# tracks. The pass pfets get an n-well of their own on iref, tied at both ends
# because the 32 fingers span more than the 15 um that LU.3 allows from one tie.
set tracks {vss vdd iref trim bar true gate}
set slice_devices {
    {invert nfet_01v8 0.42 1 vss bar trim}
    {buffer nfet_01v8 0.42 1 vss true bar}
    {clamp nfet_01v8 1 1 vss gate bar}
    {pass nfet_01v8 8 1 gate iref true}
    {well vdd}
    {invert pfet_01v8 0.84 1 vdd bar trim}
    {buffer pfet_01v8 0.84 1 vdd true bar}
    {well iref}
    {pass pfet_01v8 8 32 gate iref bar}
    {tie iref}
}
set slice_height 14.0
set block_right [expr {$x0 - 2.5 - $trim_bits * 0.9}]
set block_left [expr {$block_right - 40.0}]
set slice_base [expr {[lindex $channel([expr {$trim_row + 1}]) 0] - 1.0 - $trim_bits * $slice_height}]

proc track_y {slice net} {
    expr {$slice + [lsearch -exact $::tracks $net] * $::bus_pitch}
}
proc drop {x from slice net} {
    set y [track_y $slice $net]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.02}] [expr {$x + 0.13}] $from
    via1 $x [expr {$y + 0.01}]
}
proc tie {x y slice net type contact} {
    rect $type $x $y [expr {$x + 0.5}] [expr {$y + 1.0}]
    rect li [expr {$x + 0.165}] [expr {$y + 0.3}] [expr {$x + 0.335}] [expr {$y + 0.7}]
    rect $contact [expr {$x + 0.165}] [expr {$y + 0.415}] [expr {$x + 0.335}] [expr {$y + 0.585}]
    rect mcon [expr {$x + 0.165}] [expr {$y + 0.415}] [expr {$x + 0.335}] [expr {$y + 0.585}]
    drop [expr {$x + 0.25}] [expr {$y + 0.645}] $slice $net
}

set cells {}
for {set bit 0} {$bit < $trim_bits} {incr bit} {
    set slice [expr {$slice_base + $bit * $slice_height}]
    set device_y [expr {$slice + [llength $tracks] * $bus_pitch + 1.2}]
    foreach net $tracks {
        set y [track_y $slice $net]
        set right $block_right
        if {$net eq "gate"} {
            set right [expr {[dict get $gate_reach gate$bit] + 0.3}]
        }
        rect metal2 $block_left $y $right [expr {$y + $bus_width}]
    }
    set x [expr {$block_left + 2.0}]
    tie $x $device_y $slice vss psd psc
    set x [expr {$x + 1.2}]
    set well_left 0
    foreach entry $slice_devices {
        if {[lindex $entry 0] eq "well"} {
            set x [expr {$x + 1.0}]
            if {$well_left} {
                rect nwell $well_left [expr {$device_y - 0.9}] [expr {$x - 0.4}] [expr {$device_y + 9.0}]
                set x [expr {$x + 1.0}]
            }
            set well_left $x
            set x [expr {$x + 0.4}]
            tie $x $device_y $slice [lindex $entry 1] nsd nsc
            set x [expr {$x + 1.2}]
            continue
        }
        if {[lindex $entry 0] eq "tie"} {
            tie [expr {$x + 0.8}] $device_y $slice [lindex $entry 1] nsd nsc
            set x [expr {$x + 1.7}]
            continue
        }
        lassign $entry name type width fingers even odd gate
        set length 0.15
        set finger [expr {$type eq "pfet_01v8" && $fingers > 1 ? 0.48 : 0.44}]
        set contact_gap [expr {$type eq "pfet_01v8" ? 0.235 : 0.19}]
        set first [expr {$x + 0.7}]
        set centre [expr {$first + $fingers * $finger / 2}]
        set middle_y [expr {$device_y + $width / 2.0}]
        set key $type/$width/$fingers
        if {![dict exists $cells $key]} {
            dict set cells $key [device $type w $width l $length nf $fingers guard 0 topc 1 botc 1 viagate 0]
        }
        place [dict get $cells $key] $centre $middle_y

        # Join the gates on local interconnect and drop them at the left
        set top_bar [expr {$middle_y + $width / 2.0 + $contact_gap}]
        set bottom_bar [expr {$middle_y - $width / 2.0 - $contact_gap - 0.17}]
        set join_x [expr {$first - 0.55}]
        foreach bar [list $top_bar $bottom_bar] {
            rect li [expr {$join_x - 0.085}] $bar [expr {$first + $fingers * $finger - 0.1}] [expr {$bar + 0.17}]
        }
        rect li [expr {$join_x - 0.085}] $bottom_bar [expr {$join_x + 0.085}] [expr {$top_bar + 0.17}]
        rect mcon [expr {$join_x - 0.085}] $bottom_bar [expr {$join_x + 0.085}] [expr {$bottom_bar + 0.17}]
        drop $join_x [expr {$bottom_bar + 0.23}] $slice $gate

        # Drop the source and drain columns to their tracks
        for {set column 0} {$column <= $fingers} {incr column} {
            set column_x [expr {$first + $column * $finger}]
            drop $column_x $middle_y $slice [expr {$column % 2 ? $odd : $even}]
        }
        set x [expr {$first + $fingers * $finger + 0.6}]
    }
    rect nwell $well_left [expr {$device_y - 0.9}] [expr {$x + 0.2}] [expr {$device_y + 9.0}]

    # Take the gate track to its bus
    set reach [dict get $gate_reach gate$bit]
    set track [track_y $slice gate]
    set bus [bus_y $trim_row gate$bit]
    rect metal3 [expr {$reach - 0.2}] [expr {$track - 0.05}] [expr {$reach + 0.2}] [expr {$bus + 0.33}]
    via2 $reach $track
    via2 $reach $bus
    label_on trim$bit metal2 $block_left [track_y $slice trim] [expr {$block_left + 1.0}] [expr {[track_y $slice trim] + $bus_width}] 1
}

# Join the slices' supplies
set slice_top [expr {$slice_base + $trim_bits * $slice_height}]
foreach {net left} [list vss $block_left vdd [expr {$block_left + 0.8}] iref [expr {$block_right - 0.5}]] {
    set bottom $slice_base
    if {$net eq "vss"} {
        set bottom $switch_bottom
    }
    rect metal1 $left $bottom [expr {$left + 0.5}] $slice_top
    for {set bit 0} {$bit < $trim_bits} {incr bit} {
        via1 [expr {$left + 0.25}] [expr {[track_y [expr {$slice_base + $bit * $slice_height}] $net] + 0.01}]
    }
}
rect metal1 [expr {$block_right - 0.5}] $slice_top $iref_right [expr {$slice_top + 0.5}]
label_on vdd metal1 [expr {$block_left + 0.8}] $slice_base [expr {$block_left + 1.3}] $slice_top 1

# Tie the switch banks to the substrate above and below
for {set bank 0} {$bank <= $banks} {incr bank} {
    set y [expr {-1.0 - $bank * $bank_pitch}]
    rect psd [expr {$x0 + 0.1}] $y [expr {$row_end + 0.3}] [expr {$y + 0.4}]
    rect li [expr {$x0 + 0.1}] [expr {$y + 0.035}] [expr {$row_end + 0.3}] [expr {$y + 0.365}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y - 0.05}] $vss_right [expr {$y + 0.45}]
    if {$bank == $banks} {
        rect metal1 $block_left [expr {$y - 0.05}] [expr {$x0 + 0.1}] [expr {$y + 0.45}]
    }
    for {set place 0} {$place < $places} {incr place} {
        set x [expr {$x0 + $place * $pitch}]
        rect psc [expr {$x + 0.315}] [expr {$y + 0.115}] [expr {$x + 0.485}] [expr {$y + 0.285}]
        rect mcon [expr {$x + 0.315}] [expr {$y + 0.115}] [expr {$x + 0.485}] [expr {$y + 0.285}]
    }
}
rect metal1 $vss_left $switch_bottom $vss_right $top
label_on vss metal1 $vss_left $switch_bottom $vss_right $top 1

# Report the placement
set dummies 0
for {set row 0} {$row < $rows} {incr row} {
    incr dummies [llength [lsearch -all -exact $slots($row) vss]]
}
puts "core: $columns places in each of $rows rows, [llength $ties] tie columns, $banks switch banks"
puts [format "core: %.1f um wide, %.1f um tall" [expr {$vss_right - $block_left}] [expr {$top - $switch_bottom}]]
puts "dummies: $dummies, all on the gate line"
set centre_x [expr {($x0 + $row_end) / 2}]
set centre_y [expr {$base($trim_row) + $stripe / 2}]
foreach net [dict keys $tails] {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    foreach unit [lsearch -all -inline -index 0 -exact $placed $net] {
        lassign $unit net row column
        set sum_x [expr {$sum_x + [slot_x $row $column] + $pitch / 2}]
        set sum_y [expr {$sum_y + $base($row) + $stripe / 2}]
        incr count
    }
    if {$count != [dict get $tails $net]} {
        error "$net has $count units placed, not [dict get $tails $net]"
    }
    lappend offsets [format "%s %.2f %.2f" $net [expr {$sum_x / $count - $centre_x}] [expr {$sum_y / $count - $centre_y}]]
}
puts "centroid offsets in um: [join $offsets {, }]"

# Write the layout
write_layout $output
quit -noprompt
