# Power-up settling figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post powerup.tcl]
set cases [file join $root tests cases powerup]
set scratch [file join $root build tests powerup]
file delete -force $scratch
file mkdir [file join $scratch empty] [file join $scratch run]

source [file join $root tests harness.tcl]

# Give the settling time of a case in microseconds, with its own or given readings
proc settle {wave readings {changes {}}} {
    global cases
    set values [wave::params [file join $cases ${readings}_readings.txt] {final edge}]
    set values [dict merge $values $changes]
    set time [powerup::settle_time [wave::read [file join $cases ${wave}_wave.txt]] \
                  [dict get $values final] [dict get $values edge]]
    return [expr {1e6 * $time}]
}

# Exponentials of 8 us settle in 8 ln(1000) us after the edge, whatever the sign
puts "known settling"
set exponential [expr {8.0 * log(1000.0)}]
expect exponential {settle exponential exponential} $exponential 0.02
expect negative_full_scale {settle negative negative} $exponential 0.02
expect earlier_edge {settle exponential exponential {edge 0.5e-6}} [expr {$exponential + 0.5}] 0.02
expect later_edge {settle exponential exponential {edge 30e-6}} [expr {$exponential - 29.0}] 0.02

# A 20 us ramp to 90%, then 5 us to 0.1%
expect ramp_exponential {settle ramp_exponential ramp_exponential} [expr {20.0 + 5.0 * log(100.0)}] 0.02

# The band is first entered at 9.99 us, but the overshoot leaves it last at 13.6 us
expect overshoot_last_exit {settle overshoot exponential} 13.6 1e-6

# Swings that never settle, or not for long enough
puts "unsettled"
expect_error slow {settle slow exponential} "outside the band"
expect_error ringing {settle ringing exponential} "outside the band"
expect_error cut_short {settle cut_short exponential} "stayed settled for only 23.74 us of the 79 us"
expect_error swapped_sign {settle negative exponential} "outside the band"
expect_error doubled_final {settle exponential exponential {final 0.8}} "outside the band"
expect_error edge_after_settling {settle exponential exponential {edge 100e-6}} "already lies within"
expect_error edge_outside {settle exponential exponential {edge 250e-6}} "lies outside the run"
expect_error zero_final {settle exponential exponential {final 0}} "leaves no band"

# Missing and garbled inputs
puts "inputs"
expect_error no_final {settle exponential no_final} "gives no final"
expect_error no_edge {settle exponential no_edge} "gives no edge"
expect_error garbled_readings {settle exponential garbled} "garbled line: 'final 0.4o'"
expect_error garbled_wave {settle garbled exponential} "line 21 has a field that is not a number: '1.5730-01'"
expect_error no_wave {settle no_such exponential} "cannot read the waveform file"
expect_error no_readings {settle exponential no_such} "cannot read the file"

# Run the script on a known case, on a folder without its readings and on an empty folder
puts "script"
set script [file join $root benches post powerup.tcl]
set folder [file join $scratch run]
file copy [file join $cases exponential_wave.txt] [file join $folder powerup_wave.txt]
file copy [file join $cases exponential_readings.txt] [file join $folder powerup_readings.txt]
expect_output script_known "settle_us = 55.262" $script $folder
file delete [file join $folder powerup_readings.txt]
expect_refusal script_no_readings "cannot read the file" $script $folder
expect_refusal script_empty_folder "cannot read" $script [file join $scratch empty]

finish powerup
