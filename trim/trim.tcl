# Production trim procedure

namespace eval trim {
    # mirror and target
    variable base_units 251
    variable target_swing 0.8
    variable max_code 127
}

# Read tester lines into a dictionary of code, ones and zeros
proc trim::parse {text} {
    set readings [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "line $number is garbled: '$line'"
        }
        lassign $words key value
        if {$key ni {code ones zeros}} {
            error "line $number has an unknown reading '$key'"
        }
        if {[dict exists $readings $key]} {
            error "line $number repeats the $key reading"
        }
        if {$key eq "code"} {
            if {![regexp {^[-+]?[0-9]+$} $value]} {
                error "line $number has a code that is not a whole number: '$value'"
            }
            scan $value %d value
        } elseif {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "line $number has a reading that is not a number: '$value'"
        }
        dict set readings $key $value
    }
    foreach key {code ones zeros} {
        if {![dict exists $readings $key]} {
            error "the $key reading is missing"
        }
    }
    return $readings
}

# Turn readings into the code that gives the target swing
proc trim::code {readings} {
    variable base_units
    variable target_swing
    variable max_code

    set read_code [dict get $readings code]
    if {$read_code < 0 || $read_code > $max_code} {
        error "the readings were taken at code $read_code, outside 0 to $max_code"
    }
    set swing [expr {[dict get $readings ones] - [dict get $readings zeros]}]
    if {$swing <= 0} {
        error "the swing ones minus zeros is $swing V, not positive"
    }

    # The full scale goes as 1/(base_units + code), so scale the units to the target
    set units [expr {($base_units + $read_code) * $swing / $target_swing}]
    set code [expr {round($units - $base_units)}]
    if {$code < 0 || $code > $max_code} {
        error [format "the part needs code %d (swing %.4f V at code %d), outside 0 to %d" \
                   $code $swing $read_code $max_code]
    }
    return $code
}

# Read a readings file and return its code
proc trim::from_file {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read the readings file '$path'"
    }
    set text [read $channel]
    close $channel
    return [code [parse $text]]
}

# Run as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh trim/trim.tcl READINGS"
        exit 2
    }
    if {[catch {trim::from_file [lindex $argv 0]} result]} {
        puts stderr "trim: $result"
        exit 1
    }
    puts $result
}
