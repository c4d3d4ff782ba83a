# Datasheet table of electrical characteristics

namespace eval datasheet {
    variable begin "<!-- electrical characteristics, written by doc/datasheet.tcl -->"
    variable end "<!-- end of electrical characteristics -->"
}

# Read the [[spec]] rows of configuration files in their order
proc datasheet::rows {paths} {
    set rows {}
    foreach path $paths {
        if {[catch {open $path r} channel]} {
            error "cannot read the configuration '$path'"
        }
        set text [read $channel]
        close $channel
        set row ""
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$row ne ""} {
                    lappend rows $row
                }
                set row [expr {$line eq {[[spec]]} ? [dict create file $path] : ""}]
                continue
            }
            if {$row eq "" || $line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
                error "$path line $number is garbled: '$line'"
            }
            if {$key in {name about figure unit}} {
                if {![regexp {^"([^"]*)"$} $value -> value]} {
                    error "$path line $number has an unquoted $key"
                }
            } elseif {$key in {min max}} {
                if {![string is double -strict $value]} {
                    error "$path line $number has a $key that is not a number"
                }
            } elseif {$key eq "stretch"} {
                set value [expr {$value eq "true"}]
            }
            dict set row $key $value
        }
        if {$row ne ""} {
            lappend rows $row
        }
    }
    foreach row $rows {
        foreach key {name about figure} {
            if {![dict exists $row $key]} {
                error "a row of [dict get $row file] has no $key"
            }
        }
    }
    return $rows
}

# Split one CSV line, where a field in double quotes may hold commas
proc datasheet::fields {line} {
    set fields {}
    while {1} {
        if {[regexp {^"([^"]*)"(,|$)(.*)$} $line -> field separator rest]
                || [regexp {^([^",]*)(,|$)(.*)$} $line -> field separator rest]} {
            lappend fields $field
            if {$separator eq ""} {
                return $fields
            }
            set line $rest
        } else {
            error "unbalanced quotes"
        }
    }
}

# Read signoff's values.csv into value lists by row, with the corner of each
proc datasheet::values {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read the values '$path'"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {fields $line} fields] || [llength $fields] != 5
                || ![string is double -strict [lindex $fields 2]]} {
            error "$path line $number is garbled: '$line'"
        }
        lassign $fields row where value unit netlist
        regexp {^([A-Za-z0-9_]+),?\s*(.*)$} $where -> corner point
        dict lappend values $row [list $corner $value $point $netlist]
    }
    return $values
}

# Least, typical and greatest of a row's values
# Typical is the mean of the values at tt, which are several for mismatch samples or both gap
# polarities. A row that tt gives at several supply or temperature points has none.
proc datasheet::spread {entries} {
    if {[llength $entries] == 0} {
        error "no values"
    }
    set numbers {}
    set typical {}
    set points {}
    foreach entry $entries {
        lassign $entry corner value point
        lappend numbers $value
        if {$corner eq "tt"} {
            lappend typical $value
            if {[string first = $point] >= 0 && $point ni $points} {
                lappend points $point
            }
        }
    }
    set sorted [lsort -real $numbers]
    set middle ""
    if {[llength $typical] > 0 && [llength $points] < 2} {
        set sum 0.0
        foreach value $typical {
            set sum [expr {$sum + $value}]
        }
        set middle [expr {$sum / [llength $typical]}]
    }
    return [list [lindex $sorted 0] $middle [lindex $sorted end]]
}

# Write a number with four significant digits
proc datasheet::number {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.4g $value]
}

# Write a row's limit as text
proc datasheet::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [number [dict get $row min]]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [number [dict get $row max]]"
    }
    if {[llength $parts] == 0} {
        return "none"
    }
    set text [join $parts ", "]
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# Make the table of every row, with the netlist that each came from
# Further pairs of rows and values follow the first, for rows that another configuration of the
# same run holds, each row read from its own configuration's values.
proc datasheet::table {rows values args} {
    if {[llength $args] % 2} {
        error "rows without their values"
    }
    set lines [list "| Parameter | Min | Typ | Max | Unit | Limit | Netlist |" "|---|---|---|---|---|---|---|"]
    lappend lines {*}[own_lines $rows $values]
    foreach {more others} $args {
        lappend lines {*}[own_lines $more $others]
    }
    return [join $lines \n]
}

# Make the table lines of one configuration's rows
proc datasheet::own_lines {rows values} {
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $values $name]} {
            lappend lines "| [dict get $row about] | | | | $unit | [limit $row] | not measured |"
            continue
        }
        lassign [spread [dict get $values $name]] least typical greatest
        if {"schematic" in [lmap entry [dict get $values $name] {lindex $entry 3}]} {
            set netlist "schematic"
        } elseif {[file tail [dict get $row file]] eq "macro.toml"} {
            set netlist "whole extracted macro"
        } elseif {$bench eq "model"} {
            set netlist "model against extracted blocks"
        } else {
            set netlist "extracted blocks"
        }
        lappend lines "| [dict get $row about] | [number $least] | [number $typical] | [number $greatest] | $unit | [limit $row] | $netlist |"
    }
    return $lines
}

# Replace the table between its markers in a document
proc datasheet::update {document table note} {
    variable begin
    variable end
    if {[catch {open $document r} channel]} {
        error "cannot read the document '$document'"
    }
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$document holds no pair of table markers"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$note\n\n$table\n\n[string range $text $last end]"
    set channel [open $document w]
    puts -nonewline $channel $text
    close $channel
}

# Run as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] % 2 == 0} {
        puts stderr "usage: tclsh doc/datasheet.tcl VALUES_CSV RUN_NAME DOCUMENT \[CONFIGURATION VALUES_CSV ...\]"
        exit 2
    }
    lassign $argv values_path run document
    if {[catch {
        set rows [datasheet::rows {signoff/firdac.limits.toml signoff/firdac.toml}]
        set count [llength $rows]
        set more {}
        foreach {path others} [lrange $argv 3 end] {
            set extra [datasheet::rows [list $path]]
            lappend more $extra [datasheet::values $others]
            incr count [llength $extra]
        }
        set table [datasheet::table $rows [datasheet::values $values_path] {*}$more]
        datasheet::update $document $table "Figures from $run."
    } message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    puts "datasheet: $count rows written into $document"
}
