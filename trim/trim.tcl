# Production trim procedure

namespace eval trim {
    # mirror and target
    variable base_units 251
    variable target_swing 0.8
    variable max_code 127
    variable max_channels 2
}

# Check a channel count
proc trim::channel_count {channels} {
    variable max_channels
    if {![regexp {^[0-9]+$} $channels] || $channels < 1 || $channels > $max_channels} {
        error "the part has 1 to $max_channels channels, not '$channels'"
    }
    scan $channels %d channels
    return $channels
}

# Name the ones and zeros readings of a channel
# The first channel keeps the mono part's names, so a mono readings file reads as before.
proc trim::keys {channel} {
    if {$channel == 1} {
        return {ones zeros}
    }
    return [list ones$channel zeros$channel]
}

# Find the channel that a reading name belongs to, 0 for the code
proc trim::channel_of {key} {
    variable max_channels
    if {$key eq "code"} {
        return 0
    }
    for {set channel 1} {$channel <= $max_channels} {incr channel} {
        if {$key in [keys $channel]} {
            return $channel
        }
    }
    return -1
}

# Read tester lines into a dictionary of code, ones and zeros
proc trim::parse {text {channels 1}} {
    set channels [channel_count $channels]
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
        set channel [channel_of $key]
        if {$channel < 0} {
            error "line $number has an unknown reading '$key'"
        }
        if {$channel > $channels} {
            error "line $number gives the $key reading of channel $channel, but the part has only $channels"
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
    if {![dict exists $readings code]} {
        error "the code reading is missing"
    }
    for {set channel 1} {$channel <= $channels} {incr channel} {
        foreach key [keys $channel] {
            if {[dict exists $readings $key]} {
                continue
            }
            if {$channels == 1} {
                error "the $key reading is missing"
            }
            error "the $key reading of channel $channel is missing, and the part has $channels channels"
        }
    }
    return $readings
}

# Take each channel's swing, ones minus zeros
proc trim::swings {readings channels} {
    set channels [channel_count $channels]
    set swings {}
    for {set channel 1} {$channel <= $channels} {incr channel} {
        lassign [keys $channel] ones zeros
        foreach key [list $ones $zeros] {
            if {![dict exists $readings $key]} {
                error "the $key reading is missing"
            }
        }
        set swing [expr {[dict get $readings $ones] - [dict get $readings $zeros]}]
        if {$swing <= 0} {
            error "the swing $ones minus $zeros is $swing V, not positive"
        }
        lappend swings $swing
    }
    return $swings
}

# Turn readings into the code that gives the target swing
# A stereo part has one trim for both channels, so it is trimmed on the mean of their swings.
proc trim::code {readings {channels 1}} {
    variable base_units
    variable target_swing
    variable max_code

    set read_code [dict get $readings code]
    if {$read_code < 0 || $read_code > $max_code} {
        error "the readings were taken at code $read_code, outside 0 to $max_code"
    }
    set swings [swings $readings $channels]
    set swing [expr {[tcl::mathop::+ {*}$swings] / [llength $swings]}]

    # The full scale goes as 1/(base_units + code), so scale the units to the target
    set units [expr {($base_units + $read_code) * $swing / $target_swing}]
    set code [expr {round($units - $base_units)}]
    if {$code < 0 || $code > $max_code} {
        set name [expr {[llength $swings] > 1 ? "mean swing" : "swing"}]
        error [format "the part needs code %d (%s %.4f V at code %d), outside 0 to %d" \
                   $code $name $swing $read_code $max_code]
    }
    return $code
}

# Read a readings file and return its code
proc trim::from_file {path {channels 1}} {
    set channels [channel_count $channels]
    if {[catch {open $path r} channel]} {
        error "cannot read the readings file '$path'"
    }
    set text [read $channel]
    close $channel
    return [code [parse $text $channels] $channels]
}

# Run as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set channels 1
    if {[lindex $argv 0] eq "-channels" && [llength $argv] == 3} {
        set channels [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh trim/trim.tcl ?-channels 1|2? READINGS"
        exit 2
    }
    if {[catch {trim::from_file [lindex $argv 0] $channels} result]} {
        puts stderr "trim: $result"
        exit 1
    }
    puts $result
}
