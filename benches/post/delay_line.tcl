# Delay line figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval delay_line {
    variable columns {clk 0 din 1 tap1 2 tapb1 3 tap20 4 tapb20 5 tap10 6 tapb10 7 n1 8 n3 9}
    variable names {vdd period start first_sample tap1_bits tap20_bits settle bits}
}

# Read a column by name at one time
proc delay_line::at {wave name time} {
    variable columns
    return [wave::at $wave [dict get $columns $name] $time]
}

# Read a count that must be a whole number
proc delay_line::count {params name} {
    set value [dict get $params $name]
    if {$value != round($value) || $value < 0} {
        error "$name is $value, not a whole number"
    }
    return [expr {int(round($value))}]
}

# The pattern's bits in order
proc delay_line::pattern {params} {
    set bits {}
    for {set j 0} {$j < [count $params bits]} {incr j} {
        if {![dict exists $params bit$j]} {
            error "the pattern gives no bit$j"
        }
        set bit [dict get $params bit$j]
        if {$bit != 0 && $bit != 1} {
            error "bit$j is $bit, not 0 or 1"
        }
        lappend bits [expr {int($bit)}]
    }
    if {[dict exists $params bit[llength $bits]]} {
        error "the pattern gives more than [llength $bits] bits"
    }
    return $bits
}

# Check that the clock and din follow the timing and the pattern
proc delay_line::check_drive {wave params bits} {
    variable columns
    set vdd [dict get $params vdd]
    set period [dict get $params period]
    set start [dict get $params start]

    # Match every rising clock edge to its place
    set edges [wave::crossings $wave [dict get $columns clk] [expr {$vdd / 2}] rise]
    if {[llength $edges] < [llength $bits]} {
        error "clk rises [llength $edges] times, the pattern needs [llength $bits]"
    }
    set k 0
    foreach edge $edges {
        set due [expr {$start + $k * $period}]
        if {$edge < $due || $edge > $due + 2e-9} {
            error [format "clk rises at %.3f ns, expected just after %.3f ns" [expr {1e9 * $edge}] [expr {1e9 * $due}]]
        }
        incr k
    }

    # Read din in the middle of each bit
    set j 0
    foreach bit $bits {
        set din [at $wave din [expr {$start + ($j + 0.5) * $period}]]
        if {abs($din - $bit * $vdd) > 0.2 * $vdd} {
            error [format "din is %.3f V in bit %d, which is %d" $din $j $bit]
        }
        incr j
    }
}

# Readings of taps 1 and 20 away from their delayed bits
proc delay_line::errors {wave params bits} {
    set vdd [dict get $params vdd]
    set period [dict get $params period]
    set first [dict get $params first_sample]
    set margin [expr {0.2 * $vdd}]

    # Read each tap three quarters into the clock that shows its bit
    # A reading counts as wrong unless the tap and its complement both lie within a fifth of the
    # supply of their rails.
    set errors 0
    set checked 0
    foreach tap {1 20} {
        set count [count $params tap${tap}_bits]
        if {$count > [llength $bits]} {
            error "tap $tap checks $count bits, the pattern holds [llength $bits]"
        }
        for {set j 0} {$j < $count} {incr j} {
            set time [expr {$first + ($j + $tap - 1) * $period}]
            set want [expr {[lindex $bits $j] * $vdd}]
            set value [at $wave tap$tap $time]
            set complement [at $wave tapb$tap $time]
            if {abs($value - $want) > $margin || abs($complement - ($vdd - $want)) > $margin} {
                incr errors
            }
            incr checked
        }
    }
    puts "checked $checked tap readings"
    return $errors
}

# Largest change of a stored node of stage 10 over a hold, scaled to the half clock, in mV
proc delay_line::droop {wave params bits} {
    set period [dict get $params period]
    set start [dict get $params start]
    set settle [dict get $params settle]
    set half [expr {$period / 2}]
    set scale [expr {$half / ($half - $settle)}]

    # Read n3 while clk is high and n1 while it is low
    # Each hold is read from the settle time after its clock edge up to the next edge, once the
    # phases and the previous stage have settled, and the change is scaled to the whole half clock.
    set droop 0.0
    for {set j 0} {$j < [llength $bits] - 1} {incr j} {
        set edge [expr {$start + $j * $period}]
        foreach {name from to} [list n3 [expr {$edge + $settle}] [expr {$edge + $half}] \
                n1 [expr {$edge + $half + $settle}] [expr {$edge + $period}]] {
            set change [expr {abs([at $wave $name $to] - [at $wave $name $from]) * $scale}]
            set droop [expr {max($droop, $change)}]
        }
    }
    return [expr {1e3 * $droop}]
}

# Lowest voltage at which tap 10 crosses its complement
proc delay_line::cross {wave params bits} {
    variable columns
    set period [dict get $params period]
    set start [dict get $params start]
    set settle [dict get $params settle]
    set times [dict get $wave time]
    set tap [lindex [dict get $wave values] [dict get $columns tap10]]
    set complement [lindex [dict get $wave values] [dict get $columns tapb10]]

    # Find the crossings on the difference
    set difference [lmap a $tap b $complement {expr {$a - $b}}]
    set crossings [wave::crossings [dict create path [dict get $wave path] time $times values [list $difference]] 0 0.0]

    # Count the changes of the pattern that reach tap 10 within the run
    # Tap 10 moves once for every change that reaches it, so any other crossing is a glitch.
    set expected 0
    set previous 0
    set j 0
    foreach bit $bits {
        if {$start + ($j + 9.5) * $period + $settle < [lindex $times end]} {
            if {$bit != $previous} {
                incr expected
            }
            set previous $bit
        }
        incr j
    }
    if {[llength $crossings] != $expected} {
        error "tap 10 crossed its complement [llength $crossings] times, expected $expected"
    }
    if {$expected == 0} {
        error "the pattern never changes tap 10"
    }

    set lowest Inf
    foreach time $crossings {
        set lowest [expr {min($lowest, [at $wave tap10 $time])}]
    }
    return $lowest
}

# Print the figures for a run folder
proc delay_line::main {folder} {
    variable names
    set wave [wave::read [file join $folder delay_line_wave.txt] 10]
    set params [wave::params [file join $folder delay_line_timing.txt] $names]
    set bits [pattern $params]
    check_drive $wave $params $bits
    puts [format "errors = %d" [errors $wave $params $bits]]
    puts [format "droop_mv = %.4f" [droop $wave $params $bits]]
    puts [format "cross_v = %.4f" [cross $wave $params $bits]]
}

wave::run delay_line delay_line::main
