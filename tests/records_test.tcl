# Long record tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root records spectrum.tcl]
source [file join $root records spread.tcl]
source [file join $root records records.tcl]
set cases [file join $root tests cases records]
set scratch [file join $root build tests records]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

# Give a sampled cosine
proc tone {points bin amplitude {phase 0.0}} {
    set samples {}
    set step [expr {2.0 * acos(-1) * $bin / $points}]
    for {set n 0} {$n < $points} {incr n} {
        lappend samples [expr {$amplitude * cos($step * $n + $phase)}]
    }
    return $samples
}

# Add records sample by sample
proc add {args} {
    set sum [lindex $args 0]
    foreach record [lrange $args 1 end] {
        set next {}
        foreach a $sum b $record {
            lappend next [expr {$a + $b}]
        }
        set sum $next
    }
    return $sum
}

# Check the transform against a direct sum
puts "transform"
set real {1.0 2.0 -1.0 0.5 0.0 3.0 -2.0 1.5}
set imaginary {0.0 1.0 0.0 -1.0 2.0 0.0 0.5 0.0}
lassign [spectrum::fft $real $imaginary] fast_real fast_imaginary
set worst 0.0
for {set k 0} {$k < 8} {incr k} {
    set sum_real 0.0
    set sum_imaginary 0.0
    for {set n 0} {$n < 8} {incr n} {
        set angle [expr {-2.0 * acos(-1) * $k * $n / 8}]
        set xr [lindex $real $n]
        set xi [lindex $imaginary $n]
        set sum_real [expr {$sum_real + $xr * cos($angle) - $xi * sin($angle)}]
        set sum_imaginary [expr {$sum_imaginary + $xr * sin($angle) + $xi * cos($angle)}]
    }
    set worst [expr {max($worst, abs($sum_real - [lindex $fast_real $k]), abs($sum_imaginary - [lindex $fast_imaginary $k]))}]
}
report [expr {$worst < 1e-12}] fft_direct_sum [format "worst distance %.3g from the direct sum" $worst]
expect_error fft_not_power_of_two {spectrum::fft {1 2 3 4 5 6} {0 0 0 0 0 0}} "power of two of points, not 6"
expect_error fft_lengths {spectrum::fft {1 2 3 4} {0 0}} "not 4"

# Two sines, one in each record, come back at their own bins and amplitudes
puts "sine spectrum"
lassign [spectrum::power_pair [tone 1024 37 0.3 0.4] [tone 1024 100 0.1 -1.1]] first second
expect sine_first_amplitude {spectrum::amplitude $first 37} 0.3 1e-9
expect sine_second_amplitude {spectrum::amplitude $second 100} 0.1 1e-9
expect sine_first_not_at_second {spectrum::amplitude $first 100} 0.0 1e-9
expect sine_second_not_at_first {spectrum::amplitude $second 37} 0.0 1e-9
expect sine_lobe_power {spectrum::tone_power $first 37} [expr {0.3 ** 2 / 2}] 1e-12
expect sine_dbfs {spectrum::dbfs [spectrum::amplitude $second 100]} [expr {20 * log10(0.1 / 0.4)}] 1e-6
lassign [spectrum::power_pair [tone 1024 0 0.25] [tone 1024 512 0.2]] dc nyquist
expect sine_at_dc {spectrum::amplitude $dc 0} 0.25 1e-9
expect sine_at_nyquist {spectrum::amplitude $nyquist 512} 0.2 1e-9
expect_error spectrum_lengths {spectrum::power_pair {1 2 3 4} {1 2}} "records of 4 and 2 samples"
expect_error spectrum_garbled {spectrum::power_pair {1 2 x 4} {1 2 3 4}} "sample 2 is not a number"

# Signal, one harmonic and four noise tones in band, a tone above it and an offset
# Bins are 50 Hz wide, so the band is bins 3 to 400.
puts "band"
set points 4096
set clock [expr {50.0 * $points}]
set record [add [tone $points 37 0.2] [tone $points 74 0.002 0.3] \
                [tone $points 55 0.001] [tone $points 130 0.001 1.0] [tone $points 200 0.001 2.0] \
                [tone $points 315 0.001 0.5] [tone $points 1000 0.05] [lrepeat $points 0.01]]
lassign [spectrum::power_pair $record [lrepeat $points 0.0]] known
set band [spectrum::in_band $known $clock 37]
expect band_first_bin {dict get $band first} 3 0
expect band_last_bin {dict get $band last} 400 0
expect band_signal {dict get $band signal} 0.02 1e-12
expect band_noise {dict get $band noise} 2e-6 1e-12
expect band_distortion {dict get $band distortion} 2e-6 1e-12
expect band_snr {dict get $band snr_db} 40.0 1e-6
expect band_sndr {dict get $band sndr_db} [expr {10 * log10(0.02 / 4e-6)}] 1e-6
expect band_second_harmonic {dict get [dict get $band harmonics] 2} 2e-6 1e-12
expect band_third_harmonic {dict get [dict get $band harmonics] 3} 0.0 1e-12
expect_error band_signal_outside {spectrum::in_band $known $clock 500} "does not lie in band"
expect_error band_signal_in_dc {spectrum::in_band $known $clock 2} "does not lie in band"

# Shaper
puts "noise shaper"
foreach level {4.3 1.7 6.95} {
    set duties [spectrum::shape [lrepeat 1000 $level]]
    expect shaper_mean_$level {expr {[tcl::mathop::+ {*}$duties] / 1000.0}} $level 0.003
}
set inputs [spectrum::sine_duties 4096 37 -6.0]
expect sine_peak {tcl::mathfunc::max {*}$inputs} [expr {4 + 4 * pow(10, -0.3)}] 1e-3
expect sine_trough {tcl::mathfunc::min {*}$inputs} [expr {4 - 4 * pow(10, -0.3)}] 1e-3
set duties [spectrum::shape $inputs]
report [expr {[tcl::mathfunc::min {*}$duties] >= 0 && [tcl::mathfunc::max {*}$duties] <= 8}] shaper_duty_range \
    "duties from [tcl::mathfunc::min {*}$duties] to [tcl::mathfunc::max {*}$duties]"
report [expr {[lsort -unique [lmap duty $duties {string is integer -strict $duty}]] eq 1}] shaper_whole_duties "every duty whole"

# Give the largest second running sum of a shaper's error
proc second_sum {duties inputs} {
    set first_sum 0.0
    set second_sum 0.0
    set worst 0.0
    foreach duty $duties input $inputs {
        set first_sum [expr {$first_sum + $duty - $input}]
        set second_sum [expr {$second_sum + $first_sum}]
        set worst [expr {max($worst, abs($second_sum))}]
    }
    return $worst
}

# The second running sum of a second-order shaper's error is its last rounding error
set worst [second_sum $duties $inputs]
report [expr {$worst <= 0.5 + 1e-9}] shaper_second_order [format "second running sum of the error within %.4f" $worst]
set worst [second_sum [spectrum::shape $inputs {1}] $inputs]
report [expr {$worst > 1.0}] shaper_first_order_differs [format "a first-order loop reaches %.2f" $worst]
expect_error shaper_overload {spectrum::shape [spectrum::sine_duties 4096 37 0.0]} "overloaded at frame"
expect_error shaper_garbled {spectrum::shape {4.0 4.2 x 4.1}} "frame 2 has an input that is not a number"

# Frame bits
puts "frame bits"
report [expr {[spectrum::pwm_bits {3}] eq {1 1 1 0 0 0 0 0}}] bits_duty_3 "11100000"
report [expr {[spectrum::pwm_bits {0 8}] eq [concat [lrepeat 8 0] [lrepeat 8 1]]}] bits_duty_0_8 "all zeros, all ones"
report [expr {[spectrum::pwm_bits {5 1}] eq {1 1 1 1 1 0 0 0 1 0 0 0 0 0 0 0}}] bits_duty_5_1 "11111000 10000000"
expect_error bits_duty_9 {spectrum::pwm_bits {9}} "outside 0 to 8"
expect_error bits_duty_fraction {spectrum::pwm_bits {4.5}} "outside 0 to 8"

# Ideal filter, the running sum of the coefficients one clock after each bit
puts "ideal filter"
set step [spectrum::ideal_fir [concat [lrepeat 24 0] [lrepeat 24 1]]]
expect ideal_before_step {lindex $step 24} -0.4 1e-12
expect ideal_first_tap {lindex $step 25} [expr {0.4 * (2.0 * 3 / 510 - 1)}] 1e-12
expect ideal_second_tap {lindex $step 26} [expr {0.4 * (2.0 * 9 / 510 - 1)}] 1e-12
expect ideal_settled {lindex $step 44} 0.4 1e-12

# The model with ideal taps gives the ideal filter's samples
puts "model against the ideal filter"
set bits [spectrum::pwm_bits [spectrum::shape [spectrum::sine_duties 64 3 -6.0]]]
set model [model_bench::run_model $scratch ideal $bits 64 [file join $cases typical.params]]
set ideal [spectrum::ideal_fir $bits]
set worst 0.0
foreach a $model b $ideal {
    set worst [expr {max($worst, abs($a - $b))}]
}
report [expr {[llength $model] == [llength $ideal] && $worst < 1e-8}] model_follows_ideal \
    [format "%d samples, worst distance %.3g V" [llength $model] $worst]

# Whole record on a short run
puts "short spectrum record"
set spectrum::points 32768
set spectrum::cycles 7
if {[catch {spectrum::main [file join $cases typical.params] [file join $scratch spectrum]} message]} {
    report 0 record_spectrum_runs $message
} else {
    report [file exists [file join $scratch spectrum section.md]] record_spectrum_section "section written"
    set rows [llength [split [string trim [read [set channel [open [file join $scratch spectrum spectrum.dat]]]]] \n]]
    close $channel
    expect record_spectrum_rows {set rows} [expr {32768 / 2 + 1}] 0
}
expect_error record_spectrum_no_file {spectrum::main [file join $cases no_such.params] [file join $scratch none]} \
    "cannot read the parameter file"

# Parameter files
puts "parameter files"
set typical [spread::read_parameters [file join $cases typical.params]]
expect read_load {dict get $typical load_n} 2000 0
expect read_tap_10 {dict get $typical tap 10} 1.882352941e-05 1e-15
expect read_bit_6 {dict get $typical bit_units 6} 64 0
foreach {name reason} {
    garbled_number "line 14 is garbled"
    fraction_index "line 8 is garbled"
    missing_tap "lacks tap 12"
    missing_bit "lacks trim bit 5"
    unknown_name "unknown name 'load_q'"
    repeated_tap "repeats 'tap 7'"
    empty "lacks vdd"
} {
    expect_error read_$name [list spread::read_parameters [file join $cases $name.params]] $reason
}
expect_error read_no_file [list spread::read_parameters [file join $cases no_such.params]] "cannot read the parameter file"

# Spread of drawn parts
puts "drawn parts"
set slow [spread::read_parameters [file join $cases slow.params]]
set fast [spread::read_parameters [file join $cases fast.params]]
expr {srand(5)}
set loads {}
set first_taps {}
set first_bits {}
set bases {}
for {set index 0} {$index < 3000} {incr index} {
    set part [spread::draw $typical $slow $fast]
    lappend loads [dict get $part load_p]
    set reference [expr {[spread::units $part 64] / [spread::units $typical 64]}]
    lappend first_taps [expr {100.0 * ([dict get $part tap 1] * $reference / [dict get $typical tap 1] - 1)}]
    lappend first_bits [expr {100.0 * ([dict get $part bit_units 0] - 1)}]
    lappend bases [expr {100.0 * ([dict get $part base_units] / 251.0 - 1)}]
    if {[dict get $part load_p] != [dict get $part load_n]} {
        break
    }
}
report [expr {$index == 3000}] drawn_loads_together "both loads drawn at one position"
report [expr {[tcl::mathfunc::min {*}$loads] >= 1800 && [tcl::mathfunc::max {*}$loads] <= 2200}] drawn_loads_bounded \
    [format "loads from %.1f to %.1f Ohm" [tcl::mathfunc::min {*}$loads] [tcl::mathfunc::max {*}$loads]]
expect drawn_loads_uniform {dict get [spread::statistics $loads 0] sigma} [expr {400 / sqrt(12)}] 5
expect drawn_first_tap_sigma {dict get [spread::statistics $first_taps 1] sigma} 0.16 0.01
expect drawn_first_bit_sigma {dict get [spread::statistics $first_bits 1] sigma} [expr {0.16 * sqrt(15)}] 0.04
expect drawn_base_sigma {dict get [spread::statistics $bases 1] sigma} [expr {0.16 * sqrt(15) / sqrt(251)}] 0.003

# Statistics and histogram on a tiny known set, in both orders
puts "statistics"
set values {0.1 -0.3 0.6 -0.7}
foreach order {forward reversed} {
    set figures [spread::statistics $values 0.5]
    expect statistics_mean_$order {dict get $figures mean} -0.075 1e-12
    expect statistics_sigma_$order {dict get $figures sigma} [expr {sqrt((0.175 ** 2 + 0.225 ** 2 + 0.675 ** 2 + 0.625 ** 2) / 3)}] 1e-12
    expect statistics_min_$order {dict get $figures min} -0.7 0
    expect statistics_max_$order {dict get $figures max} 0.6 0
    expect statistics_outside_$order {dict get $figures outside} 2 0
    set values [lreverse $values]
}
expect_error statistics_one_value {spread::statistics {0.1} 0.5} "not 1"
expect_error statistics_garbled {spread::statistics {0.1 0.2x} 0.5} "'0.2x' is not a number"
report [expr {[spread::histogram {-0.6 -0.5 -0.05 0 0.05 0.5 0.7} {-0.5 0 0.5}] eq {1 2 2 2}}] histogram_counts \
    "[spread::histogram {-0.6 -0.5 -0.05 0 0.05 0.5 0.7} {-0.5 0 0.5}]"
expect_error histogram_falling_edges {spread::histogram {0.1} {0.5 0}} "must rise"

# Readings and trim of single parts
puts "trim of parts"
set samples [concat [lrepeat 24 -0.4] [lrepeat 25 0.4]]
lset samples 24 0.401
lset samples 48 -0.399
report [expr {[spread::levels $samples] eq {0.401 -0.399}}] levels_ones_then_zeros "[spread::levels $samples]"
expect_error levels_short {spread::levels [lrange $samples 0 47]} "48 samples, the pattern needs 49"
spread::write_readings [file join $scratch nominal.readings] 64 0.4 -0.4
expect trim_nominal {spread::trim_code [file join $scratch nominal.readings]} 64 0
spread::write_readings [file join $scratch high.readings] 64 0.42 -0.42
expect trim_high {spread::trim_code [file join $scratch high.readings]} 80 0
spread::write_readings [file join $scratch beyond.readings] 64 0.6 -0.6
report [expr {[spread::trim_code [file join $scratch beyond.readings]] eq ""}] trim_beyond_range "no code"
set channel [open [file join $scratch garbled.readings] w]
puts $channel "code 64\nones 0.4x\nzeros -0.4"
close $channel
expect_error trim_garbled {spread::trim_code [file join $scratch garbled.readings]} "not a number"

set outcome [spread::trim_part $scratch 1 $typical]
expect part_typical_untrimmed {lindex $outcome 0} 0.0 1e-5
expect part_typical_code {lindex $outcome 1} 64 0
expect part_typical_trimmed {lindex $outcome 2} 0.0 1e-5
set outcome [spread::trim_part $scratch 2 [spread::read_parameters [file join $cases high_5pct.params]]]
expect part_high_untrimmed {lindex $outcome 0} 5.0 1e-5
expect part_high_code {lindex $outcome 1} 80 0
expect part_high_trimmed {lindex $outcome 2} [expr {100 * (0.84 * 315 / 331 / 0.8 - 1)}] 1e-5
set outcome [spread::trim_part $scratch 3 [spread::read_parameters [file join $cases beyond_range.params]]]
report [expr {[lindex $outcome 1] eq "" && abs([lindex $outcome 0] - 50.0) < 1e-5}] part_beyond_range "$outcome"

# Whole record on a few parts
puts "short spread record"
set spread::parts 5
if {[catch {spread::main [file join $cases typical.params] [file join $cases slow.params] \
                [file join $cases fast.params] [file join $scratch spread]} message]} {
    report 0 record_spread_runs $message
} else {
    report [file exists [file join $scratch spread section.md]] record_spread_section "section written"
}
expect_error record_spread_swapped_corners {spread::main [file join $cases typical.params] [file join $cases fast.params] \
    [file join $cases slow.params] [file join $scratch swapped]} "is not above the fast one"

# Model bench log
puts "model bench log"
set run [records::parameter_run [file join $cases model.log]]
expect log_status {dict get $run status} 0 0
expect log_ss_load {dict get $run corners ss_cold load_ohm} 2209.7 0
expect log_ff_error {dict get $run corners ff_hot error_pct} 0.0242 0
expect log_missed {dict get [records::parameter_run [file join $cases model_missed.log]] status} 1 0
expect_error log_no_exit {records::parameter_run [file join $cases model_no_exit.log]} "holds no exit status"
expect_error log_garbled {records::parameter_run [file join $cases model_garbled.log]} "unreadable figure at ss_cold"
expect_error log_no_file {records::parameter_run [file join $cases no_such.log]} "cannot read"

# Record commands and the document
puts "records document"
set outcome [records::run [list [list [info nameofexecutable] [file join $cases passes.tcl]]]]
expect run_passes {dict get $outcome passed} 1 0
set outcome [records::run [list [list [info nameofexecutable] [file join $cases fails.tcl]] \
                               [list [info nameofexecutable] [file join $cases passes.tcl]]]]
expect run_fails {dict get $outcome passed} 0 0
report [expr {[dict get $outcome message] eq "fails: the parameter file is broken"}] run_fails_message \
    "'[dict get $outcome message]'"

# A run with no parameters writes every record down as failed
set empty [file join $scratch empty]
file mkdir $empty
file copy [file join $cases model_missed.log] [file join $empty model.log]
set document [file join $scratch records.md]
cd $root
set failures [records::main [file join $empty model] $empty $document]
expect document_failures {set failures} 3 0
set channel [open $document r]
set text [read $channel]
close $channel
report [string match "*This record failed*cannot read the parameter file*This record failed*cannot read the parameter file*" $text] \
    document_failed_records "both records written down as failed"
report [string match "*| Model parameters | failed, exit 1 |*" $text] document_failed_parameters "parameter run written down as failed"

# Spectrum plot inputs that must fail
puts "spectrum plot"
set plot [file join $root doc plots spectrum.tcl]
expect_refusal plot_no_data "cannot read" $plot [file join $cases no_such.dat] [file join $scratch none.png]
expect_refusal plot_garbled "garbled line" $plot [file join $cases spectrum_garbled.dat] [file join $scratch garbled.png]
expect_output plot_short "*wrote*" $plot [file join $cases spectrum_short.dat] [file join $scratch short.png]

finish records
