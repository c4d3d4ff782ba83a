# Merge of a flat extraction

namespace eval merge {
    # mirror unit finger
    variable unit_model sky130_fd_pr__nfet_01v8
    variable unit_width 0.5
    variable unit_length 20
    variable unit_name mirror_unit

    # devices that a cell may hold, with their parameters in Magic's order
    variable models {
        sky130_fd_pr__nfet_01v8        {transistor {w l ad as pd ps}}
        sky130_fd_pr__nfet_01v8_lvt    {transistor {w l ad as pd ps}}
        sky130_fd_pr__pfet_01v8        {transistor {w l ad as pd ps}}
        sky130_fd_pr__pfet_01v8_hvt    {transistor {w l ad as pd ps}}
        sky130_fd_pr__pfet_01v8_lvt    {transistor {w l ad as pd ps}}
        sky130_fd_pr__res_high_po_2p85 {resistor {l}}
        sky130_fd_pr__res_high_po      {resistor {l w}}
        sky130_fd_pr__diode_pw2nd_05v5 {diode {perim area}}
        sky130_fd_pr__diode_pd2nw_05v5 {diode {perim area}}
    }

    # nodes of each kind
    variable nodes {
        transistor {drain gate source bulk}
        resistor   {first second bulk}
        diode      {anode cathode}
    }
}

# Read a SPICE number with an optional scale suffix
proc merge::number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+[.]?[0-9]*|[.][0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        error "$where has a value that is not a number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Join continuation lines and number what is left
proc merge::lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "line $number continues nothing: '$line'"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Parse one device line into a dictionary
proc merge::device {number words} {
    variable models
    variable nodes

    # Take the model as the last word before the parameters
    set name [lindex $words 0]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set model [lindex $words [expr {$first - 1}]]
    if {$first < 2} {
        error "device $name on line $number is garbled: it has no model"
    }
    if {![dict exists $models $model]} {
        if {$first == 6 || [string match *__* $model]} {
            error "device $name on line $number has the unknown model '$model'"
        }
        error "device $name on line $number is garbled: its last word before the parameters, '$model', is no model"
    }
    lassign [dict get $models $model] kind sizes
    set ends [dict get $nodes $kind]
    if {$first - 2 != [llength $ends]} {
        error "device $name on line $number is garbled: [expr {$first - 2}] nodes and the model $model, which takes [llength $ends]"
    }
    set device [dict create name $name line $number model $model kind $kind]
    foreach end $ends net [lrange $words 1 [llength $ends]] {
        dict set device $end $net
    }
    foreach word [lrange $words $first end] {
        if {![regexp {^([a-zA-Z]+)=(.+)$} $word -> key value]} {
            error "device $name on line $number is garbled: '$word'"
        }
        set key [string tolower $key]
        if {$key ni $sizes} {
            error "device $name on line $number has an unexpected parameter '$key'"
        }
        if {[dict exists $device $key]} {
            error "device $name on line $number repeats '$key'"
        }
        dict set device $key [number $value "device $name on line $number"]
    }
    foreach key $sizes {
        if {![dict exists $device $key]} {
            error "device $name on line $number lacks '$key'"
        }
    }

    # Take a diode's sizes from pm to um
    # Magic writes a diode's area in pm2 and its perimeter in pm, but the kit's diode models read
    # um2 and um. Taken as written, Magic's figures make a 0.25 fF antenna diode about 190 uF.
    if {$kind eq "diode"} {
        dict set device area [expr {[dict get $device area] * 1e-12}]
        dict set device perim [expr {[dict get $device perim] * 1e-6}]
        if {[dict get $device area] < 0.01 || [dict get $device perim] < 0.1} {
            error "device $name on line $number is garbled: its area and perimeter are too small for\
the pm2 and pm in which Magic writes them"
        }
    }
    return $device
}

# Parse the flat netlist into ports, devices, capacitors and kept lines
proc merge::parse {text} {
    set netlist [dict create name "" ports {} devices {} resistors {} diodes {} capacitors {} kept {}]
    set state before
    set names [dict create]
    foreach entry [lines $text] {
        lassign $entry number line

        # Drop comments and trailing remarks
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set remark [string first " \$" $line]
        if {$remark >= 0} {
            set line [string trim [string range $line 0 $remark]]
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # Take the subcircuit frame
        if {$first eq ".subckt"} {
            if {$state ne "before"} {
                error "line $number opens a second .subckt"
            }
            if {[llength $words] < 2} {
                error "line $number is a .subckt without a name"
            }
            dict set netlist name [lindex $words 1]
            dict set netlist ports [lrange $words 2 end]
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} {
                error "line $number closes no .subckt"
            }
            set state after
            continue
        }
        if {$first eq ".end" && $state eq "after"} {
            continue
        }
        if {$state ne "inside"} {
            error "line $number lies outside the .subckt: '$line'"
        }

        # Refuse a repeated element name
        set name [lindex $words 0]
        if {[dict exists $names [string tolower $name]]} {
            error "line $number repeats the name $name"
        }
        dict set names [string tolower $name] $number

        # Sort the element by its kind
        switch -glob -- $first {
            x* {
                set device [device $number $words]
                switch -- [dict get $device kind] {
                    transistor {dict lappend netlist devices $device}
                    resistor {dict lappend netlist resistors $device}
                    diode {dict lappend netlist diodes $device}
                }
            }
            c* {
                if {[llength $words] != 4} {
                    error "capacitor $name on line $number is garbled: [llength $words] fields"
                }
                lassign $words name first_net second_net value
                set value [number $value "capacitor $name on line $number"]
                if {$value < 0} {
                    error "capacitor $name on line $number is negative"
                }
                dict lappend netlist capacitors [list $first_net $second_net $value]
            }
            rfloat* {
                # Keep the tie that marks a floating net, so the operating point still solves.
                if {[llength $words] != 4 || [lindex $words 2] ne "0"} {
                    error "resistor $name on line $number is garbled"
                }
                dict lappend netlist kept [list [lindex $words 1] $line]
            }
            default {
                error "line $number holds an unknown device '$name'"
            }
        }
    }

    # Check that a whole netlist was read
    if {$state eq "before"} {
        error "the netlist holds no .subckt"
    }
    if {$state eq "inside"} {
        error "the .subckt of [dict get $netlist name] is not closed by .ends"
    }
    if {[llength [dict get $netlist devices]] + [llength [dict get $netlist resistors]]
        + [llength [dict get $netlist diodes]] == 0} {
        error "the netlist of [dict get $netlist name] holds no devices"
    }
    return $netlist
}

# List the nets of the resistors and diodes
proc merge::plain_nets {netlist} {
    variable nodes
    set nets {}
    foreach {key kind} {resistors resistor diodes diode} {
        set ends [dict get $nodes $kind]
        foreach device [dict get $netlist $key] {
            foreach end $ends {
                lappend nets [dict get $device $end]
            }
        }
    }
    return $nets
}

# Take the cell's name and port order from its schematic
# Magic writes a flat cell without ports, so every port must be a net that the layout labels.
proc merge::ports {netlist schematic cell} {
    set found {}
    foreach entry [lines $schematic] {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            if {[llength $found] > 0} {
                error "the schematic defines $cell twice"
            }
            set found [lrange $words 2 end]
            if {[llength $found] == 0} {
                error "the schematic's $cell has no ports"
            }
        }
    }
    if {[llength $found] == 0} {
        error "the schematic defines no $cell"
    }

    set nets [dict create]
    foreach device [dict get $netlist devices] {
        foreach end {drain gate source bulk} {
            dict set nets [dict get $device $end] 1
        }
    }
    foreach net [plain_nets $netlist] {
        dict set nets $net 1
    }
    foreach entry [dict get $netlist kept] {
        dict set nets [lindex $entry 0] 1
    }
    foreach capacitor [dict get $netlist capacitors] {
        dict set nets [lindex $capacitor 0] 1
        dict set nets [lindex $capacitor 1] 1
    }
    foreach port $found {
        if {![dict exists $nets $port]} {
            error "port $port of $cell is no net of the extraction"
        }
    }
    dict set netlist name $cell
    dict set netlist ports $found
    return $netlist
}

# Order the ends of a device or unit as drain and source
proc merge::orient {first second bulk} {
    # The source is the end tied to the bulk. Otherwise the ends go in name order.
    if {$first eq $bulk && $second ne $bulk} {
        return [list $second $first]
    }
    if {$second eq $bulk && $first ne $bulk} {
        return [list $first $second]
    }
    return [lsort -dictionary [list $first $second]]
}

# Format a number for the netlist
proc merge::value {number} {
    return [format %.6g $number]
}

# Junction area and perimeter of a device at one of its ends
proc merge::junction {device net} {
    if {[dict get $device drain] eq $net} {
        return [list [dict get $device ad] [dict get $device pd]]
    }
    return [list [dict get $device as] [dict get $device ps]]
}

# Tell whether a device is a finger of a mirror unit
# Dummy fingers, whose drain and source are one net, fold as ordinary devices.
proc merge::is_finger {device} {
    variable unit_model
    variable unit_width
    variable unit_length
    return [expr {[dict get $device model] eq $unit_model
                  && abs([dict get $device w] - $unit_width) < 1e-6
                  && abs([dict get $device l] - $unit_length) < 1e-6
                  && [dict get $device drain] ne [dict get $device source]}]
}

# Find the inner nets, which touch only the ends of two unit fingers
proc merge::inner_nets {netlist fingers} {
    set fixed [dict create]
    foreach port [dict get $netlist ports] {
        dict set fixed $port 1
    }
    foreach entry [dict get $netlist kept] {
        dict set fixed [lindex $entry 0] 1
    }
    foreach net [plain_nets $netlist] {
        dict set fixed $net 1
    }
    set ends [dict create]
    foreach device [dict get $netlist devices] {
        dict set fixed [dict get $device gate] 1
        dict set fixed [dict get $device bulk] 1
        if {[dict exists $fingers [dict get $device name]]} {
            dict lappend ends [dict get $device drain] [dict get $device name]
            dict lappend ends [dict get $device source] [dict get $device name]
        } else {
            dict set fixed [dict get $device drain] 1
            dict set fixed [dict get $device source] 1
        }
    }

    # Refuse a labelled inner net
    # A bench may probe any labelled net, so only Magic's own names, which end in #, may vanish
    # inside a unit.
    set inner [dict create]
    dict for {net names} $ends {
        if {![dict exists $fixed $net] && [llength $names] <= 2} {
            if {[string index $net end] ne "#"} {
                error "the labelled net $net touches nothing but the ends of the unit fingers\
[describe $fingers $names], so it would vanish inside a unit where no bench could probe it"
            }
            dict set inner $net $names
        }
    }
    return $inner
}

# Describe a group of fingers for a message
proc merge::describe {fingers names} {
    set parts {}
    foreach name [lsort -dictionary $names] {
        lappend parts "$name (line [dict get $fingers $name line])"
    }
    return [join $parts ", "]
}

# Group the unit fingers into units of three in series
proc merge::find_units {netlist} {
    set fingers [dict create]
    foreach device [dict get $netlist devices] {
        if {[is_finger $device]} {
            dict set fingers [dict get $device name] $device
        }
    }
    set inner [inner_nets $netlist $fingers]

    # Collect each chain of fingers joined through inner nets
    set seen [dict create]
    set units {}
    foreach start [lsort -dictionary [dict keys $fingers]] {
        if {[dict exists $seen $start]} {
            continue
        }
        set chain {}
        set nets {}
        set queue [list $start]
        dict set seen $start 1
        while {[llength $queue] > 0} {
            set queue [lassign $queue name]
            lappend chain $name
            set finger [dict get $fingers $name]
            foreach net [list [dict get $finger drain] [dict get $finger source]] {
                if {![dict exists $inner $net]} {
                    continue
                }
                if {$net ni $nets} {
                    lappend nets $net
                }
                foreach other [dict get $inner $net] {
                    if {![dict exists $seen $other]} {
                        dict set seen $other 1
                        lappend queue $other
                    }
                }
            }
        }
        lappend units [unit $fingers $inner $chain $nets]
    }
    return [list $units $fingers]
}

# Check one chain and return it as a unit from drain to source
proc merge::unit {fingers inner chain nets} {
    set where [describe $fingers $chain]
    if {[llength $nets] == 0} {
        error "finger $where belongs to no unit: neither end is an inner net"
    }
    set count [llength $chain]
    if {$count != 3 || [llength $nets] != 2} {
        error "fingers $where form an incomplete unit: $count in series through [llength $nets] inner nets, where a unit has 3 through 2"
    }
    foreach net $nets {
        if {[llength [dict get $inner $net]] != 2} {
            error "fingers $where form an incomplete unit: the inner net $net ends at one finger"
        }
    }

    # Check the shared gate and bulk
    set first [dict get $fingers [lindex $chain 0]]
    foreach name $chain {
        foreach key {gate bulk} {
            if {[dict get $fingers $name $key] ne [dict get $first $key]} {
                error "fingers $where form a unit with more than one $key"
            }
        }
    }
    set gate [dict get $first gate]
    set bulk [dict get $first bulk]

    # Find the two outer ends
    set ends {}
    foreach name $chain {
        foreach key {drain source} {
            set net [dict get $fingers $name $key]
            if {![dict exists $inner $net]} {
                lappend ends $net $name
            }
        }
    }
    if {[llength $ends] != 4} {
        error "fingers $where form a unit without two outer ends"
    }
    lassign [orient [lindex $ends 0] [lindex $ends 2] $bulk] drain source
    if {[lindex $ends 0] eq $drain} {
        set name [lindex $ends 1]
    } else {
        set name [lindex $ends 3]
    }

    # Walk from the drain end to the source end
    set net $drain
    set order {}
    set junctions {}
    set inner_nets {}
    for {set k 0} {$k < 3} {incr k} {
        set finger [dict get $fingers $name]
        if {[dict get $finger drain] eq $net} {
            set next [dict get $finger source]
        } else {
            set next [dict get $finger drain]
        }
        lappend order $name
        lappend junctions [junction $finger $net] [junction $finger $next]
        if {$k < 2} {
            lappend inner_nets $next
            set name [lindex [lsearch -all -inline -not -exact [dict get $inner $next] $name] 0]
        }
        set net $next
    }
    if {$net ne $source} {
        error "fingers $where do not run from one end to the other"
    }
    return [dict create drain $drain gate $gate source $source bulk $bulk \
                fingers $order junctions $junctions inner $inner_nets]
}

# Fold identical parallel devices, drain and source either way round
proc merge::fold {devices} {
    set groups [dict create]
    foreach device $devices {
        set bulk [dict get $device bulk]
        lassign [orient [dict get $device drain] [dict get $device source] $bulk] drain source
        set key [list [dict get $device model] $drain [dict get $device gate] $source $bulk \
                     [value [dict get $device w]] [value [dict get $device l]]]
        if {![dict exists $groups $key]} {
            dict set groups $key {0 0.0 0.0 0.0 0.0}
        }
        lassign [dict get $groups $key] count ad pd as ps
        lassign [junction $device $drain] drain_area drain_perimeter
        if {$drain eq $source} {
            lassign [list [dict get $device as] [dict get $device ps]] source_area source_perimeter
        } else {
            lassign [junction $device $source] source_area source_perimeter
        }
        dict set groups $key [list [incr count] [expr {$ad + $drain_area}] [expr {$pd + $drain_perimeter}] \
                                  [expr {$as + $source_area}] [expr {$ps + $source_perimeter}]]
    }
    return $groups
}

# Fold identical parallel resistors or diodes
# A resistor's two ends may go either way round, and a diode's anode and cathode may not.
proc merge::fold_plain {devices} {
    variable models
    variable nodes
    set groups [dict create]
    foreach device $devices {
        set model [dict get $device model]
        lassign [dict get $models $model] kind sizes
        set ends [lmap end [dict get $nodes $kind] {dict get $device $end}]
        if {$kind eq "resistor"} {
            lassign $ends first second bulk
            set ends [list {*}[orient $first $second $bulk] $bulk]
        }
        set parameters [lmap key $sizes {string cat $key = [value [dict get $device $key]]}]
        dict incr groups [list $model $ends $parameters]
    }
    return $groups
}

# Write the folded resistors or diodes
proc merge::write_plain {groups prefix} {
    set text ""
    set k 0
    foreach key [lsort -dictionary [dict keys $groups]] {
        lassign $key model ends parameters
        set count [dict get $groups $key]
        append text "$prefix[incr k] [join $ends] $model [join $parameters] m=$count mult=$count\n"
    }
    return $text
}

# Write the unit subcircuit from the mean junctions of every unit
proc merge::unit_subcircuit {units} {
    variable unit_model
    variable unit_width
    variable unit_length
    variable unit_name

    set sums [lrepeat 6 {0.0 0.0}]
    foreach unit $units {
        set k 0
        foreach pair [dict get $unit junctions] {
            lassign [lindex $sums $k] area perimeter
            lset sums $k [list [expr {$area + [lindex $pair 0]}] [expr {$perimeter + [lindex $pair 1]}]]
            incr k
        }
    }
    set count [llength $units]
    set means [lmap pair $sums {
        list [value [expr {[lindex $pair 0] / $count}]] [value [expr {[lindex $pair 1] / $count}]]
    }]

    set text ".subckt $unit_name d g s b count=1\n"
    foreach finger {a b c} ends {{d inner1} {inner1 inner2} {inner2 s}} k {0 2 4} {
        lassign [lindex $means $k] ad pd
        lassign [lindex $means [expr {$k + 1}]] as ps
        append text [format "x%s %s g %s b %s w=%s l=%s ad=%s as=%s pd=%s ps=%s mult={count}\n" \
                         $finger [lindex $ends 0] [lindex $ends 1] $unit_model \
                         [value $unit_width] [value $unit_length] $ad $as $pd $ps]
    }
    append text ".ends $unit_name\n"
    return $text
}

# Merge a parsed netlist and return its text and counts
proc merge::netlist {netlist} {
    variable unit_name

    lassign [find_units $netlist] units fingers

    # Count the units on each set of nets
    set instances [dict create]
    set moved [dict create]
    foreach unit $units {
        set key [list [dict get $unit drain] [dict get $unit gate] [dict get $unit source] [dict get $unit bulk]]
        dict incr instances $key
        foreach net [dict get $unit inner] {
            dict set moved $net [dict get $unit source]
        }
    }

    # Fold what is not a unit
    set others {}
    foreach device [dict get $netlist devices] {
        if {![dict exists $fingers [dict get $device name]]} {
            lappend others $device
        }
    }
    set groups [fold $others]
    set resistors [fold_plain [dict get $netlist resistors]]
    set diodes [fold_plain [dict get $netlist diodes]]

    # Sum the capacitors on each pair of nets
    # A capacitor on an inner net is moved to its unit's source, because the two lower fingers
    # work in triode and hold the inner nets close to it. One that then has both ends on one
    # net is dropped.
    set total_in 0.0
    set total_moved 0.0
    set total_dropped 0.0
    set pairs [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second value
        set total_in [expr {$total_in + $value}]
        set was [list $first $second]
        foreach variable {first second} {
            if {[dict exists $moved [set $variable]]} {
                set $variable [dict get $moved [set $variable]]
            }
        }
        if {[list $first $second] ne $was} {
            set total_moved [expr {$total_moved + $value}]
        }
        if {$first eq $second} {
            set total_dropped [expr {$total_dropped + $value}]
            continue
        }
        set key [lsort -dictionary [list $first $second]]
        if {![dict exists $pairs $key]} {
            dict set pairs $key 0.0
        }
        dict set pairs $key [expr {[dict get $pairs $key] + $value}]
    }

    # Write the netlist
    set name [dict get $netlist name]
    set text "* $name, merged from its flat extraction\n\n"
    if {[llength $units] > 0} {
        append text [unit_subcircuit $units] "\n"
    }
    append text ".subckt $name [join [dict get $netlist ports]]\n"
    set lines 0
    set k 0
    foreach key [lsort -dictionary [dict keys $instances]] {
        set count [dict get $instances $key]
        append text "xunit[incr k] [join $key] $unit_name m=$count count=$count\n"
        incr lines
    }
    set k 0
    set folded 0
    foreach key [lsort -dictionary [dict keys $groups]] {
        lassign $key model drain gate source bulk w l
        lassign [dict get $groups $key] count ad pd as ps
        append text [format "xdevice%d %s %s %s %s %s w=%s l=%s ad=%s as=%s pd=%s ps=%s m=%d mult=%d\n" \
                         [incr k] $drain $gate $source $bulk $model $w $l \
                         [value [expr {$ad / $count}]] [value [expr {$as / $count}]] \
                         [value [expr {$pd / $count}]] [value [expr {$ps / $count}]] $count $count]
        incr folded $count
        incr lines
    }
    append text [write_plain $resistors xresistor] [write_plain $diodes xdiode]
    incr lines [expr {[dict size $resistors] + [dict size $diodes]}]
    foreach entry [lsort -dictionary -index 1 [dict get $netlist kept]] {
        append text [lindex $entry 1] "\n"
        incr lines
    }
    set total_out 0.0
    set k 0
    foreach key [lsort -dictionary [dict keys $pairs]] {
        set value [dict get $pairs $key]
        if {$value == 0} {
            continue
        }
        append text "c[incr k] [join $key] [format %.8g $value]\n"
        set total_out [expr {$total_out + $value}]
        incr lines
    }
    append text ".ends $name\n"

    set counts [dict create units [llength $units] instances [dict size $instances] \
                    devices $folded folds [dict size $groups] \
                    resistors [llength [dict get $netlist resistors]] resistor_lines [dict size $resistors] \
                    diodes [llength [dict get $netlist diodes]] diode_lines [dict size $diodes] lines $lines \
                    capacitors [llength [dict get $netlist capacitors]] capacitor_lines $k \
                    total_in $total_in total_out $total_out moved $total_moved dropped $total_dropped]
    return [list $text $counts]
}

# Print the counts on one line
proc merge::summary {counts} {
    set femto [dict map {key value} $counts {expr {$value * 1e15}}]
    return [format "merged %d units into %d instances, %d transistors into %d lines,\
%d resistors into %d, %d diodes into %d, %d capacitors into %d,\
%d lines in all, %.3f fF in and %.3f fF out (%.3f fF moved off inner nets, %.3f fF dropped)" \
                [dict get $counts units] [dict get $counts instances] \
                [dict get $counts devices] [dict get $counts folds] \
                [dict get $counts resistors] [dict get $counts resistor_lines] \
                [dict get $counts diodes] [dict get $counts diode_lines] \
                [dict get $counts capacitors] [dict get $counts capacitor_lines] [dict get $counts lines] \
                [dict get $femto total_in] [dict get $femto total_out] \
                [dict get $femto moved] [dict get $femto dropped]]
}

# Read a whole file
proc merge::slurp {path kind} {
    if {[catch {open $path r} channel]} {
        error "cannot read the $kind '$path'"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Merge one file into another and return the summary
proc merge::run {input output {schematic ""} {cell ""}} {
    # Remove an old output first, so that a failed merge leaves nothing to simulate
    file delete -force $output

    set netlist [parse [slurp $input netlist]]
    if {$schematic ne ""} {
        set netlist [ports $netlist [slurp $schematic schematic] $cell]
    }
    if {[llength [dict get $netlist ports]] == 0} {
        error "the .subckt of [dict get $netlist name] has no ports, and no schematic gives them"
    }
    lassign [netlist $netlist] merged counts

    set partial $output.partial
    set channel [open $partial w]
    puts -nonewline $channel $merged
    close $channel
    file rename -force $partial $output
    return [summary $counts]
}

# Run as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 && [llength $argv] != 4} {
        puts stderr "usage: tclsh layout/merge.tcl EXTRACTED MERGED \[SCHEMATIC CELL\]"
        exit 2
    }
    if {[catch {merge::run {*}$argv} result]} {
        puts stderr "merge: $result"
        exit 1
    }
    puts $result
}
