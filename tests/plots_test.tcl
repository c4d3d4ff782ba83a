# Datasheet curve tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots curves.tcl]
set cases [file join $root tests cases plots]
set scratch [file join $root build tests plots]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

# Pick one number of a curve read from a case
proc point {reader name index column} {
    global cases
    return [lindex [curves::$reader [file join $cases $name]] $index $column]
}

# Count the points of a curve read from a case
proc count {reader name} {
    global cases
    return [llength [curves::$reader [file join $cases $name]]]
}

# Compare a label with its known text
proc expect_text {name script expected} {
    if {[catch {uplevel #0 $script} value]} {
        report 0 $name "raised '$value', expected '$expected'"
    } else {
        report [expr {$value eq $expected}] $name "gave '$value', expected '$expected'"
    }
}

# Check the trim curve, 0.8 V * 315 / (251 + code) in both orders
foreach name {trim_known trim_reordered} {
    expect ${name}_count [list count trim $name.txt] 128 0
    expect ${name}_code0 [list point trim $name.txt 0 1] 1003.984064 1e-5
    expect ${name}_code64 [list point trim $name.txt 64 1] 800.0 1e-5
    expect ${name}_code127 [list point trim $name.txt 127 1] 666.666667 1e-5
    expect ${name}_code127_place [list point trim $name.txt 127 0] 127 0
}
foreach {name reason} {
    trim_garbled       "not a number"
    trim_swapped       "not positive"
    trim_missing_code  "code 77 is missing"
    trim_no_such_file  "cannot read the table file"
} {
    expect_error $name [list curves::trim [file join $cases $name.txt]] $reason
}

# Check the noise density
expect noise_known_count {count noise noise_known.txt} 4 0
expect noise_known_20hz {point noise noise_known.txt 0 1} 150.0 1e-6
expect noise_known_20hz_place {point noise noise_known.txt 0 0} 20.0 0
expect noise_known_20khz {point noise noise_known.txt 3 1} 28.0 1e-6
expect noise_known_20khz_place {point noise noise_known.txt 3 0} 20000.0 0
foreach {name reason} {
    noise_swapped       "does not rise in frequency"
    noise_descending    "does not rise in frequency"
    noise_short_band    "not 20 Hz to 20 kHz"
    noise_negative      "not positive"
    noise_garbled       "not a number"
    noise_one_column    "1 fields, expected 2"
    noise_empty         "holds no rows"
    noise_no_such_file  "cannot read the table file"
} {
    expect_error $name [list curves::noise [file join $cases $name.txt]] $reason
}

# Check the corner labels
expect_text deck_tt {curves::conditions [file join $cases deck_tt.sp] tt} "tt, 1.8 V, 25 C"
expect_text deck_ss_cold {curves::conditions [file join $cases deck_ss_cold.sp] ss_cold} "ss_cold, 1.62 V, 0 C"
expect_text deck_ff_hot {curves::conditions [file join $cases deck_ff_hot.sp] ff_hot} "ff_hot, 1.98 V, 85 C"
expect_error deck_garbled {curves::conditions [file join $cases deck_garbled.sp] tt} "no title"
expect_error deck_no_such_file {curves::conditions [file join $cases deck_none.sp] tt} "cannot read the deck"

# Build a run of three corners from the cases
set run [file join $scratch run]
file mkdir [file join $run spec]
foreach corner {tt ss_cold ff_hot} {
    foreach {bench file reader} {trim_sweep trim_sweep_swings.txt trim noise noise_density.txt noise} {
        set folder [file join $run spec $bench $corner]
        file mkdir $folder
        file copy [file join $cases ${reader}_known.txt] [file join $folder $file]
        file copy [file join $cases deck_$corner.sp] [file join $folder run.sp]
    }
}

# Draw it and expect two PNGs and nothing else
set script [file join $root doc plots curves.tcl]
set drawn [file join $scratch drawn]
file mkdir $drawn
expect_output command_draws "curves: wrote *trim.png and *noise.png" $script $run $drawn "extracted core"
foreach name {trim.png noise.png} {
    set path [file join $drawn $name]
    set header ""
    if {[file exists $path]} {
        set channel [open $path rb]
        set header [read $channel 4]
        close $channel
    }
    report [expr {$header eq "\x89PNG"}] command_$name "begins with '[string range $header 1 end]'"
}
set left [lsort [glob -nocomplain -tails -directory $drawn *]]
report [expr {$left eq {noise.png trim.png}}] command_leaves_no_data "left '$left'"

# Spoil one corner's file at a time and expect a refusal that draws nothing
foreach {name bench corner file reason} {
    garbled_trim trim_sweep ss_cold trim_sweep_swings.txt "not a number"
    missing_noise noise ff_hot noise_density.txt "cannot read the table file"
} {
    set path [file join $run spec $bench $corner $file]
    file rename $path $path.good
    if {$name eq "garbled_trim"} {
        file copy [file join $cases trim_garbled.txt] $path
    }
    set spoiled [file join $scratch $name]
    file mkdir $spoiled
    expect_refusal command_$name $reason $script $run $spoiled "extracted core"
    set left [glob -nocomplain -tails -directory $spoiled *]
    report [expr {[llength $left] == 0}] command_${name}_draws_nothing "left '$left'"
    file delete $path
    file rename $path.good $path
}
expect_refusal command_no_argument "usage" $script
expect_refusal command_no_netlist "usage" $script $run $drawn

finish plots
