# Clock generator gap figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval clock_gen {
    variable columns {ph1 0 ph1b 1 ph2 2 ph2b 3 clk 4}
    variable threshold 0.3
}

# First crossing of a named column inside a window
proc clock_gen::first {wave name level direction from to} {
    variable columns
    foreach time [wave::crossings $wave [dict get $columns $name] $level $direction] {
        if {$time > $from && $time <= $to} {
            return $time
        }
    }
    error [format "%s does not %s through %.3f V between %.3f ns and %.3f ns" \
        $name $direction $level [expr {1e9 * $from}] [expr {1e9 * $to}]]
}

# Gap from the closing phase's last gate off to the opening phase's first gate on, in ns
proc clock_gen::gap {wave vdd closing opening from to} {
    variable threshold
    set low $threshold
    set high [expr {$vdd - $threshold}]

    # Find the four gate crossings
    # A gate conducts while its nfet gate is above 0.3 V or its pfet gate below vdd - 0.3 V.
    set off_n [first $wave ph$closing $low fall $from $to]
    set off_p [first $wave ph${closing}b $high rise $from $to]
    set on_n [first $wave ph$opening $low rise $from $to]
    set on_p [first $wave ph${opening}b $high fall $from $to]

    # Take the later gate off and the earlier gate on
    set off [expr {max($off_n, $off_p)}]
    set on [expr {min($on_n, $on_p)}]
    puts [format "phase %d off at %.4f ns, phase %d on at %.4f ns" $closing [expr {1e9 * $off}] $opening [expr {1e9 * $on}]]
    return [expr {1e9 * ($on - $off)}]
}

# Gaps at the rising and the falling clock edge
proc clock_gen::gaps {wave params} {
    set vdd [dict get $params vdd]
    set rise [dict get $params rise_edge]
    set fall [dict get $params fall_edge]
    set stop [dict get $params stop]
    if {!($rise < $fall && $fall < $stop)} {
        error "the window's edges are out of order (rise $rise s, fall $fall s, stop $stop s)"
    }
    set end [lindex [dict get $wave time] end]
    if {$stop > $end} {
        error [format "the waveform ends at %.3f ns, before the window's end at %.3f ns" [expr {1e9 * $end}] [expr {1e9 * $stop}]]
    }

    # Check that the clock edges fall where the window says
    first $wave clk [expr {$vdd / 2}] rise $rise [expr {($rise + $fall) / 2}]
    first $wave clk [expr {$vdd / 2}] fall $fall [expr {($fall + $stop) / 2}]

    return [list [gap $wave $vdd 2 1 $rise $fall] [gap $wave $vdd 1 2 $fall $stop]]
}

# Print the figures for a run folder
proc clock_gen::main {folder} {
    set wave [wave::read [file join $folder clock_gen_wave.txt] 5]
    set params [wave::params [file join $folder clock_gen_timing.txt] {vdd rise_edge fall_edge stop}]
    foreach gap [gaps $wave $params] {
        puts [format "gap_ns = %.4f" $gap]
    }
}

wave::run clock_gen clock_gen::main
