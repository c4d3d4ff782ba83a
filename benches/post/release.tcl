# Mute release figures

source [file join [file dirname [info script]] clock_gen.tcl]

namespace eval release {
    variable columns {ph1 0 ph1b 1 ph2 2 ph2b 3 clk 4 mute 5}
    variable settle 10e-9
}

# Phase swings that turn back before they reach the other rail
# A line leaves a rail when it crosses 0.3 V from it, and must come within 0.3 V of the other rail
# before it crosses back.
proc release::runts {wave vdd} {
    variable columns
    set low $clock_gen::threshold
    set high [expr {$vdd - $clock_gen::threshold}]
    set times [dict get $wave time]

    set found {}
    foreach name {ph1 ph1b ph2 ph2b} {
        set values [lindex [dict get $wave values] [dict get $columns $name]]

        # Start on a rail
        set first [lindex $values 0]
        if {$first <= $low} {
            set rail low
        } elseif {$first >= $high} {
            set rail high
        } else {
            error [format "%s starts at %.3f V, between its rails" $name $first]
        }

        # Follow the line from rail to rail
        set left {}
        set previous_time [lindex $times 0]
        set previous $first
        foreach time $times value $values {
            if {$value <= $low} {
                set band low
            } elseif {$value >= $high} {
                set band high
            } else {
                set band middle
            }
            if {$band eq "middle"} {
                if {$left eq ""} {
                    set level [expr {$rail eq "low" ? $low : $high}]
                    set left [expr {$previous_time + ($time - $previous_time) * ($level - $previous) / ($value - $previous)}]
                    set peak $value
                } elseif {$rail eq "low"} {
                    set peak [expr {max($peak, $value)}]
                } else {
                    set peak [expr {min($peak, $value)}]
                }
            } else {
                if {$band eq $rail && $left ne ""} {
                    lappend found [list $left $name $rail $peak]
                }
                set rail $band
                set left {}
            }
            set previous_time $time
            set previous $value
        }
        if {$left ne ""} {
            error [format "%s ends between its rails, having left its %s rail at %.3f ns" \
                $name $rail [expr {1e9 * $left}]]
        }
    }

    foreach runt [lsort -real -index 0 $found] {
        lassign $runt time name rail peak
        puts [format "runt: %s leaves its %s rail at %.3f ns and turns back at %.3f V" \
            $name $rail [expr {1e9 * $time}] $peak]
    }
    return [llength $found]
}

# Clock edges in order, each a time and rise or fall
proc release::edges {wave vdd} {
    variable columns
    set column [dict get $columns clk]
    set edges {}
    foreach direction {rise fall} {
        foreach time [wave::crossings $wave $column [expr {$vdd / 2}] $direction] {
            lappend edges [list $time $direction]
        }
    }
    return [lsort -real -index 0 $edges]
}

# Count the crossings of the four gate levels of one edge inside a window
proc release::moves {wave vdd closing opening from to} {
    variable columns
    set low $clock_gen::threshold
    set high [expr {$vdd - $clock_gen::threshold}]
    set count 0
    foreach {name level direction} [list ph$closing $low fall ph${closing}b $high rise \
            ph$opening $low rise ph${opening}b $high fall] {
        foreach time [wave::crossings $wave [dict get $columns $name] $level $direction] {
            if {$time > $from && $time <= $to} {
                incr count
            }
        }
    }
    return $count
}

# Gaps at every clock edge that the generator passed, in ns
# An edge at which no phase line moves was held by mute. One at which only some move has no gap
# and stops the script.
proc release::gaps {wave vdd} {
    variable settle
    set edges [edges $wave $vdd]
    if {[llength $edges] < 2} {
        error "clk has [llength $edges] edges, too few for a run"
    }
    set end [lindex [dict get $wave time] end]
    if {[lindex $edges end 0] > $end - $settle} {
        error [format "the run ends %.3f ns after the last clock edge, before its phases settle" \
            [expr {1e9 * ($end - [lindex $edges end 0])}]]
    }

    set gaps {}
    set held 0
    foreach edge $edges next [lrange $edges 1 end] {
        lassign $edge from direction
        set to [expr {$next eq "" ? $end : [lindex $next 0]}]
        if {$direction eq "rise"} {
            lassign {2 1} closing opening
        } else {
            lassign {1 2} closing opening
        }
        if {[moves $wave $vdd $closing $opening $from $to] == 0} {
            incr held
            continue
        }
        lappend gaps [clock_gen::gap $wave $vdd $closing $opening $from $to]
    }
    puts "[llength $gaps] clock edges passed, $held held by mute"
    if {$held == 0} {
        error "mute held no clock edge"
    }
    if {[llength $gaps] == 0} {
        error "no clock edge passed"
    }
    return $gaps
}

# Check that mute was released as often as the deck says
proc release::releases {wave vdd expected} {
    variable columns
    set count [llength [wave::crossings $wave [dict get $columns mute] [expr {$vdd / 2}] fall]]
    if {$count != $expected} {
        error "mute falls $count times, the deck releases it $expected times"
    }
    return $count
}

# Print the figures for a run folder
proc release::main {folder} {
    set wave [wave::read [file join $folder release_wave.txt] 6]
    set params [wave::params [file join $folder release_timing.txt] {vdd releases}]
    set vdd [dict get $params vdd]
    puts "mute released [releases $wave $vdd [dict get $params releases]] times"
    puts [format "runts = %d" [runts $wave $vdd]]
    set gaps [gaps $wave $vdd]
    puts [format "gap_ns = %.4f" [tcl::mathfunc::min {*}$gaps]]
    puts [format "gap_ns = %.4f" [tcl::mathfunc::max {*}$gaps]]
}

wave::run release release::main
