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

# Run the command itself once each way
set script [file join $root trim trim.tcl]
expect_output command_nominal "64" $script [file join $cases nominal.txt]
expect_refusal command_negative_swing "not positive" $script [file join $cases negative_swing.txt]
expect_refusal command_no_argument "usage" $script

finish trim
