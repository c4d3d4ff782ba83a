# Top-level wire capacitance of the macro

source [file join [file dirname [file normalize [info script]]] merge.tcl]

namespace eval wires {
    variable cell firdac
    variable instance xdut
    variable ground vss
}

# Take the nets of the cell's schematic, its ports first
proc wires::nets {schematic} {
    variable cell
    set ports {}
    set nets {}
    set inside 0
    set text [string map {"\n+" " "} $schematic]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside || $first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        if {[string index $first 0] ne "x"} {
            error "the schematic's $cell holds '$line', which is no instance"
        }
        foreach word [lrange $words 1 end-1] {
            if {[string first = $word] < 0 && $word ni $nets} {
                lappend nets $word
            }
        }
    }
    if {[llength $ports] == 0} {
        error "the schematic defines no $cell with ports"
    }
    return [list $ports $nets]
}

# Sum the wiring's capacitors by the pair of nets they join
proc wires::collect {extraction nets} {
    variable cell
    set pairs [dict create]
    set count 0
    set inside 0
    set found 0
    set number 0
    foreach line [split [string map {"\n+" " "} $extraction] \n] {
        incr number
        set remark [string first " \$" $line]
        if {$remark >= 0} {
            set line [string range $line 0 $remark]
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside 1
            incr found
            continue
        }
        if {!$inside || [string index $first 0] ne "c"} {
            if {$inside && [string index $first 0] ni {x * ""} && $first ne ".ends"} {
                error "line $number holds an unknown element: '[string trim $line]'"
            }
            if {$inside && $first eq ".ends"} {
                set inside 0
            }
            continue
        }
        if {[llength $words] != 4} {
            error "line $number is a garbled capacitor: '[string trim $line]'"
        }
        lassign $words name a b text
        set value [merge::number $text "capacitor $name on line $number"]
        if {$value < 0} {
            error "capacitor $name on line $number is negative"
        }
        foreach net [list $a $b] {
            if {$net ni $nets} {
                error "capacitor $name on line $number ends on '$net', which is no net of the schematic's $cell"
            }
        }
        if {$a eq $b || $value == 0} {
            continue
        }
        incr count
        set key [lsort [list $a $b]]
        dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $value}]
    }
    if {$found != 1} {
        error "the extraction of the wiring holds $found subcircuits, not one"
    }
    if {[dict size $pairs] == 0} {
        error "the extraction of $cell holds no top-level capacitance"
    }
    return [list $pairs $count]
}

# Name a net as the benches see it
# Ports keep their names, because the fixture drives them by name, and ground is node 0.
proc wires::node {net ports} {
    variable instance
    variable ground
    if {$net eq $ground} {
        return 0
    }
    if {$net in $ports} {
        return $net
    }
    return $instance.$net
}

# Write the file that the macro's benches include
proc wires::run {extraction schematic output} {
    variable cell
    variable instance
    file delete -force $output
    foreach {path kind} [list $extraction extraction $schematic schematic] {
        if {[catch {open $path r} channel]} {
            error "cannot read the $kind '$path'"
        }
        set text($kind) [read $channel]
        close $channel
    }
    lassign [nets $text(schematic)] ports nets
    lassign [collect $text(extraction) [concat $ports $nets]] pairs count

    set lines [list "* Top-level wire capacitance of $cell" \
                   "* Written by layout/wires.tcl from the extraction of the assembled macro's top-level paint alone (make extract)." \
                   "* The nodes are those of the macro's instance $instance in benches/include/macro.sp, whose vss is node 0." ""]
    set total 0.0
    set k 0
    foreach key [lsort -dictionary [dict keys $pairs]] {
        lassign $key a b
        set value [dict get $pairs $key]
        lappend lines [format "cwire%d %s %s %.6gf" [incr k] [node $a $ports] [node $b $ports] [expr {$value * 1e15}]]
        set total [expr {$total + $value}]
    }
    set channel [open $output.partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $output.partial $output
    return [format "wires: %d capacitors on %d pairs of nets, %.4f fF" $count $k [expr {$total * 1e15}]]
}

# Run as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh layout/wires.tcl WIRING_EXTRACTION SCHEMATIC OUTPUT"
        exit 2
    }
    if {[catch {wires::run {*}$argv} result]} {
        puts stderr "wires: $result"
        exit 1
    }
    puts $result
}
