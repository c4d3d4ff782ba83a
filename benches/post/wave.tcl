# Waveform arithmetic for bench figures

namespace eval wave {}

# Tell a finite number from any other field
proc wave::finite {field} {
    return [expr {[string is double -strict $field] && ![string match -nocase *n* $field]}]
}

# Split a text file into its numbered lines of fields, blank lines left out
proc wave::lines {path kind} {
    if {[catch {open $path r} channel]} {
        error "cannot read the $kind '$path'"
    }
    set text [::read $channel]
    close $channel

    set numbered {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] > 0} {
            lappend numbered $number $fields
        }
    }
    return $numbered
}

# Read an ngspice wrdata file of time and value pairs
proc wave::read {path {columns 1}} {
    set times {}
    for {set column 0} {$column < $columns} {incr column} {
        set samples($column) {}
    }
    foreach {number fields} [lines $path "waveform file"] {
        if {[llength $fields] != 2 * $columns} {
            error "$path line $number has [llength $fields] fields, expected [expr {2 * $columns}]"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "$path line $number has a field that is not a number: '$field'"
            }
        }
        set time [lindex $fields 0]
        foreach {other value} $fields {
            if {$other != $time} {
                error "$path line $number holds two different times"
            }
        }
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "$path line $number goes back in time"
        }
        lappend times $time
        for {set column 0} {$column < $columns} {incr column} {
            lappend samples($column) [lindex $fields [expr {2 * $column + 1}]]
        }
    }
    if {[llength $times] < 2} {
        error "$path holds fewer than two samples"
    }
    set values {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend values $samples($column)
    }
    return [dict create path $path time $times values $values]
}

# Read name and value lines written by a deck
proc wave::params {path names} {
    set params [dict create]
    foreach {number fields} [lines $path file] {
        if {[llength $fields] != 2 || ![finite [lindex $fields 1]]} {
            error "$path has a garbled line: '[join $fields]'"
        }
        if {[dict exists $params [lindex $fields 0]]} {
            error "$path gives [lindex $fields 0] twice"
        }
        dict set params {*}$fields
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "$path gives no $name"
        }
    }
    return $params
}

# Read a table of numbers, one row a line
proc wave::table {path columns} {
    set rows {}
    foreach {number fields} [lines $path "table file"] {
        if {[llength $fields] != $columns} {
            error "$path line $number has [llength $fields] fields, expected $columns"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "$path line $number has a field that is not a number: '$field'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# Find the sample interval that holds a time
proc wave::index {wave time} {
    set times [dict get $wave time]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error [format "time %.4g s lies outside %s" $time [dict get $wave path]]
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Interpolate a column at one time
proc wave::at {wave column time} {
    set times [dict get $wave time]
    set values [lindex [dict get $wave values] $column]
    set i [index $wave $time]
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Times at which a column crosses a level, rising, falling or either way
proc wave::crossings {wave column level {direction either}} {
    if {$direction ni {rise fall either}} {
        error "unknown crossing direction '$direction'"
    }
    set times [dict get $wave time]
    set values [lindex [dict get $wave values] $column]

    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Integrate value times cos and sin of a frequency (0 gives the plain integral)
proc wave::integrate {wave column start stop frequency} {
    if {$stop <= $start} {
        error "an empty window from $start to $stop"
    }
    set times [dict get $wave time]
    set values [lindex [dict get $wave values] $column]

    # Collect the window's points with interpolated ends
    set points [list [list $start [at $wave $column $start]]]
    set first [expr {[index $wave $start] + 1}]
    for {set i $first} {$i < [llength $times] && [lindex $times $i] < $stop} {incr i} {
        lappend points [list [lindex $times $i] [lindex $values $i]]
    }
    lappend points [list $stop [at $wave $column $stop]]

    # Sum trapezoids
    set omega [expr {2 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    foreach {previous} [lrange $points 0 end-1] {next} [lrange $points 1 end] {
        lassign $previous ta va
        lassign $next tb vb
        set half [expr {($tb - $ta) / 2.0}]
        set real [expr {$real + $half * ($va * cos($omega * $ta) + $vb * cos($omega * $tb))}]
        set imaginary [expr {$imaginary - $half * ($va * sin($omega * $ta) + $vb * sin($omega * $tb))}]
    }
    return [list $real $imaginary]
}

# Average a column over a window
proc wave::mean {wave column start stop} {
    lassign [integrate $wave $column $start $stop 0] area
    return [expr {$area / ($stop - $start)}]
}

# Peak amplitude of one frequency over a window of whole periods
proc wave::tone {wave column start stop frequency} {
    lassign [integrate $wave $column $start $stop $frequency] real imaginary
    return [expr {2.0 * hypot($real, $imaginary) / ($stop - $start)}]
}

# Stop when an operating point of the run fell back to a transient op
# ngspice takes the state at the end of a ramp of the supplies for the operating point then,
# which can leave a latch or a loop part-way, and says so only in its log.
proc wave::operating_points {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read the simulator log '$path'"
    }
    set text [::read $channel]
    close $channel
    if {[string first "Transient op started" $text] >= 0} {
        error "an operating point in $path fell back to a transient op"
    }
}

# Stop unless the run's environment names every variable listed
proc wave::environment {names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
}

# Run a figure script's main procedure on its run folder, when it is the script run
proc wave::run {name command} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
        return
    }
    if {[llength $::argv] > 0} {
        set folder [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts stderr "$name: no run folder given"
        exit 1
    }
    if {[catch {$command $folder} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
