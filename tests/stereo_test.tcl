# Stereo figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stereo.tcl]
source [file join $root benches post powerup2.tcl]
set scratch [file join $root build tests stereo]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

# Write each run's wave with a constant output of the other channel, supply and tails' current
proc write_runs {folder levels supplies tails} {
    file mkdir $folder
    foreach {name level} $levels {
        set times {}
        set channel [lindex [dict get $stereo::runs $name] 0]
        set stop [expr {[lindex [stereo::window $channel] 1] + 2e-9}]
        for {set i 0} {$i <= 1000} {incr i} {
            lappend times [expr {$i * $stop / 1000.0}]
        }
        set count [llength $times]
        write_columns [file join $folder ${name}_wave.txt] $times \
            [list [lrepeat $count $level] [lrepeat $count [dict get $supplies $name]] [lrepeat $count $tails]]
    }
}

# Give a figure of the runs' readings
proc figure {levels supplies tails name} {
    set readings [dict create]
    foreach {run level} $levels {
        dict set readings $run [list $level [dict get $supplies $run] $tails]
    }
    return [dict get [stereo::figures $readings] $name]
}

set supplies {first0 300e-6 first4 310e-6 first8 300e-6 second0 300e-6 second4 320e-6 second8 300e-6}
set tails 290e-6

# Timing of the runs
puts "timing"
expect first_clocks {stereo::clocks first} 32 0
expect second_clocks {stereo::clocks second} 56 0
expect_error no_third {stereo::clocks third} "no channel 'third'"
expect window_length {expr {[lindex [stereo::window second] 1] - [lindex [stereo::window second] 0]}} [expr {8 * 81.380208e-9}] 1e-15
expect window_end {lindex [stereo::window second] 1} [expr {11e-9 + 56 * 81.380208e-9}] 1e-15
expect code4_falls {regexp -all {[0-9.]+e-0[0-9] \{vdd\} [0-9.]+e-0[0-9] 0} [stereo::pwl din 4 64]} 8 0
expect code0_falls_once {regexp -all {e-0[0-9] 0} [stereo::pwl din 0 64]} 1 0
expect code8_flat {regexp -all {e-0[0-9]} [stereo::pwl din 8 64]} 0 0
expect_error code_nine {stereo::pwl din 9 64} "outside 0 to 8"
expect_error code_word {stereo::pwl din half 64} "outside 0 to 8"

# A shift of 80 uV is 0.01% of the 800 mV full scale
puts "known crosstalk"
set even {first0 -0.4 first4 -0.4 first8 -0.4 second0 -0.4 second4 -0.4 second8 -0.4}
expect none {figure $even $supplies $tails crosstalk_pct} 0 1e-9
set to_second {first0 -0.4 first4 -0.39992 first8 -0.4 second0 -0.4 second4 -0.4 second8 -0.4}
expect to_second {figure $to_second $supplies $tails to_second_pct} 0.01 1e-9
expect to_second_worst {figure $to_second $supplies $tails crosstalk_pct} 0.01 1e-9
expect to_second_not_first {figure $to_second $supplies $tails to_first_pct} 0 1e-9
set downwards {first0 -0.4 first4 -0.40008 first8 -0.4 second0 -0.4 second4 -0.4 second8 -0.4}
expect downwards {figure $downwards $supplies $tails to_second_pct} 0.01 1e-9
expect eight_against_zero {figure {first0 -0.4 first4 -0.4 first8 -0.40004 second0 0.4 second4 0.4 second8 0.4} $supplies $tails crosstalk_pct} 0.005 1e-9

# The worse direction is taken in both orders
set first_worse {first0 0 first4 0.000128 first8 0 second0 0 second4 0.00004 second8 0}
set second_worse {first0 0 first4 0.00004 first8 0 second0 0 second4 0.000128 second8 0}
expect first_worse {figure $first_worse $supplies $tails crosstalk_pct} 0.016 1e-9
expect second_worse {figure $second_worse $supplies $tails crosstalk_pct} 0.016 1e-9
expect second_worse_to_first {figure $second_worse $supplies $tails to_first_pct} 0.016 1e-9

# Both 4/8 runs less the tails' current they share, plus the reference
puts "supply current"
expect supply {figure $even $supplies $tails idd_ua} 365 1e-6
expect supply_swapped {figure $even {first0 0 first4 320e-6 first8 0 second0 0 second4 310e-6 second8 0} $tails idd_ua} 365 1e-6
expect_error supply_below_tails {figure $even $supplies 315e-6 idd_ua} "not above their tails'"
expect_error tails_zero {figure $even $supplies 0 idd_ua} "not a positive current"
expect_error missing_run {stereo::figures [dict create first0 {0 0 0} first4 {0 0 0} first8 {0 0 0}]} "the run second0 has no readings"

# Read the runs' waves
puts "waves"
set folder [file join $scratch runs]
write_runs $folder $to_second $supplies $tails
expect wave_crosstalk {dict get [stereo::figures [stereo::readings $folder]] crosstalk_pct} 0.01 1e-6
expect wave_supply {dict get [stereo::figures [stereo::readings $folder]] idd_ua} 365 1e-6
file delete [file join $folder second4_wave.txt]
expect_error wave_missing {stereo::readings $folder} "cannot read the waveform file"
set channel [open [file join $folder second4_wave.txt] w]
puts $channel " 0.0 1e-9 0.0 2e-4 0.0 1e-4\n 1e-9 1e-9 1e-9 2e-4x 1e-9 1e-4"
close $channel
expect_error wave_garbled {stereo::readings $folder} "not a number"
set channel [open [file join $folder second4_wave.txt] w]
puts $channel " 0.0 1e-9 0.0 2e-4 0.0 1e-4\n 1e-6 1e-9 1e-6 2e-4 1e-6 1e-4"
close $channel
expect_error wave_short {stereo::readings $folder} "outside"

# Power-up of both channels, exponentials of 8 and 12 us from an edge at 1 us
puts "power-up of both channels"
set times {}
set fast {}
set slow {}
for {set i 0} {$i <= 1000} {incr i} {
    set time [expr {$i * 250e-9}]
    lappend times $time
    set after [expr {max(0.0, $time - 1e-6)}]
    lappend fast [expr {0.4 * (1.0 - exp(-$after / 8e-6))}]
    lappend slow [expr {0.41 * (1.0 - exp(-$after / 12e-6))}]
}
write_columns [file join $scratch fast_slow.txt] $times [list $fast $slow]
write_columns [file join $scratch slow_fast.txt] $times [list $slow $fast]
set fast_slow [wave::read [file join $scratch fast_slow.txt] 2]
set slow_fast [wave::read [file join $scratch slow_fast.txt] 2]
set expected [expr {12.0 * log(1000.0)}]
expect later_second {expr {1e6 * [lindex [powerup2::times $fast_slow {0.4 0.41} 1e-6] 2]}} $expected 0.05
expect later_first {expr {1e6 * [lindex [powerup2::times $slow_fast {0.41 0.4} 1e-6] 2]}} $expected 0.05
expect first_alone {expr {1e6 * [lindex [powerup2::times $fast_slow {0.4 0.41} 1e-6] 0]}} [expr {8.0 * log(1000.0)}] 0.05
expect_error swapped_finals {powerup2::times $fast_slow {0.41 0.4} 1e-6} "outside the band"

puts "stereo: $passed passed, $failed failed"
exit [expr {$failed > 0}]
