# Clock and delay line figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {clock_gen delay_line release} {
    source [file join $root benches post $script.tcl]
}
set cases [file join $root tests cases timing]
set scratch [file join $root build tests timing]
file delete -force $scratch
file mkdir [file join $scratch empty] [file join $scratch clock] [file join $scratch line] [file join $scratch release]

source [file join $root tests harness.tcl]

proc write_params {path params} {
    set channel [open $path w]
    dict for {name value} $params {
        puts $channel "$name $value"
    }
    close $channel
}

# Build a signal of ramps, each a list of start time, end time and end level
proc ramps {initial steps} {
    set points [list 0.0 $initial]
    set level $initial
    foreach step [lsort -real -index 0 $steps] {
        lassign $step from to next
        lappend points $from $level $to $next
        set level $next
    }
    return $points
}

# Interpolate a signal's points at sorted times
proc sample {points times} {
    set values {}
    set i 0
    set last [expr {[llength $points] / 2 - 1}]
    foreach t $times {
        while {$i < $last && [lindex $points [expr {2 * $i + 2}]] <= $t} {
            incr i
        }
        if {$i == $last} {
            lappend values [lindex $points end]
            continue
        }
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] t0 v0 t1 v1
        if {$t1 == $t0} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Sample signals on the union of their corners, so that interpolation is exact
proc signals_wave {signals stop} {
    set all [list 0.0 $stop]
    foreach points $signals {
        foreach {t v} $points {
            if {$t > 0 && $t < $stop} {
                lappend all [expr {round($t * 1e15) * 1e-15}]
            }
        }
    }
    set times [lsort -real -unique $all]
    set values [lmap points $signals {sample $points $times}]
    return [dict create path synthetic time $times values $values]
}

# Make a ramp of a given length through a level at a given time
proc ramp_through {vdd level time direction} {
    set length 0.5e-9
    if {$direction eq "rise"} {
        set from [expr {$time - $length * $level / $vdd}]
        return [list $from [expr {$from + $length}] $vdd]
    }
    set from [expr {$time - $length * ($vdd - $level) / $vdd}]
    return [list $from [expr {$from + $length}] 0.0]
}

# Level crossings on a triangle and its mirror
puts "level crossings"
set triangle [dict create path synthetic time {0 1 2 3 4} values {{0.0 2.0 0.0 2.0 0.0} {2.0 0.0 2.0 0.0 2.0}}]
expect crossing_first_rise {lindex [wave::crossings $triangle 0 0.5 rise] 0} 0.25 1e-12
expect crossing_second_rise {lindex [wave::crossings $triangle 0 0.5 rise] 1} 2.25 1e-12
expect crossing_first_fall {lindex [wave::crossings $triangle 0 0.5 fall] 0} 1.75 1e-12
expect crossing_mirror_fall {lindex [wave::crossings $triangle 1 0.5 fall] 0} 0.75 1e-12
expect crossing_count_either {llength [wave::crossings $triangle 0 0.5]} 4 0
expect crossing_none_above {llength [wave::crossings $triangle 0 2.5]} 0 0
expect crossing_touch_once {llength [wave::crossings [dict create path synthetic time {0 1 2} values {{0.0 1.0 0.0}}] 0 1.0]} 1 0

# Make the phases of one clock from the times their gates cross
proc phases {crossings} {
    set vdd 1.8
    set low 0.3
    set high 1.5
    dict with crossings {}
    set ph1 [ramps 0.0 [list [ramp_through $vdd $low $ph1_on rise] [ramp_through $vdd $low $ph1_off fall]]]
    set ph1b [ramps $vdd [list [ramp_through $vdd $high $ph1b_on fall] [ramp_through $vdd $high $ph1b_off rise]]]
    set ph2 [ramps $vdd [list [ramp_through $vdd $low $ph2_off fall] [ramp_through $vdd $low $ph2_on rise]]]
    set ph2b [ramps 0.0 [list [ramp_through $vdd $high $ph2b_off rise] [ramp_through $vdd $high $ph2b_on fall]]]
    set clk [ramps 0.0 [list {9e-9 9.5e-9 1.8} {49e-9 49.5e-9 0.0}]]
    return [signals_wave [list $ph1 $ph1b $ph2 $ph2b $clk] 100e-9]
}

# Phase 2 closes by phb and phase 1 opens by phb at the rising edge, ph closes and opens at the falling edge
set crossings [dict create \
    ph2_off 10.0e-9 ph2b_off 10.2e-9 ph1_on 11.5e-9 ph1b_on 11.4e-9 \
    ph1_off 51.0e-9 ph1b_off 50.8e-9 ph2_on 52.0e-9 ph2b_on 52.3e-9]
set clock_params [dict create vdd 1.8 rise_edge 9e-9 fall_edge 49e-9 stop 90e-9]

puts "clock gap"
expect gap_rise_phb_late {lindex [clock_gen::gaps [phases $crossings] $clock_params] 0} 1.2 1e-6
expect gap_fall_ph_late {lindex [clock_gen::gaps [phases $crossings] $clock_params] 1} 1.0 1e-6
expect gap_rise_ph_late {lindex [clock_gen::gaps [phases [dict replace $crossings ph2_off 10.3e-9 ph2b_off 10.1e-9]] $clock_params] 0} 1.1 1e-6
expect gap_rise_ph_early {lindex [clock_gen::gaps [phases [dict replace $crossings ph1_on 11.3e-9 ph1b_on 11.6e-9]] $clock_params] 0} 1.1 1e-6
expect gap_fall_phb_late {lindex [clock_gen::gaps [phases [dict replace $crossings ph1_off 50.7e-9 ph1b_off 50.9e-9]] $clock_params] 1} 1.1 1e-6
expect gap_fall_phb_early {lindex [clock_gen::gaps [phases [dict replace $crossings ph2_on 52.4e-9 ph2b_on 52.2e-9]] $clock_params] 1} 1.2 1e-6
expect gap_overlap {lindex [clock_gen::gaps [phases [dict replace $crossings ph1b_on 9.9e-9]] $clock_params] 0} -0.3 1e-6

# Swapped polarities and edges
set wave [phases $crossings]
set swapped [dict replace $wave values [lreplace [dict get $wave values] 0 1 [lindex [dict get $wave values] 1] [lindex [dict get $wave values] 0]]]
expect_error gap_swapped_polarity {clock_gen::gaps $swapped $clock_params} "ph1 does not rise"
set inverted [dict replace $wave values [lreplace [dict get $wave values] 4 4 [lmap v [lindex [dict get $wave values] 4] {expr {1.8 - $v}}]]]
expect_error gap_inverted_clock {clock_gen::gaps $inverted $clock_params} "clk does not rise"
expect_error gap_swapped_edges {clock_gen::gaps $wave [dict replace $clock_params rise_edge 49e-9 fall_edge 9e-9]} "out of order"
expect_error gap_window_past_end {clock_gen::gaps $wave [dict replace $clock_params stop 120e-9]} "before the window's end"

# Missing edges
expect_error gap_no_ph2b_rise {clock_gen::gaps [phases [dict replace $crossings ph2b_off 60e-9 ph2b_on 70e-9]] $clock_params} "ph2b does not rise through 1.500 V between 9.000 ns and 49.000 ns"
expect_error gap_no_ph1_fall {clock_gen::gaps [phases [dict replace $crossings ph1_off 95e-9]] $clock_params} "ph1 does not fall through 0.300 V between 49.000 ns and 90.000 ns"
expect_error crossings_bad_direction {wave::crossings $wave 0 0.3 up} "unknown crossing direction"

# Bad clock files
puts "clock files"
set names {vdd rise_edge fall_edge stop}
expect_error clock_no_wave {wave::read [file join $cases no_such_wave.txt] 5} "cannot read"
expect_error clock_wave_garbled {wave::read [file join $cases clock_wave_garbled.txt] 5} "not a number: '1.62o'"
expect_error clock_wave_four_columns {wave::read [file join $cases clock_wave_four_columns.txt] 5} "has 8 fields, expected 10"
expect_error clock_timing_no_stop {wave::params [file join $cases clock_timing_no_stop.txt] $names} "gives no stop"
expect_error clock_timing_garbled {wave::params [file join $cases clock_timing_garbled.txt] $names} "garbled line"

# Run the script on known phases, on bad files and on an empty folder
set folder [file join $scratch clock]
write_columns [file join $folder clock_gen_wave.txt] [dict get $wave time] [dict get $wave values]
write_params [file join $folder clock_gen_timing.txt] $clock_params
set script [file join $root benches post clock_gen.tcl]
expect_output clock_script_known "*gap_ns = 1.2000*gap_ns = 1.0000" $script $folder
foreach {name file reason} {
    clock_script_garbled_wave clock_wave_garbled.txt "not a number"
    clock_script_no_stop clock_timing_no_stop.txt "gives no stop"
} {
    set target [expr {[string match *wave* $file] ? "clock_gen_wave.txt" : "clock_gen_timing.txt"}]
    file copy -force [file join $cases $file] [file join $folder $target]
    expect_refusal $name $reason $script $folder
    write_columns [file join $folder clock_gen_wave.txt] [dict get $wave time] [dict get $wave values]
    write_params [file join $folder clock_gen_timing.txt] $clock_params
}
expect_refusal clock_script_empty_folder "cannot read" $script [file join $scratch empty]

# Delay line timing and pattern
set vdd 1.8
set period 80e-9
set start 10e-9
set pattern {1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0}
set stop [expr {$start + 24.25 * $period}]
set line_params [dict create vdd $vdd period $period start $start first_sample [expr {$start + 0.75 * $period}] \
    tap1_bits 24 tap20_bits 5 settle 5e-9 bits 24]
set j 0
foreach bit $pattern {
    dict set line_params bit$j $bit
    incr j
}

# Make the ramps of a tap, later by a number of clocks, with flipped bits and extra delays
proc tap_steps {stage late flips delays complement} {
    global vdd period start pattern
    set steps {}
    set previous 0
    set j 0
    foreach bit $pattern {
        if {$j in $flips} {
            set bit [expr {1 - $bit}]
        }
        if {$bit != $previous} {
            set from [expr {$start + ($j + $stage - 1 + $late + 0.5) * $period + 1e-9 + [expr {[dict exists $delays $j] ? [dict get $delays $j] : 0.0}]}]
            set level [expr {($bit ^ $complement) * $vdd}]
            lappend steps [list $from [expr {$from + 1e-9}] $level]
        }
        set previous $bit
        incr j
    }
    return $steps
}

# Delay tap 10 or its complement so that each change crosses at the given level
proc cross_delays {levels} {
    global vdd pattern
    set tap {}
    set complement {}
    set previous 0
    set j 0
    set k 0
    foreach bit $pattern {
        if {$bit != $previous} {
            set level [expr {$k < [llength $levels] ? [lindex $levels $k] : 1.575}]
            set skew [expr {1e-9 * (2 * $level / $vdd - 1)}]
            if {!$bit} {
                set skew [expr {-$skew}]
            }
            if {$skew >= 0} {
                dict set complement $j $skew
            } else {
                dict set tap $j [expr {-$skew}]
            }
            incr k
        }
        set previous $bit
        incr j
    }
    return [list $tap $complement]
}

# Make a stored node that droops over given holds, each a clock index and a size
proc stored {second droops} {
    global period start
    set steps {}
    foreach {j size} $droops {
        set from [expr {$start + $j * $period + $second * $period / 2}]
        set to [expr {$from + $period / 2}]
        lappend steps [list $from $to [expr {0.9 - $size}]] [list [expr {$to + 1e-9}] [expr {$to + 2e-9}] 0.9]
    }
    return [ramps 0.9 $steps]
}

# Make the whole synthetic line
proc line_wave {args} {
    global vdd period start stop pattern
    set options [dict merge {late 0 flips {} levels {} n1 {} n3 {} din {} glitch 0} $args]
    dict with options {}

    set clk {}
    for {set k 0} {$start + $k * $period < $stop} {incr k} {
        set edge [expr {$start + $k * $period}]
        lappend clk [list $edge [expr {$edge + 0.5e-9}] $vdd]
        lappend clk [list [expr {$edge + $period / 2}] [expr {$edge + $period / 2 + 0.5e-9}] 0.0]
    }
    set steps {}
    set previous 0
    set j 0
    foreach bit [expr {$din eq "" ? $pattern : $din}] {
        if {$bit != $previous} {
            set from [expr {$start + $j * $period}]
            lappend steps [list $from [expr {$from + 0.5e-9}] [expr {$bit * $vdd}]]
        }
        set previous $bit
        incr j
    }
    lassign [cross_delays $levels] tap_delays complement_delays
    set tap10 [tap_steps 10 0 {} $tap_delays 0]
    set tapb10 [tap_steps 10 0 {} $complement_delays 1]
    if {$glitch} {
        lappend tap10 {30e-9 30.5e-9 1.8} {32e-9 32.5e-9 0.0}
        lappend tapb10 {30e-9 30.5e-9 0.0} {32e-9 32.5e-9 1.8}
    }
    set signals [list [ramps 0.0 $clk] [ramps 0.0 $steps] \
        [ramps 0.0 [tap_steps 1 $late $flips {} 0]] [ramps $vdd [tap_steps 1 $late $flips {} 1]] \
        [ramps 0.0 [tap_steps 20 $late $flips {} 0]] [ramps $vdd [tap_steps 20 $late $flips {} 1]] \
        [ramps 0.0 $tap10] [ramps $vdd $tapb10] [stored 1 $n1] [stored 0 $n3]]
    return [signals_wave $signals $stop]
}

proc line_figure {name args} {
    global line_params
    set wave [line_wave {*}$args]
    set bits [delay_line::pattern $line_params]
    delay_line::check_drive $wave $line_params $bits
    return [delay_line::$name $wave $line_params $bits]
}

puts "delay line bits"
expect line_perfect {line_figure errors} 0 0
expect line_one_flip {line_figure errors flips 5} 1 0
expect line_one_flip_at_end {line_figure errors flips 23} 1 0
expect line_flip_in_both_taps {line_figure errors flips 3} 2 0
expect line_clock_late {line_figure errors late 1} 12 0
expect_error line_din_off_pattern {line_figure errors din [lreplace $pattern 3 3 1]} "din is 1.800 V in bit 3, which is 0"
expect_error line_clock_shifted {delay_line::check_drive [line_wave] [dict replace $line_params start 20e-9] $pattern} "clk rises at 10.250 ns, expected just after 20.000 ns"
expect_error line_clock_short {delay_line::check_drive [line_wave] [dict replace $line_params bits 30] [lrepeat 30 0]} "clk rises 25 times, the pattern needs 30"
expect_error line_tap_beyond_pattern {delay_line::errors [line_wave] [dict replace $line_params tap20_bits 25] $pattern} "tap 20 checks 25 bits, the pattern holds 24"

puts "delay line droop"
expect droop_none {line_figure droop} 0.0 1e-9
expect droop_n3_larger {line_figure droop n3 {4 0.003} n1 {9 0.002}} 3.0 1e-9
expect droop_n1_larger {line_figure droop n3 {4 0.002} n1 {9 0.003}} 3.0 1e-9
expect droop_rising {line_figure droop n1 {2 -0.004 9 0.003}} 4.0 1e-9
expect droop_last_hold {line_figure droop n1 {22 0.005}} 5.0 1e-9

puts "delay line crossings"
set levels [lrepeat 7 1.575]
expect cross_all_equal {line_figure cross levels $levels} 1.575 1e-9
expect cross_lowest_first {line_figure cross levels [lreplace $levels 0 0 1.35]} 1.35 1e-9
expect cross_lowest_last {line_figure cross levels [lreplace $levels end end 1.35]} 1.35 1e-9
expect cross_lowest_falling {line_figure cross levels [lreplace $levels 3 3 1.125]} 1.125 1e-9
expect cross_below_half {line_figure cross levels [lreplace $levels 2 2 0.675]} 0.675 1e-9
expect_error cross_glitch {line_figure cross glitch 1} "crossed its complement 9 times, expected 7"
set wave [line_wave]
set count [llength [dict get $wave time]]
set stuck [dict replace $wave values [lreplace [dict get $wave values] 6 7 [lrepeat $count 0.0] [lrepeat $count $vdd]]]
expect_error cross_stuck {delay_line::cross $stuck $line_params $pattern} "crossed its complement 0 times, expected 7"
expect_error cross_unchanged_pattern {delay_line::cross $stuck $line_params [lrepeat 24 0]} "never changes tap 10"

puts "delay line pattern"
expect_error pattern_missing_bit {delay_line::pattern [dict remove $line_params bit7]} "gives no bit7"
expect_error pattern_not_a_bit {delay_line::pattern [dict replace $line_params bit7 2]} "bit7 is 2, not 0 or 1"
expect_error pattern_extra_bit {delay_line::pattern [dict replace $line_params bit24 1]} "more than 24 bits"
expect_error pattern_fraction_count {delay_line::pattern [dict replace $line_params bits 23.5]} "bits is 23.5, not a whole number"

# Bad delay line files
puts "delay line files"
expect_error line_no_wave {wave::read [file join $cases no_such_wave.txt] 10} "cannot read"
expect_error line_wave_garbled {wave::read [file join $cases line_wave_garbled.txt] 10} "not a number: 'nan'"
expect_error line_wave_nine_columns {wave::read [file join $cases line_wave_nine_columns.txt] 10} "has 18 fields, expected 20"
expect_error line_timing_no_settle {wave::params [file join $cases line_timing_no_settle.txt] $delay_line::names} "gives no settle"
expect_error line_timing_garbled {wave::params [file join $cases line_timing_garbled.txt] $delay_line::names} "garbled line: 'bit3 1 0'"

# Run the script on a known line, on bad files and on an empty folder
set folder [file join $scratch line]
set wave [line_wave flips 5 n3 {4 0.003} levels [lreplace $levels 4 4 1.35]]
write_columns [file join $folder delay_line_wave.txt] [dict get $wave time] [dict get $wave values]
write_params [file join $folder delay_line_timing.txt] $line_params
set script [file join $root benches post delay_line.tcl]
expect_output line_script_known "*errors = 1*droop_mv = 3.0000*cross_v = 1.3500" $script $folder
foreach {name file reason} {
    line_script_garbled_wave line_wave_garbled.txt "not a number"
    line_script_no_settle line_timing_no_settle.txt "gives no settle"
} {
    set target [expr {[string match *wave* $file] ? "delay_line_wave.txt" : "delay_line_timing.txt"}]
    file copy -force [file join $cases $file] [file join $folder $target]
    expect_refusal $name $reason $script $folder
    write_columns [file join $folder delay_line_wave.txt] [dict get $wave time] [dict get $wave values]
    write_params [file join $folder delay_line_timing.txt] $line_params
}
expect_refusal line_script_empty_folder "cannot read" $script [file join $scratch empty]

# Mute release timing
# Three clocks of 80 ns. Mute holds the second clock, so its two edges move no phase line.
set release_cases [file join $root tests cases release]
set release_crossings [dict create \
    rise1 {ph2_off 11.0e-9 ph2b_off 11.1e-9 ph1_on 12.3e-9 ph1b_on 12.2e-9} \
    fall1 {ph1_off 51.0e-9 ph1b_off 50.9e-9 ph2_on 52.5e-9 ph2b_on 52.4e-9} \
    rise3 {ph2_off 171.0e-9 ph2b_off 171.2e-9 ph1_on 172.0e-9 ph1b_on 172.1e-9} \
    fall3 {ph1_off 211.0e-9 ph1b_off 211.1e-9 ph2_on 212.0e-9 ph2b_on 212.2e-9}]

# Make the phases, clock and mute of the three clocks, with extra ramps for each line
proc release_wave {crossings args} {
    set vdd 1.8
    set low 0.3
    set high 1.5
    set options [dict merge {ph1 {} ph1b {} ph2 {} ph2b {} clk {} mute {} stop 250e-9} $args]
    set steps [dict create ph1 [dict get $options ph1] ph1b [dict get $options ph1b] \
        ph2 [dict get $options ph2] ph2b [dict get $options ph2b]]
    dict for {edge times} $crossings {
        dict with times {}
        if {[string match rise* $edge]} {
            dict lappend steps ph2 [ramp_through $vdd $low $ph2_off fall]
            dict lappend steps ph2b [ramp_through $vdd $high $ph2b_off rise]
            dict lappend steps ph1 [ramp_through $vdd $low $ph1_on rise]
            dict lappend steps ph1b [ramp_through $vdd $high $ph1b_on fall]
        } else {
            dict lappend steps ph1 [ramp_through $vdd $low $ph1_off fall]
            dict lappend steps ph1b [ramp_through $vdd $high $ph1b_off rise]
            dict lappend steps ph2 [ramp_through $vdd $low $ph2_on rise]
            dict lappend steps ph2b [ramp_through $vdd $high $ph2b_on fall]
        }
    }
    set clk [dict get $options clk]
    foreach edge {10e-9 90e-9 170e-9} {
        lappend clk [list $edge [expr {$edge + 0.5e-9}] $vdd]
        lappend clk [list [expr {$edge + 40e-9}] [expr {$edge + 40.5e-9}] 0.0]
    }
    set mute [concat {{5e-9 5.5e-9 0.0} {70e-9 70.5e-9 1.8} {140e-9 140.5e-9 0.0}} [dict get $options mute]]
    set signals [list [ramps 0.0 [dict get $steps ph1]] [ramps $vdd [dict get $steps ph1b]] \
        [ramps $vdd [dict get $steps ph2]] [ramps 0.0 [dict get $steps ph2b]] [ramps 0.0 $clk] [ramps $vdd $mute]]
    return [signals_wave $signals [dict get $options stop]]
}

proc release_gap {which args} {
    global release_crossings
    set gaps [release::gaps [release_wave $release_crossings {*}$args] 1.8]
    return [tcl::mathfunc::$which {*}$gaps]
}

puts "release gaps"
expect release_gap_least {release_gap min} 0.8 1e-6
expect release_gap_greatest {release_gap max} 1.4 1e-6
expect release_gap_count {llength [release::gaps [release_wave $release_crossings] 1.8]} 4 0
set early [dict replace $release_crossings rise1 {ph2_off 11.0e-9 ph2b_off 11.1e-9 ph1_on 11.7e-9 ph1b_on 11.8e-9}]
expect release_gap_least_early {tcl::mathfunc::min {*}[release::gaps [release_wave $early] 1.8]} 0.6 1e-6
set late [dict replace $release_crossings fall3 {ph1_off 211.0e-9 ph1b_off 211.1e-9 ph2_on 213.8e-9 ph2b_on 213.9e-9}]
expect release_gap_greatest_late {tcl::mathfunc::max {*}[release::gaps [release_wave $late] 1.8]} 2.7 1e-6
set overlap [dict replace $release_crossings rise3 {ph2_off 171.0e-9 ph2b_off 171.2e-9 ph1_on 171.1e-9 ph1b_on 172.1e-9}]
expect release_gap_overlap_least {tcl::mathfunc::min {*}[release::gaps [release_wave $overlap] 1.8]} -0.1 1e-6
expect_error release_gap_half_edge {release::gaps [release_wave [dict replace $release_crossings rise3 {ph2_off 171.0e-9 ph2b_off 171.2e-9 ph1_on 260e-9 ph1b_on 260e-9}]] 1.8} "ph1 does not rise through 0.300 V between 170.250 ns and 210.250 ns"
expect_error release_gap_none_held {release::gaps [release_wave [dict merge $release_crossings {
    rise2 {ph2_off 91.0e-9 ph2b_off 91.1e-9 ph1_on 92.3e-9 ph1b_on 92.2e-9}
    fall2 {ph1_off 131.0e-9 ph1b_off 130.9e-9 ph2_on 132.5e-9 ph2b_on 132.4e-9}}]] 1.8} "mute held no clock edge"
expect_error release_gap_none_passed {release::gaps [release_wave {}] 1.8} "no clock edge passed"
expect release_gap_clock_glitch {llength [release::gaps [release_wave $release_crossings clk {{60e-9 60.5e-9 1.8} {61e-9 61.5e-9 0.0}}] 1.8]} 4 0
set wave [release_wave $release_crossings]
set values [dict get $wave values]
lset values 4 [lrepeat [llength [dict get $wave time]] 0.0]
expect_error release_gap_no_clock {release::gaps [dict replace $wave values $values] 1.8} "clk has 0 edges, too few for a run"
expect_error release_gap_short_run {release::gaps [release_wave $release_crossings stop 215e-9] 1.8} "the run ends 4.750 ns after the last clock edge"

puts "release runts"
expect release_runts_none {release::runts [release_wave $release_crossings] 1.8} 0 0
expect release_runt_ph1 {release::runts [release_wave $release_crossings ph1 {{230e-9 230.5e-9 0.96} {231e-9 231.5e-9 0.0}}] 1.8} 1 0
expect release_runt_ph2_dip {release::runts [release_wave $release_crossings ph2 {{100e-9 100.5e-9 1.0} {101e-9 101.5e-9 1.8}}] 1.8} 1 0
expect release_runt_ph1b {release::runts [release_wave $release_crossings ph1b {{100e-9 100.5e-9 1.2} {101e-9 101.5e-9 1.8}}] 1.8} 1 0
expect release_runt_ph2b {release::runts [release_wave $release_crossings ph2b {{230e-9 230.5e-9 1.4} {231e-9 231.5e-9 0.0}}] 1.8} 1 0
expect release_runt_two {release::runts [release_wave $release_crossings ph1 {{230e-9 230.5e-9 0.96} {231e-9 231.5e-9 0.0}} ph2 {{100e-9 100.5e-9 1.0} {101e-9 101.5e-9 1.8}}] 1.8} 2 0
expect release_runt_near_rail {release::runts [release_wave $release_crossings ph1 {{230e-9 230.5e-9 1.49} {231e-9 231.5e-9 0.0}}] 1.8} 1 0
expect release_full_pulse {release::runts [release_wave $release_crossings ph1 {{230e-9 230.5e-9 1.51} {231e-9 231.5e-9 0.0}}] 1.8} 0 0
expect release_small_bump {release::runts [release_wave $release_crossings ph1 {{230e-9 230.5e-9 0.29} {231e-9 231.5e-9 0.0}}] 1.8} 0 0
set wave [release_wave $release_crossings]
set values [dict get $wave values]
lset values 0 0 0.9
expect_error release_runt_start_between {release::runts [dict replace $wave values $values] 1.8} "ph1 starts at 0.900 V, between its rails"
expect_error release_runt_end_between {release::runts [release_wave $release_crossings ph2 {{240e-9 240.5e-9 0.9}}] 1.8} "ph2 ends between its rails, having left its high rail at 240.167 ns"

puts "release count"
expect release_count {release::releases [release_wave $release_crossings] 1.8 2} 2 0
expect_error release_count_short {release::releases [release_wave $release_crossings] 1.8 3} "mute falls 2 times, the deck releases it 3 times"
expect_error release_count_extra {release::releases [release_wave $release_crossings mute {{200e-9 200.5e-9 1.8} {220e-9 220.5e-9 0.0}}] 1.8 2} "mute falls 3 times, the deck releases it 2 times"

# Bad release files
puts "release files"
expect_error release_no_wave {wave::read [file join $release_cases no_such_wave.txt] 6} "cannot read"
expect_error release_wave_garbled {wave::read [file join $release_cases wave_garbled.txt] 6} "not a number: '0.3x'"
expect_error release_wave_five_columns {wave::read [file join $release_cases wave_five_columns.txt] 6} "has 10 fields, expected 12"
expect_error release_timing_no_releases {wave::params [file join $release_cases timing_no_releases.txt] {vdd releases}} "gives no releases"
expect_error release_timing_garbled {wave::params [file join $release_cases timing_garbled.txt] {vdd releases}} "garbled line: 'releases 45 46'"

# Run the script on known runs, on bad files and on an empty folder
set folder [file join $scratch release]
set script [file join $root benches post release.tcl]
set wave [release_wave $release_crossings ph1 {{230e-9 230.5e-9 0.96} {231e-9 231.5e-9 0.0}}]
write_columns [file join $folder release_wave.txt] [dict get $wave time] [dict get $wave values]
write_params [file join $folder release_timing.txt] {vdd 1.8 releases 2}
expect_output release_script_runt "*runt: ph1 leaves its low rail at 230.156 ns and turns back at 0.960 V*runts = 1*gap_ns = 0.8000*gap_ns = 1.4000" $script $folder
set wave [release_wave $release_crossings]
write_columns [file join $folder release_wave.txt] [dict get $wave time] [dict get $wave values]
expect_output release_script_known "*runts = 0*4 clock edges passed, 2 held by mute*gap_ns = 0.8000*gap_ns = 1.4000" $script $folder
foreach {name file target reason} {
    release_script_garbled_wave wave_garbled.txt release_wave.txt "not a number"
    release_script_no_releases timing_no_releases.txt release_timing.txt "gives no releases"
} {
    file copy -force [file join $release_cases $file] [file join $folder $target]
    expect_refusal $name $reason $script $folder
    write_columns [file join $folder release_wave.txt] [dict get $wave time] [dict get $wave values]
    write_params [file join $folder release_timing.txt] {vdd 1.8 releases 2}
}
write_params [file join $folder release_timing.txt] {vdd 1.8 releases 5}
expect_refusal release_script_wrong_count "mute falls 2 times, the deck releases it 5 times" $script $folder
expect_refusal release_script_empty_folder "cannot read" $script [file join $scratch empty]


# Release schedule
puts "release schedule"
source [file join $root benches release_schedule.tcl]
set offsets [release_schedule::offsets]
expect schedule_pulses {llength $offsets} 68 0
expect schedule_first_offset {lindex $offsets 0} 40.690104 1e-6
expect schedule_near_falling {lindex $offsets 12} 43.690104 1e-6
expect schedule_spread_end {lindex $offsets 21} 77.880208 1e-6
expect schedule_near_rising {lindex $offsets 34} 0.0 1e-9
lassign [release_schedule::times] first_release pulses stop
expect schedule_first_release {set first_release} 71.035156 1e-6
expect schedule_half_clock {expr {[lindex $pulses 5 1] - [lindex $pulses 5 0]}} 40.690104 1e-6
expect schedule_release_low {expr {[lindex $pulses 47 0] - [lindex $pulses 46 0]}} 81.880208 1e-6
expect schedule_release_high {expr {[lindex $pulses 1 0] - [lindex $pulses 0 0]}} 163.010417 1e-6
expect schedule_stop {set stop} 9531.484336 1e-5
report [release_schedule::update [file join $root benches release.sp] 1] schedule_deck_current "the release deck holds the schedule that the generator writes"
report [release_schedule::update [file join $root benches release2.sp] 1] schedule_deck2_current "the second generator's release deck holds the schedule that the generator writes"
set stale [file join $scratch release_stale.sp]
set channel [open $stale w]
puts $channel "* mute schedule, written by benches/release_schedule.tcl\nvmute mutesrc 0 pwl(0 0)\n* end of the mute schedule"
close $channel
report [expr {![release_schedule::update $stale 1]}] schedule_deck_stale "a stale schedule is told apart"
set unmarked [file join $scratch release_unmarked.sp]
set channel [open $unmarked w]
puts $channel "vmute mutesrc 0 0"
close $channel
expect_error schedule_no_markers {release_schedule::update $unmarked 1} "holds no pair of schedule markers"

finish timing_figures
