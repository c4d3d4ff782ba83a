# Bench figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {step residue} {
    source [file join $root benches post $script.tcl]
}
source [file join $root benches codes.tcl]
set cases [file join $root tests cases measure]
set scratch [file join $root build tests measure]
file delete -force $scratch
file mkdir [file join $scratch empty] [file join $scratch known]

source [file join $root tests harness.tcl]

set period 81.38e-9
set tau 4e-9
set coefficients {3 6 10 15 21 28 36 42 46 48 48 46 42 36 28 21 15 10 6 3}

# Make a settled step whose taps flip at the given times
proc step_wave {flips weights sign} {
    global period tau
    set total 0
    foreach weight $weights {
        incr total $weight
    }
    set times {}
    set values {}
    for {set i 0} {$i * 0.5e-9 < 30 * $period} {incr i} {
        set t [expr {$i * 0.5e-9}]
        set sum 0.0
        foreach flip $flips weight $weights {
            if {$t > $flip} {
                set sum [expr {$sum + $weight * (1 - exp(-($t - $flip) / $tau))}]
            }
        }
        lappend times $t
        lappend values [expr {$sign * (-0.4 + 0.8 * $sum / $total)}]
    }
    return [dict create path synthetic time $times values [list $values]]
}

# Step response
puts "step response"
set start [expr {2.5 * $period}]
set params [dict create period $period first_sample [expr {$start - 2e-9}] samples 25]
set flips {}
set early {}
for {set k 0} {$k < 20} {incr k} {
    lappend flips [expr {$start + $k * $period}]
    lappend early [expr {$start + $k * $period - $period / 2}]
}
expect step_ideal {step::shape_error [step_wave $flips $coefficients 1] $params} 0.0 0.01
set doubled [lreplace $coefficients 0 0 6]
expect step_first_tap_doubled {step::shape_error [step_wave $flips $doubled 1] $params} 0.5814 0.01
expect step_half_clock_early {step::shape_error [step_wave $early $coefficients 1] $params} 9.171 0.01
expect_error step_inverted {step::shape_error [step_wave $flips $coefficients -1] $params} "wrong way"
expect_error step_too_few_samples {step::shape_error [step_wave $flips $coefficients 1] [dict replace $params samples 12]} "at least 21"

# Write the chunks' waves of nine code levels, each with a carrier ripple that averages out over
# a frame, and a supply current that steps with the code
proc codes_waves {folder deviations currents} {
    set period $macro_runs::period
    set clocks $macro_runs::clocks_per_code
    set omega [expr {2 * acos(-1) / (8 * $period)}]
    file delete -force $folder
    file mkdir $folder
    foreach codes $macro_runs::chunks {
        set times {}
        set voltage {}
        set current {}
        for {set i 0} {$i * 1e-9 < $macro_runs::start + ([llength $codes] * $clocks + 1) * $period} {incr i} {
            set t [expr {$i * 1e-9}]
            set position [expr {max(0, min([llength $codes] - 1, int(($t - $macro_runs::start) / ($clocks * $period))))}]
            set code [lindex $codes $position]
            lappend times $t
            lappend voltage [expr {-0.4 + 0.1 * $code + [lindex $deviations $code] + 0.02 * sin($omega * $t + 0.3)}]
            lappend current [expr {[lindex $currents $code] + 20e-6 * cos($omega * $t)}]
        }
        write_columns [file join $folder codes_[join $codes ""]_wave.txt] $times [list $voltage $current]
    }
    return $folder
}

puts "settled codes"
set folder [file join $scratch codes]
set flat [lrepeat 9 0.0]
set currents [lrepeat 9 150e-6]
proc line_error {folder} {
    return [codes::line_error [dict get [codes::figures $folder] levels]]
}
expect codes_straight {line_error [codes_waves $folder $flat $currents]} 0.0 0.005
expect codes_level_of_3 {lindex [dict get [codes::figures $folder] levels] 3} -0.1 1e-5
set bowed {0 0 0.0016 0 0 0 -0.0032 0 0}
expect codes_worst_last {line_error [codes_waves $folder $bowed $currents]} 0.4 0.005
set bowed {0 0 -0.0032 0 0 0 0.0016 0 0}
expect codes_worst_first {line_error [codes_waves $folder $bowed $currents]} 0.4 0.005
set single {0 0 0 0 0.0016 0 0 0 0}
expect codes_single {line_error [codes_waves $folder $single $currents]} 0.2 0.005
expect_error codes_inverted {codes::line_error [lreverse [dict get [codes::figures [codes_waves $folder $flat $currents]] levels]]} "does not lie above"
set currents {300e-6 300e-6 300e-6 150e-6 300e-6 150e-6 300e-6 300e-6 300e-6}
expect codes_supply_at_half {dict get [codes::figures [codes_waves $folder $flat $currents]] idd_ua} 325.0 0.05
set currents {300e-6 300e-6 300e-6 300e-6 150e-6 300e-6 300e-6 300e-6 300e-6}
expect codes_supply_at_half_only {dict get [codes::figures [codes_waves $folder $flat $currents]] idd_ua} 175.0 0.05
file delete [file join $folder codes_345_wave.txt]
expect_error codes_chunk_missing {codes::figures $folder} "cannot read"

# Make a carrier with its harmonics over a DC level
proc residue_wave {amplitude} {
    global period
    set omega [expr {2 * acos(-1) / (8 * $period)}]
    set times {}
    set values {}
    for {set i 0} {$i * 0.5e-9 < 48 * $period} {incr i} {
        set t [expr {$i * 0.5e-9}]
        lappend times $t
        lappend values [expr {0.1 + $amplitude * sin($omega * $t + 1.1) + 0.05 * sin(2 * $omega * $t) + 0.02 * cos(3 * $omega * $t)}]
    }
    return [dict create path synthetic time $times values [list $values]]
}

puts "carrier residue"
set params [dict create period $period start [expr {24 * $period + 3e-9}] frames 2]
expect residue_minus_40 {residue::carrier_dbfs [residue_wave 0.004] $params} -40.0 0.02
expect residue_double {residue::carrier_dbfs [residue_wave 0.008] $params} -33.979 0.02
expect residue_one_frame {residue::carrier_dbfs [residue_wave 0.004] [dict replace $params frames 1]} -40.0 0.02
expect_error residue_window_past_end {residue::carrier_dbfs [residue_wave 0.004] [dict replace $params start [expr {40 * $period}]]} "lies outside"

# Reject bad files
puts "bad inputs"
expect_error read_missing {wave::read [file join $cases no_such_wave.txt]} "cannot read"
expect_error read_garbled {wave::read [file join $cases garbled_field.txt]} "not a number"
expect_error read_odd_fields {wave::read [file join $cases odd_fields.txt]} "fields, expected 2"
expect_error read_backwards {wave::read [file join $cases backwards.txt]} "goes back in time"
expect_error read_nan {wave::read [file join $cases nan_value.txt]} "not a number"
expect_error read_empty {wave::read [file join $cases empty.txt]} "fewer than two samples"
expect_error params_missing {wave::params [file join $cases timing_no_frames.txt] {period start frames}} "gives no frames"
expect_error params_garbled {wave::params [file join $cases timing_garbled.txt] {period start frames}} "garbled line"

# Run a figure script on a folder with nothing in it
expect_refusal script_empty_folder "cannot read" [file join $root benches post step.tcl] [file join $scratch empty]

# Run a figure script on a folder with a known step
set wave [step_wave $flips $coefficients 1]
write_columns [file join $scratch known step_wave.txt] [dict get $wave time] [dict get $wave values]
set channel [open [file join $scratch known step_timing.txt] w]
puts $channel "period $period\nfirst_sample [expr {$start - 2e-9}]\nsamples 25"
close $channel
expect_output script_known_step "shape_error_pct = 0.00*" [file join $root benches post step.tcl] [file join $scratch known]

finish measure
