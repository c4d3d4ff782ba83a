# Trim procedure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]
set cases [file join $root tests cases trim]

# Expected codes, round((251 + code) * swing / 0.8 - 251) of each case's readings
set expected_codes {
    nominal                  64
    high_6pct                84
    low_5pct                 48
    asymmetric               76
    asymmetric_reordered     76
    part_high_20pct          127
    part_low_20pct           0
    read_at_code0            44
    read_at_code0_reordered  44
    read_at_code127          51
}

# Inputs that must fail, with the reason the message must give
set expected_errors {
    garbled_number           "not a number"
    garbled_line             "garbled"
    garbled_key              "unknown reading 'one'"
    garbled_brace            "not a number"
    not_a_number             "not a number"
    missing_zeros            "zeros reading is missing"
    missing_code             "code reading is missing"
    empty                    "code reading is missing"
    repeated_ones            "repeats the ones reading"
    repeated_code            "repeats the code reading"
    negative_swing           "not positive"
    code_fraction            "not a whole number"
    read_code_range          "code 128, outside 0 to 127"
    read_code_negative       "code -1, outside 0 to 127"
    result_too_high          "needs code 131"
    result_too_low           "needs code -3"
    no_such_file             "cannot read the readings file"
}

# Expected codes of a stereo part, trimmed on the mean of both swings
# The first_high and second_high parts swing 0.848 V and 0.832 V at code 64. Either channel
# alone would give 83 or 77, the mean gives 80.
set expected_stereo_codes {
    stereo_nominal                64
    stereo_first_high             80
    stereo_second_high            80
    stereo_second_high_reordered  80
    stereo_read_at_code0          44
    stereo_read_at_code0_swapped  44
}

# Inputs that must fail on a stereo part
set expected_stereo_errors {
    nominal                       "ones2 reading of channel 2 is missing"
    stereo_missing_zeros2         "zeros2 reading of channel 2 is missing"
    stereo_repeated_ones2         "repeats the ones2 reading"
    stereo_garbled_number2        "not a number: '0.40x9'"
    stereo_garbled_line2          "line 5 is garbled"
    stereo_garbled_key2           "unknown reading 'ones_2'"
    stereo_third_channel          "unknown reading 'ones3'"
    stereo_negative_swing2        "ones2 minus zeros2 is -0.4 V, not positive"
    stereo_result_too_high        "needs code 131 (mean swing 0.9700 V"
    missing_code                  "code reading is missing"
}

source [file join $root tests harness.tcl]

# Check the codes
foreach {name code} $expected_codes {
    set path [file join $cases $name.txt]
    if {[catch {trim::from_file $path} result]} {
        report 0 $name "raised '$result', expected code $code"
    } else {
        report [expr {$result == $code}] $name "code $result, expected $code"
    }
}

# Check the failures
foreach {name reason} $expected_errors {
    set path [file join $cases $name.txt]
    if {[catch {trim::from_file $path} result]} {
        report [expr {[string first $reason $result] >= 0}] $name "failed with '$result'"
    } else {
        report 0 $name "returned code $result, expected a failure ($reason)"
    }
}

# Check the stereo codes
puts "stereo part"
foreach {name code} $expected_stereo_codes {
    set path [file join $cases $name.txt]
    if {[catch {trim::from_file $path 2} result]} {
        report 0 $name "raised '$result', expected code $code"
    } else {
        report [expr {$result == $code}] $name "code $result, expected $code"
    }
}

# Check the stereo failures
foreach {name reason} $expected_stereo_errors {
    set path [file join $cases $name.txt]
    set label [expr {[string match stereo_* $name] ? $name : "stereo_on_$name"}]
    if {[catch {trim::from_file $path 2} result]} {
        report [expr {[string first $reason $result] >= 0}] $label "failed with '$result'"
    } else {
        report 0 $label "returned code $result, expected a failure ($reason)"
    }
}

# Refuse a second channel on a mono part, and a channel count out of range
expect_error mono_given_stereo {trim::from_file [file join $cases stereo_nominal.txt] 1} \
    "gives the ones2 reading of channel 2, but the part has only 1"
expect_error channels_zero {trim::from_file [file join $cases nominal.txt] 0} "1 to 2 channels, not '0'"
expect_error channels_three {trim::from_file [file join $cases stereo_nominal.txt] 3} "1 to 2 channels, not '3'"
expect_error channels_word {trim::from_file [file join $cases stereo_nominal.txt] two} "1 to 2 channels, not 'two'"

# Run the command itself once each way
set script [file join $root trim trim.tcl]
expect_output command_nominal "64" $script [file join $cases nominal.txt]
expect_refusal command_negative_swing "not positive" $script [file join $cases negative_swing.txt]
expect_refusal command_no_argument "usage" $script
expect_output command_stereo "80" $script -channels 2 [file join $cases stereo_first_high.txt]
expect_refusal command_stereo_as_mono "but the part has only 1" $script [file join $cases stereo_first_high.txt]
expect_refusal command_stereo_missing "ones2 reading of channel 2 is missing" $script -channels 2 [file join $cases nominal.txt]
expect_refusal command_channels_range "1 to 2 channels" $script -channels 3 [file join $cases stereo_nominal.txt]
expect_refusal command_channels_no_file "usage" $script -channels 2

finish trim
