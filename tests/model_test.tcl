# Model and model bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set cases [file join $root tests cases model]
set scratch [file join $root build tests model]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

set coefficients {3 6 10 15 21 28 36 42 46 48 48 46 42 36 28 21 15 10 6 3}

# Read a case file
proc slurp {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the model on bits at a trim code and return the differential samples
proc model {parameters bits {code 64}} {
    global cases scratch
    return [model_bench::run_model $scratch run $bits $code [file join $cases $parameters]]
}

# Give a sample of the model as one number, for expect
proc sample {parameters bits index {code 64}} {
    return [lindex [model $parameters $bits $code] $index]
}

# Repeat a bit
proc repeat {bit count} {
    return [lrepeat $count $bit]
}

# Check the tools
puts "tools"
foreach tool {iverilog vvp verilator} {
    report [expr {[auto_execok $tool] ne ""}] tool_$tool "on PATH"
}

# Check the PWM bits
puts "bits"
report [expr {[macro_runs::bits {3}] eq [concat {*}[lrepeat 4 {1 1 1 0 0 0 0 0}]]}] bits_code_3 "four frames of 11100000"
report [expr {[llength [macro_runs::bits {0 8 4}]] == 96}] bits_three_codes "32 clocks a code"
expect_error bits_code_9 {macro_runs::bits {9}} "outside 0 to 8"
expect_error bits_code_negative {macro_runs::bits {-1}} "outside 0 to 8"
expect_error bits_code_word {macro_runs::bits {half}} "outside 0 to 8"

# Equal tap currents give exactly k/8 of full scale at code k
puts "equal taps"
set equal_levels [model_bench::model_levels $scratch equal {0 1 2 3 4 5 6 7 8} [file join $cases equal.params]]
set worst 0.0
for {set code 0} {$code <= 8} {incr code} {
    set ideal [expr {0.4 * (2.0 * $code / 8 - 1)}]
    set worst [expr {max($worst, abs([lindex $equal_levels $code] - $ideal))}]
}
report [expr {$worst < 1e-8}] equal_codes_on_line [format "worst distance %.3g V from 0.4 (2k/8 - 1)" $worst]
expect equal_all_ones_sign {lindex $equal_levels 8} 0.4 1e-8
expect equal_all_zeros_sign {lindex $equal_levels 0} -0.4 1e-8

# Outputs hang from vdd through their own loads
set ones [concat [repeat 1 24]]
expect unequal_loads_outp {lindex [model unequal_loads.params $ones] 24} 0.2 1e-8
expect unequal_loads_outn_swing {lindex [model unequal_loads.params [repeat 0 24]] 24} -0.4 1e-8

# A step gives the running sum of the coefficients, one clock after each falling edge
puts "step"
set step_bits [concat [repeat 0 24] [repeat 1 24]]
set step [model coefficients.params $step_bits]
set worst 0.0
set sum 0
for {set clock 0} {$clock <= 20} {incr clock} {
    if {$clock > 0} {
        incr sum [lindex $coefficients [expr {$clock - 1}]]
    }
    set ideal [expr {0.4 * (2.0 * $sum / 510 - 1)}]
    set worst [expr {max($worst, abs([lindex $step [expr {24 + $clock}]] - $ideal))}]
}
report [expr {$worst < 1e-8}] step_running_sum [format "worst distance %.3g V from the running sum" $worst]
expect step_first_clock {lindex $step 25} [expr {0.4 * (2.0 * 3 / 510 - 1)}] 1e-8
expect step_not_before_capture {lindex $step 24} -0.4 1e-8

# A trim code scales the swing by W(64)/W(c)
puts "trim"
foreach code {0 1 63 64 65 127} {
    set units [expr {251.0 + $code}]
    expect trim_code_$code {sample equal.params $ones 24 $code} [expr {0.4 * 315.0 / $units}] 1e-8
}

# Sample and wave levels over the last frame
puts "levels"
set samples {}
for {set n 0} {$n <= 64} {incr n} {
    lappend samples [expr {$n <= 24 ? 5.0 : ($n <= 32 ? 1.0 + ($n % 2) : ($n <= 56 ? 7.0 : 3.0 + ($n % 2) * 2))}]
}
set levels [model_bench::sample_levels $samples 2]
expect sample_level_first {lindex $levels 0} 1.5 1e-12
expect sample_level_second {lindex $levels 1} 4.0 1e-12
expect_error sample_level_short {model_bench::sample_levels [lrange $samples 0 63] 2} "64 samples"

set times {}
set values {}
set period $macro_runs::period
for {set point 0} {$point <= 64 * 20} {incr point} {
    set time [expr {11e-9 + $point * $period / 20}]
    set clock [expr {$point / 20.0}]
    lappend times $time
    lappend values [expr {$clock < 20.5 ? 9.0 : ($clock < 32.5 ? 0.25 : ($clock < 52.5 ? -9.0 : -0.5))}]
}
lappend times [expr {[lindex $times end] + 1e-9}]
lappend values -0.5
set wave [dict create path synthetic time $times values [list $values [lmap value $values {expr {-$value}}]]]
set levels [macro_runs::wave_levels $wave 2]
expect wave_level_first {lindex $levels 0} 0.25 1e-9
expect wave_level_second {lindex $levels 1} -0.5 1e-9
expect wave_level_second_column {lindex [macro_runs::wave_levels $wave 2 1] 1} 0.5 1e-9

# Largest difference in percent of 800 mV, wherever it lies
puts "comparison"
expect error_last {model_bench::error_pct {0.1 0.2 0.3} {0.1 0.2 0.3008}} 0.1 1e-9
expect error_first {model_bench::error_pct {0.1008 0.2 0.3} {0.1 0.2 0.3}} 0.1 1e-9
expect error_negative {model_bench::error_pct {0.1 0.2 0.3} {0.1 0.2016 0.3}} 0.2 1e-9
expect error_worst_of_two {model_bench::error_pct {0.1 0.2004 0.3} {0.1016 0.2 0.3}} 0.2 1e-9
expect error_worst_of_two_reversed {model_bench::error_pct {0.1016 0.2 0.3} {0.1 0.2004 0.3}} 0.2 1e-9
expect_error error_lengths {model_bench::error_pct {0.1 0.2} {0.1 0.2 0.3}} "2 transistor levels against 3"
expect_error error_empty {model_bench::error_pct {} {}} "0 transistor levels"

# Parameters from block readings
puts "block readings"
set ideal [model_bench::parameters [model_bench::readings [slurp readings_ideal.txt] ideal] 1.8]
for {set bit 0} {$bit < 7} {incr bit} {
    expect ideal_bit_$bit {dict get $ideal bit_units $bit} [expr {1 << $bit}] 1e-6
}
expect ideal_base {dict get $ideal base_units} 251 0
expect ideal_tap_1 {dict get $ideal tap 1} [expr {25e-6 * 2550 / 315 * 3 / 510}] 1e-15
expect ideal_tap_10 {dict get $ideal tap 10} [expr {25e-6 * 2550 / 315 * 48 / 510}] 1e-15
expect ideal_load_n {dict get $ideal load_n} 1971.5 0
expect ideal_vdd {dict get $ideal vdd} 1.8 0
model_bench::write_parameters [file join $scratch ideal.params] $ideal "ideal core"
expect ideal_written {
    lindex [model_bench::run_model $scratch written [repeat 1 24] 0 [file join $scratch ideal.params]] 24
} [expr {1971.5 * 25e-6 * 2550 / 251}] 1e-6

expect_error readings_tap_doubled {model_bench::parameters [model_bench::readings [slurp readings_tap_doubled.txt] case] 1.8} \
    "the taps add up to"
expect_error readings_missing_code {model_bench::parameters [model_bench::readings [slurp readings_missing_code.txt] case] 1.8} \
    "no reading 'code 16'"
expect_error readings_negative_tap {model_bench::parameters [model_bench::readings [slurp readings_negative_tap.txt] case] 1.8} \
    "tap 6 carries"
expect_error readings_bit_up {model_bench::parameters [model_bench::readings [slurp readings_bit_up.txt] case] 1.8} \
    "trim bit 3 gives"
expect_error readings_repeated {model_bench::readings [slurp readings_repeated.txt] case} "'tap 4' twice"
expect_error readings_garbled {model_bench::readings [slurp readings_garbled.txt] case} "unreadable reading"
expect_error readings_no_files {model_bench::collect_readings $scratch} "no reading 'tap 1'"

# Model output that must be refused
puts "model output"
expect_error samples_no_end {model_bench::samples "sample 0 1.8 1.4\nsample 1 1.8 1.4" case} "did not reach the end"
expect_error samples_skipped {model_bench::samples "sample 0 1.8 1.4\nsample 2 1.8 1.4\nend 2" case} "unreadable sample"
expect_error samples_garbled {model_bench::samples "sample 0 1.8 x1.4\nend 0" case} "unreadable sample"

# Parameter files that the model must refuse
puts "parameter files"
foreach {name reason} {
    missing_tap "lacks a tap current"
    repeated_tap "repeats tap 7"
    garbled_number "line 8 is garbled"
    extra_field "line 3 is garbled"
    fraction_index "line 8 is garbled"
    unknown_name "unknown name load_q"
    bit_out_of_range "no trim bit 7"
    negative_load "not positive"
    missing_bit "lacks a trim bit"
    zero_tap "tap 5 at 0"
    empty "lacks vdd"
} {
    expect_error parameters_$name [list model $name.params [repeat 1 4]] $reason
}
expect_error parameters_no_file [list model no_such.params [repeat 1 4]] "cannot read the parameter file"

# Run the model testbench with mute plusargs and return its samples and probes
proc mute_run {parameters bits args} {
    global root cases scratch
    set bits_path [file join $scratch mute.bits]
    set channel [open $bits_path w]
    puts $channel [join $bits ""]
    close $channel

    set binary [file join $scratch model.vvp]
    if {![file exists $binary]} {
        exec iverilog -g2012 -o $binary [file join $root models firdac.sv] [file join $root benches model_tb.sv]
    }
    set output [exec vvp -n $binary +bits=$bits_path +trim=64 +firdac_parameters=[file join $cases $parameters] {*}$args]
    return [mute_output $output]
}

# Run a mute case, and report a run that fails
proc mute_case {name parameters bits args} {
    if {[catch {mute_run $parameters $bits {*}$args} result]} {
        report 0 $name "the run failed: $result"
        return {{} {}}
    }
    return $result
}

# Split testbench output into its samples and its probes of clock, mute, clk and outp - outn
proc mute_output {output} {
    set probes {}
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "probe"} {
            lassign $fields - clock level clk outp outn
            lappend probes [list $clock $level $clk [expr {$outp - $outn}]]
        }
    }
    return [list [model_bench::samples $output "the mute run"] $probes]
}

# Largest distance between two runs of samples
proc largest_distance {first second} {
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# Differential output of the mute pattern, stages 1, 2, 7 to 10 and 15 to 18 into outn
proc pattern_output {currents load} {
    set high {1 2 7 8 9 10 15 16 17 18}
    set difference 0.0
    for {set k 1} {$k <= 20} {incr k} {
        set sign [expr {$k in $high ? 1 : -1}]
        set difference [expr {$difference + $sign * [lindex $currents [expr {$k - 1}]]}]
    }
    return [expr {$load * $difference}]
}

# Ones until sample 23, then mute while clk is low, held over varied bits
puts "mute"
set held_bits [split 1011001110001101 ""]
set mute_bits [concat [repeat 1 24] $held_bits]
set binary_currents {}
for {set k 1} {$k <= 20} {incr k} {
    lappend binary_currents [expr {1e-11 * 2 ** ($k - 1)}]
}
set binary_pattern [pattern_output $binary_currents 2000.0]
lassign [mute_case mute_equal_run equal.params $mute_bits +mute=23] samples probes
expect mute_equal_halves {lindex $samples 24} 0.0 1e-9
expect mute_equal_before {lindex $samples 23} 0.4 1e-9
expect mute_taken_while_low {lindex $probes 0 3} 0.0 1e-9
lassign [mute_case mute_binary_run binary_taps.params $mute_bits +mute=23] samples probes
expect mute_binary_pattern {lindex $samples 24} $binary_pattern 1e-9
expect mute_binary_pattern_value {lindex $samples 24} -0.01110258 1e-9
report [expr {[largest_distance [lrange $samples 24 end] [lrepeat 17 $binary_pattern]] < 1e-9}] mute_holds \
    "samples 24 to 40 stay at the pattern while din toggles"

# A mute raised while clk is high waits for the falling edge
lassign [mute_case mute_high_run binary_taps.params $mute_bits +mute_high=23] samples probes
report [expr {[lindex $probes 0 1] == 1 && [lindex $probes 0 2] == 1}] mute_high_probe "probe taken with mute and clk high"
expect mute_high_not_before_fall {lindex $probes 0 3} [lindex $samples 23] 1e-9
expect mute_high_all_ones {lindex $samples 23} [expr {2000.0 * 1e-11 * (2 ** 20 - 1)}] 1e-9
expect mute_high_after_fall {lindex $samples 24} $binary_pattern 1e-9

# Release, complete the held frame, then whole 50% frames, against 50% frames never muted
# Sample 26 of the unmuted frames holds the pattern, so it lines up with the held sample 39.
set frames [concat {*}[lrepeat 8 {1 1 1 1 0 0 0 0}]]
set reference [model coefficients.params $frames]
set release_bits [concat $mute_bits {1 1 0 0 0 0} [lrange $frames 0 31]]
lassign [mute_case release_run coefficients.params $release_bits +mute=23 +release=39] samples probes
set resumed [lrange $samples 39 end]
set expected [concat [lindex $reference 26] [lrange $reference 26 64]]
set distance [largest_distance $resumed $expected]
report [expr {[llength $resumed] == 40 && $distance < 1e-9}] release_follows_frames \
    [format "largest distance %.3g V over %d samples" $distance [llength $resumed]]
expect release_held_level {lindex $samples 39} [lindex $reference 26] 1e-9
report [expr {[lindex $probes 1 1] == 0 && [lindex $probes 1 2] == 0}] release_probe "release taken with clk low"
set released_low $samples
set release_probes $probes

# A release while clk is high takes effect at the falling edge, which shifts nothing
lassign [mute_case release_high_run coefficients.params $release_bits +mute=23 +release_high=39] samples probes
report [expr {[lindex $probes 1 1] == 0 && [lindex $probes 1 2] == 1}] release_high_probe "release given with clk high"
report [expr {[llength $samples] == 79 && [largest_distance $samples $released_low] < 1e-9}] release_high_same_as_low \
    "the same samples as a release in the low half clock that follows"
set ripple [expr {[tcl::mathfunc::max {*}[lrange $reference 26 end]] - [tcl::mathfunc::min {*}[lrange $reference 26 end]]}]
report [expr {$ripple > 1e-3}] release_ripple_seen [format "the frames ripple by %.3g V, so a clock of slip shows" $ripple]

# Refuse to run outside a sign-off run
puts "command"
foreach name [array names env SIGNOFF_*] {
    unset env($name)
}
expect_refusal model_bench_no_header "SIGNOFF_HEADER is not set" [file join $root benches model.tcl] $scratch

# Compile in Verilator and give the same samples as Icarus
puts "verilator"
set build [file join $scratch verilator]
set status [catch {exec verilator --binary --top-module model_tb -Mdir $build \
                       [file join $root models firdac.sv] [file join $root benches model_tb.sv]} message]
report [expr {$status == 0}] verilator_compiles [lindex [split $message \n] end]
if {$status == 0} {
    set bits_path [file join $scratch verilator.bits]
    set channel [open $bits_path w]
    puts $channel [join $step_bits ""]
    close $channel
    set status [catch {exec [file join $build Vmodel_tb] +bits=$bits_path +trim=64 \
                           +firdac_parameters=[file join $cases coefficients.params]} output]
    set same [expr {!$status && [model_bench::samples $output verilator] eq $step}]
    report $same verilator_same_step "[llength $step] samples"

    # Run the release case and compare its samples and probes
    set bits_path [file join $scratch verilator_mute.bits]
    set channel [open $bits_path w]
    puts $channel [join $release_bits ""]
    close $channel
    set status [catch {exec [file join $build Vmodel_tb] +bits=$bits_path +trim=64 +mute=23 +release=39 \
                           +firdac_parameters=[file join $cases coefficients.params]} output]
    set same [expr {!$status && [mute_output $output] eq [list $released_low $release_probes]}]
    report $same verilator_same_release "[llength $samples] samples, [llength $probes] probes"
}

finish model
