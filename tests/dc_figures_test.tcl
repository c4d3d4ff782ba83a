# DC bench figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script {trim_sweep noise trim_switch switch_edge} {
    source [file join $root benches post $script.tcl]
}
source [file join $root benches trim.tcl]
set cases [file join $root tests cases dc]
set scratch [file join $root build tests dc]
file delete -force $scratch
file mkdir [file join $scratch empty] [file join $scratch sweep] [file join $scratch noise] [file join $scratch switch] [file join $scratch edge]

source [file join $root tests harness.tcl]

# Make sweep rows of the ideal trim law, offset by a common level
proc ideal_rows {scale} {
    set rows {}
    for {set code 0} {$code < 128} {incr code} {
        set swing [expr {$scale / (251.0 + $code)}]
        lappend rows [list $code [expr {0.01 + $swing / 2}] [expr {0.01 - $swing / 2}]]
    }
    return $rows
}

# Scale one code's swing about the common level
proc scale_code {rows code factor} {
    lassign [lindex $rows $code] code ones zeros
    set swing [expr {$factor * ($ones - $zeros)}]
    return [lreplace $rows $code $code [list $code [expr {0.01 + $swing / 2}] [expr {0.01 - $swing / 2}]]]
}

proc figure {rows name} {
    return [dict get [trim_sweep::figures [trim_sweep::swings $rows]] $name]
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [format " %.10e %.10e %.10e" {*}$row]
    }
    close $channel
}

# Trim sweep on the ideal law, 800 mV at code 64
puts "trim sweep"
set ideal [ideal_rows 252.0]
expect sweep_range {figure $ideal range_pct} 20.19078 0.0001
expect sweep_step {figure $ideal step_pct} 0.39841 0.0001
expect sweep_reach_low {figure $ideal reach_low_pct} 20.31746 0.0001
expect sweep_reach_high {figure $ideal reach_high_pct} 20.0 0.0001
expect sweep_doubled_reach_low {figure [ideal_rows 504.0] reach_low_pct} 60.15873 0.0001
expect sweep_doubled_reach_high {figure [ideal_rows 504.0] reach_high_pct} -40.0 0.0001
expect sweep_doubled_step {figure [ideal_rows 504.0] step_pct} 0.39841 0.0001
expect sweep_reversed_range {figure [lmap row $ideal other [lreverse $ideal] {
    list [lindex $row 0] [lindex $other 1] [lindex $other 2]
}] range_pct} -20.19078 0.0001

# Largest step placed early, late, and as a dip
expect sweep_step_early {figure [scale_code $ideal 3 1.01] step_pct} 1.39764 0.0001
expect sweep_step_late {figure [scale_code $ideal 120 1.01] step_pct} 1.27224 0.0001
expect sweep_step_dip {figure [scale_code $ideal 100 0.99] step_pct} 1.29870 0.0001

# Codes missing, repeated, extra or out of range
expect_error sweep_missing_code {trim_sweep::swings [lreplace $ideal 37 37]} "code 37 is missing"
expect_error sweep_repeated_code {trim_sweep::swings [lreplace $ideal 37 37 [lreplace [lindex $ideal 37] 0 0 36]]} "code 36 is given twice"
expect_error sweep_extra_code {trim_sweep::swings [concat $ideal {{128 0.4 -0.4}}]} "code 128 lies outside 0 to 127"
expect_error sweep_extra_repeat {trim_sweep::swings [concat $ideal {{5 0.4 -0.4}}]} "code 5 is given twice"
expect_error sweep_negative_code {trim_sweep::swings [lreplace $ideal 0 0 {-1 0.5 -0.5}]} "code -1 lies outside"
expect_error sweep_fraction_code {trim_sweep::swings [lreplace $ideal 3 3 {3.5 0.5 -0.5}]} "code 3.5 is not a whole number"
expect_error sweep_swapped_pattern {trim_sweep::swings [lreplace $ideal 50 50 {50 -0.4 0.4}]} "code 50 swings -0.8000 V, not positive"
expect_error sweep_zero_swing {trim_sweep::swings [lreplace $ideal 50 50 {50 0.4 0.4}]} "not positive"

# Bad sweep files
expect_error sweep_no_file {wave::table [file join $cases no_such_sweep.txt] 3} "cannot read the table file"
expect_error sweep_garbled {wave::table [file join $cases sweep_garbled.txt] 3} "line 2 has a field that is not a number: '4.9x-01'"
expect_error sweep_short_line {wave::table [file join $cases sweep_short_line.txt] 3} "line 2 has 2 fields, expected 3"
expect_error sweep_nan {wave::table [file join $cases sweep_nan.txt] 3} "not a number: 'nan'"
expect_error sweep_empty {wave::table [file join $cases sweep_empty.txt] 3} "holds no rows"

# Run the script on a written sweep and on an empty folder
write_rows [file join $scratch sweep trim_sweep_swings.txt] $ideal
set script [file join $root benches post trim_sweep.tcl]
expect_output sweep_script_known "*range_pct = 20.19078*step_pct = 0.39841*reach_low_pct = 20.31746*reach_high_pct = 20.00000*" \
    $script [file join $scratch sweep]
expect_refusal sweep_script_empty_folder "cannot read" $script [file join $scratch empty]

# Dynamic range against a 400 mV peak
puts "noise"
expect noise_100_db {noise::dynamic_range 2.8284e-6} 100.0 0.001
expect noise_90_db {noise::dynamic_range 8.9e-6} 90.0431 0.001
expect noise_doubled {noise::dynamic_range 5.6568e-6} 93.9795 0.001
expect_error noise_zero {noise::dynamic_range 0.0} "not positive"
expect_error noise_negative {noise::dynamic_range -2.8284e-6} "not positive"
expect_error noise_loads_above_total {noise::check_loads 1.13899e-6 4.80388e-6} "the loads give"
expect_error noise_loads_silent {noise::check_loads 4.80388e-6 0.0} "the loads give"

# Noise files
set names {total}
expect noise_file_total_uv {expr {1e6 * [dict get [wave::params [file join $cases noise_typical.txt] $names] total]}} 4.80388 1e-6
expect_error noise_no_file {wave::params [file join $cases no_such_noise.txt] $names} "cannot read"
expect_error noise_no_total {wave::params [file join $cases noise_no_total.txt] $names} "gives no total"
expect_error noise_garbled {wave::params [file join $cases noise_garbled.txt] $names} "garbled line"
expect_error noise_repeated {wave::params [file join $cases noise_repeated.txt] $names} "gives total twice"

# Loads' noise from the devices' shares, their own totals only
expect noise_loads_schematic {noise::loads [file join $cases noise_contributions_schematic.txt]} 1.140175e-6 1e-12
expect noise_loads_drawn {noise::loads [file join $cases noise_contributions_drawn.txt]} 1.140175e-6 1e-12
expect noise_loads_large {noise::loads [file join $cases noise_contributions_large.txt]} 5.065570e-6 1e-12
expect_error noise_loads_none {noise::loads [file join $cases noise_contributions_none.txt]} "names no device of the loads"
expect_error noise_loads_garbled {noise::loads [file join $cases noise_contributions_garbled.txt]} "line 11 is garbled"
expect_error noise_loads_no_file {noise::loads [file join $cases no_such_contributions.txt]} "cannot read the noise contributions file"
foreach {name contributions reason} {
    noise_typical schematic ""
    noise_typical drawn ""
    noise_zero schematic "not positive"
    noise_negative schematic "not positive"
    noise_typical large "the loads give"
    noise_typical none "names no device of the loads"
    noise_garbled schematic "garbled line"
} {
    file delete -force [file join $scratch noise]
    file mkdir [file join $scratch noise]
    file copy [file join $cases $name.txt] [file join $scratch noise noise_totals.txt]
    file copy [file join $cases noise_contributions_$contributions.txt] [file join $scratch noise noise_contributions.txt]
    set script [file join $root benches post noise.tcl]
    if {$reason eq ""} {
        expect_output noise_script_${name}_$contributions "loads give 1.140 uV*noise_uv = 4.8039*dr_db = 95.399*" $script [file join $scratch noise]
    } else {
        expect_refusal noise_script_${name}_$contributions $reason $script [file join $scratch noise]
    }
}

# Switch resistance and headroom, the lowest tail first and last
puts "trim switch"
set known [wave::params [file join $cases switch_known.txt] [trim_switch::names]]
set reversed [wave::params [file join $cases switch_known_reversed.txt] [trim_switch::names]]
expect switch_resistance {trim_switch::resistance $known} 250.0 0.001
expect switch_doubled_current {trim_switch::resistance [dict replace $known test_current 2e-6]} 125.0 0.001
expect switch_tail_first {lindex [trim_switch::headroom $known] 0} 0.9 1e-9
expect switch_tail_last {lindex [trim_switch::headroom $reversed] 0} 0.9 1e-9
expect switch_vds_last {lindex [trim_switch::headroom $known] 1} 0.4 1e-9
expect switch_vds_first {lindex [trim_switch::headroom $reversed] 1} 0.4 1e-9
expect_error switch_zero_current {trim_switch::resistance [dict replace $known test_current 0]} "not positive"

# Bad switch files
expect_error switch_missing_tap {wave::params [file join $cases switch_missing_tap.txt] [trim_switch::names]} "gives no drain7"
expect_error switch_garbled {wave::params [file join $cases switch_garbled.txt] [trim_switch::names]} "garbled line: 'drain5 0.95 V'"
foreach {name reason} {
    switch_no_resistance "is 0 Ohm, not positive"
    switch_negative "is -250 Ohm, not positive"
} {
    expect_error $name {trim_switch::resistance [wave::params [file join $cases $name.txt] [trim_switch::names]]} $reason
}

# Run the script on known readings and on an empty folder
file copy [file join $cases switch_known.txt] [file join $scratch switch trim_switch_readings.txt]
set script [file join $root benches post trim_switch.tcl]
expect_output switch_script_known "switch_ohm = 250.000*tail_vds_v = 0.90000*switch_vds_v = 0.40000" \
    $script [file join $scratch switch]
expect_refusal switch_script_empty_folder "cannot read" $script [file join $scratch empty]

# Trimmed figures from known swings
puts "trim bench"
set figures [trim_bench::figures 0.804 0.8 0.79]
expect trim_error {dict get $figures error_pct} 0.5 1e-9
expect trim_untrimmed {dict get $figures untrimmed_error_pct} -1.25 1e-9
expect trim_drift {dict get $figures drift_pct} 0.5 1e-9
set figures [trim_bench::figures 0.81 0.805 0.78]
expect trim_error_unequal {dict get $figures error_pct} 1.25 1e-9
expect trim_untrimmed_unequal {dict get $figures untrimmed_error_pct} -2.5 1e-9
expect trim_drift_unequal {dict get $figures drift_pct} 0.62112 0.00001

# Readings from a log, zeros printed before ones at 85 C
proc log_text {name} {
    global cases
    set channel [open [file join $cases $name.txt] r]
    set text [read $channel]
    close $channel
    return $text
}
set swings [trim_bench::readings [log_text trim_log_good] trimmed.sp]
expect trim_log_room {trim_bench::swing $swings 25 trimmed.sp} 0.8 1e-9
expect trim_log_hot {trim_bench::swing $swings 85 trimmed.sp} 0.83 1e-9
expect trim_log_drift {dict get [trim_bench::figures [trim_bench::swing $swings 85 trimmed.sp] [trim_bench::swing $swings 25.0 trimmed.sp] 0.8] drift_pct} 3.75 1e-9
expect_error trim_log_no_temperature {trim_bench::swing $swings 0 trimmed.sp} "printed no swing at 0.0 C"

# Bad logs
foreach {name reason} {
    trim_log_missing_zeros "printed only part of the readings at 85.0 C"
    trim_log_garbled "printed an unreadable reading: 'reading 25 ones 0.4o2'"
    trim_log_no_value "printed an unreadable reading: 'reading 85 ones'"
    trim_log_unknown_pattern "printed an unreadable reading: 'reading 85 one 0.419'"
    trim_log_repeated "printed the zeros reading at 25.0 C twice"
} {
    expect_error $name {trim_bench::readings [log_text $name] trimmed.sp} $reason
}
expect_error trim_log_empty {trim_bench::swing [trim_bench::readings "" trimmed.sp] 25 trimmed.sp} "printed no swing at 25.0 C"
expect_error trim_log_negative_swing {trim_bench::swing [trim_bench::readings [log_text trim_log_negative_swing] trimmed.sp] 85 trimmed.sp} "not positive"

# Switch edge: a current that sags as the switch Vds falls past a knee
# The current falls by 1e-5 per 100 mV above the knee and by 1e-3 per 10 mV below it, so with
# the knee at 0.1 V the last point inside the 1e-4 band is the knee itself.
proc edge_rows {knee {top 0.8}} {
    set rows {}
    for {set step 0} {$step <= 150} {incr step} {
        set vds [expr {$top - 0.005 * $step}]
        set sag [expr {1e-4 * ($top - $vds)}]
        if {$vds < $knee} {
            set sag [expr {$sag + 0.1 * ($knee - $vds)}]
        }
        lappend rows [list [expr {$vds + 1.1}] [expr {200e-6 * (1 - $sag)}] [expr {$vds + 1.1}] $vds]
    }
    return $rows
}
expect switch_edge_knee {switch_edge::edge [switch_edge::points [edge_rows 0.1]]} 0.1 1e-9
expect switch_edge_higher_knee {switch_edge::edge [switch_edge::points [edge_rows 0.3]]} 0.3 1e-9
expect switch_edge_reversed {switch_edge::edge [switch_edge::points [lreverse [edge_rows 0.1]]]} 0.1 1e-9
expect switch_edge_top {lindex [switch_edge::points [lreverse [edge_rows 0.1]]] 0 0} 0.8 1e-9
expect_error switch_edge_no_knee {switch_edge::edge [switch_edge::points [edge_rows -1]]} "never leaves the 0.0001 band"
expect_error switch_edge_negative {switch_edge::points [lreplace [edge_rows 0.1] 3 3 {1.9 -2e-4 1.9 0.8}]} "not positive"
expect_error switch_edge_two_sweeps {switch_edge::points [lreplace [edge_rows 0.1] 3 3 {1.9 2e-4 1.8 0.8}]} "two different sweep values"
expect_error switch_edge_short {switch_edge::points [lrange [edge_rows 0.1] 0 1]} "fewer than three points"
set channel [open [file join $scratch edge switch_edge_sweep.txt] w]
foreach row [edge_rows 0.1] {
    puts $channel [format " %.10e %.10e %.10e %.10e" {*}$row]
}
close $channel
expect_output switch_edge_script "switch_edge_v = 0.10000
top_vds_v = 0.80000" [file join $root benches post switch_edge.tcl] [file join $scratch edge]
file copy -force [file join $cases sweep_garbled.txt] [file join $scratch edge switch_edge_sweep.txt]
expect_refusal switch_edge_garbled "fields, expected 4" [file join $root benches post switch_edge.tcl] [file join $scratch edge]
expect_refusal switch_edge_missing "cannot read the table file" [file join $root benches post switch_edge.tcl] [file join $scratch empty]

# Run the bench with no run folder and with no netlist
set saved [array get env SIGNOFF_*]
foreach name [array names env SIGNOFF_*] {
    unset env($name)
}
expect_refusal trim_bench_no_folder "no run folder given" [file join $root benches trim.tcl]
set env(SIGNOFF_DIR) [file join $scratch empty]
expect_refusal trim_bench_no_header "SIGNOFF_HEADER is not set" [file join $root benches trim.tcl]
unset env(SIGNOFF_DIR)
array set env $saved

finish dc_figures
