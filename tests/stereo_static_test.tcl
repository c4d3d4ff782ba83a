# Static stereo bench figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {tail_drains gain_match tap_residue} {
    source [file join $root benches post $script.tcl]
}
source [file join $root benches trim2.tcl]
source [file join $root trim trim.tcl]
set cases [file join $root tests cases stereo_static]
set scratch [file join $root build tests stereo_static]
file delete -force $scratch
file mkdir [file join $scratch empty]

source [file join $root tests harness.tcl]

# Copy a case into a run folder of its own under the name the deck writes
proc run_folder {case name} {
    global cases scratch
    set folder [file join $scratch [file rootname $case]]
    file mkdir $folder
    file copy -force [file join $cases $case] [file join $folder $name]
    return $folder
}

# Read a case file's fields
proc case_fields {case names} {
    global cases
    return [wave::params [file join $cases $case] $names]
}

# Tail drains, core from 0.78 to 0.82 V, one slice 40 mV outside that span on either side
puts "tail drains"
proc drain_figure {case} {
    lassign [tail_drains::drains [case_fields $case [tail_drains::names]]] core slices
    return [expr {1e3 * [tail_drains::largest_difference $core $slices]}]
}
expect drains_slice_high {drain_figure drains_slice_high.txt} 60.0 1e-6
expect drains_slice_low {drain_figure drains_slice_low.txt} 60.0 1e-6
expect drains_inside_span {tail_drains::largest_difference {0.78 0.80 0.82} {0.80 0.80}} 0.02 1e-9
expect drains_core_reversed {tail_drains::largest_difference {0.82 0.80 0.78} {0.80 0.84}} 0.06 1e-9
expect drains_slices_reversed {tail_drains::largest_difference {0.80} {0.77 0.81}} 0.03 1e-9
expect drains_slices_reordered {tail_drains::largest_difference {0.80} {0.81 0.77}} 0.03 1e-9
expect_error drains_none {tail_drains::largest_difference {} {0.8}} "no drains to compare"
expect_error drains_missing_slice {case_fields drains_missing_slice.txt [tail_drains::names]} "gives no slice44"
expect_error drains_garbled {case_fields drains_garbled.txt [tail_drains::names]} "garbled line: 'slice7 0.8O'"
expect_error drains_repeated {case_fields drains_repeated.txt [tail_drains::names]} "gives slice3 twice"
expect_error drains_unread {tail_drains::drains [case_fields drains_unread.txt [tail_drains::names]]} \
    "slice drain of tap 13 reads 0 V, not positive"
set script [file join $root benches post tail_drains.tcl]
expect_output drains_script "*drain_mv = 60.000" $script [run_folder drains_slice_low.txt tail_drains.txt]
expect_refusal drains_script_empty "cannot read" $script [file join $scratch empty]

# Gain match, 0.8 V against 0.804 V in both orders
puts "gain match"
proc gain_figure {case} {
    return [gain_match::error_pct [case_fields $case {ones1 zeros1 ones2 zeros2}]]
}
expect gain_second_high {gain_figure gain_second_high.txt} 0.5 1e-9
expect gain_first_high {gain_figure gain_first_high.txt} [expr {100.0 * (0.8 / 0.804 - 1)}] 1e-9
expect gain_offset_outputs {gain_match::error_pct {ones1 0.41 zeros1 -0.39 ones2 0.405 zeros2 -0.395}} 0.0 1e-9
expect_error gain_swapped_pattern {gain_figure gain_swapped_pattern.txt} "channel 2 swings -0.8040 V, not positive"
expect_error gain_missing_zeros2 {gain_figure gain_missing_zeros2.txt} "gives no zeros2"
expect_error gain_garbled {gain_figure gain_garbled.txt} "garbled line: 'ones2 = 0.402'"
set script [file join $root benches post gain_match.tcl]
expect_output gain_script "*gain_error_pct = -0.4975" $script [run_folder gain_first_high.txt gain_match.txt]
expect_refusal gain_script_empty "cannot read" $script [file join $scratch empty]

# Carrier residue of ideal coefficients, held for a clock, against 400 mV
puts "carrier residue"
set ideal $tap_residue::coefficients
set first_channel {3 6 10 15 21 28 36 42 46 48 48 46 42 36 28 21 15 10 6 3}
expect residue_coefficients {llength $ideal} 44 0
expect residue_units {tcl::mathop::+ {*}$ideal} 2550 0
expect residue_ideal {tap_residue::carrier_dbfs $ideal 0.8} -68.355 0.005
expect residue_ideal_currents {tap_residue::carrier_dbfs [lmap c $ideal {expr {79.4e-9 * $c}}] 0.8} -68.355 0.005
expect residue_first_channel {tap_residue::carrier_dbfs $first_channel 0.8} -54.376 0.005
expect residue_half_swing {tap_residue::carrier_dbfs $ideal 0.4} -74.376 0.005
expect residue_one_tap {tap_residue::carrier_dbfs {1} 0.8} [expr {20 * log10(4 / acos(-1))}] 1e-6
expect residue_first_tap_doubled {tap_residue::carrier_dbfs [lreplace $ideal 0 0 6] 0.8} -55.495 0.005
expect residue_last_tap_doubled {tap_residue::carrier_dbfs [lreplace $ideal 43 43 6] 0.8} -55.495 0.005
expect_error residue_negative {tap_residue::carrier_dbfs [lreplace $ideal 5 5 -28] 0.8} "not positive"
expect_error residue_no_swing {tap_residue::carrier_dbfs $ideal 0} "not positive"
expect_error residue_no_taps {tap_residue::carrier_dbfs {} 0.8} "no tap currents"
expect_error residue_swapped_taps {tap_residue::check_shares [lreplace [lreplace $ideal 2 2 88] 19 19 10]} \
    "tap 3 carries 8.800 times"
set leaky [case_fields residue_leakage.txt [tap_residue::names]]
expect residue_leakage_first {lindex [tap_residue::currents $leaky] 0} 2.382e-7 1e-13
expect residue_leakage_last {lindex [tap_residue::currents $leaky] 43} 2.382e-7 1e-13
set script [file join $root benches post tap_residue.tcl]
expect_output residue_script "*carrier_dbfs = -68.355" $script [run_folder residue_ideal.txt tap_residue.txt]
expect_output residue_script_leakage "*carrier_dbfs = -68.355" $script [run_folder residue_leakage.txt tap_residue.txt]
expect_refusal residue_script_no_leakage "gives no leakage" $script [run_folder residue_missing_leakage.txt tap_residue.txt]
expect_refusal residue_script_20_taps "gives no current21" $script [run_folder residue_20_taps.txt tap_residue.txt]
expect_refusal residue_script_garbled "garbled line: 'current7 5.6e-6x'" $script [run_folder residue_garbled.txt tap_residue.txt]
expect_refusal residue_script_swapped "tap 3 carries" $script [run_folder residue_swapped_taps.txt tap_residue.txt]
expect_refusal residue_script_no_ones "gives no ones" $script [run_folder residue_missing_ones.txt tap_residue.txt]
expect_refusal residue_script_empty "cannot read" $script [file join $scratch empty]

# Worse channel after the two-channel trim, unequal errors in both orders
puts "two-channel trim"
expect trim2_worst_second {trim2::worst {0.3 -0.4}} -0.4 1e-9
expect trim2_worst_first {trim2::worst {-0.4 0.3}} -0.4 1e-9
expect trim2_worst_positive_first {trim2::worst {0.45 -0.1}} 0.45 1e-9
expect trim2_worst_positive_second {trim2::worst {-0.1 0.45}} 0.45 1e-9
expect_error trim2_worst_none {trim2::worst {}} "no channel errors"

# Read a deck's log of both channels
proc read_log {case} {
    global cases
    set channel [open [file join $cases $case] r]
    set text [read $channel]
    close $channel
    return [trim2::readings $text $case]
}
expect trim2_swing_first {trim2::swing [read_log trim2_log_good.txt] 1 log} 0.848 1e-9
expect trim2_swing_second {trim2::swing [read_log trim2_log_good.txt] 2 log} 0.832 1e-9
expect_error trim2_log_missing {read_log trim2_log_missing_zeros2.txt} "printed no zeros reading of channel 2"
expect_error trim2_log_repeated {read_log trim2_log_repeated.txt} "ones reading of channel 1 twice"
expect_error trim2_log_third_channel {read_log trim2_log_third_channel.txt} "unreadable reading: 'reading zeros 3 -0.416000'"
expect_error trim2_log_garbled {read_log trim2_log_garbled.txt} "unreadable reading: 'reading ones 2 0.41.6'"
expect_error trim2_log_swapped {trim2::swing [read_log trim2_log_swapped_pattern.txt] 1 log} "swings -0.8480 V on channel 1"

# Hand the readings to the trim procedure, which trims their mean of 0.84 V to code 80
set readings_file [file join $scratch trim2_readings.txt]
trim2::write_readings $readings_file 64 [read_log trim2_log_good.txt]
expect trim2_readings_code {trim::from_file $readings_file 2} 80 0
expect_error trim2_readings_mono {trim::from_file $readings_file 1} "but the part has only 1"

# Write a deck with the supply as a number and the code on the trim bits
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set deck [file join $scratch trim2_deck.sp]
trim2::write_deck $deck "test deck" 1.62 0 65
set channel [open $deck r]
set text [read $channel]
close $channel
report [expr {[string first "\{vdd\}" $text] < 0}] trim2_deck_supply "left no supply parameter"
report [expr {[string first "vsupply vdd 0 1.62" $text] >= 0}] trim2_deck_supply_number "sets the supply to 1.62 V"
report [expr {[string first "alter vbit0 dc = 1.62" $text] >= 0 && [string first "alter vbit6 dc = 1.62" $text] >= 0
              && [string first "alter vbit1 dc = 0" $text] >= 0}] trim2_deck_code "sets code 65 on the trim bits"
report [expr {[regexp -all {(?n)^op$} $text] == 2}] trim2_deck_points "holds two operating points"
unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)

# Refuse a run without its folder or environment
set script [file join $root benches trim2.tcl]
expect_refusal trim2_no_folder "no run folder given" $script
expect_refusal trim2_no_header "SIGNOFF_HEADER is not set" $script [file join $scratch empty]

finish stereo_static
