# Datasheet table tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet.tcl]
set cases [file join $root tests cases datasheet]
set scratch [file join $root build tests datasheet]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

# Find the table line of one parameter
proc table_line {table about} {
    foreach line [split $table \n] {
        if {[string match "| $about |*" $line]} {
            return $line
        }
    }
    return ""
}

# Split a table line into its cells
proc cells {line} {
    return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
}

set rows [datasheet::rows [list [file join $cases rows.toml]]]

# Read the rows
puts "rows"
report [expr {[llength $rows] == 4}] rows_count "[llength $rows] rows"
report [expr {[dict get [lindex $rows 1] name] eq "clock_gap"}] rows_order "second row [dict get [lindex $rows 1] name]"
report [expr {[dict get [lindex $rows 2] stretch] == 1}] rows_stretch "stretch flag read"

# Least, typical and greatest, whatever the order of the values
puts "spread"
foreach {case file} {forward values.csv reversed values_reversed.csv} {
    set table [datasheet::table $rows [datasheet::values [file join $cases $file]]]
    set codes [cells [table_line $table "Nine settled duty codes, largest distance from the endpoint line"]]
    report [expr {[lrange $codes 1 3] eq {0.031 0.0521 0.0695}}] codes_spread_$case "gave [lrange $codes 1 3]"
    set gap [cells [table_line $table "Conduction gap, both polarities"]]
    report [expr {[lrange $gap 1 3] eq {0.8242 1.144 1.834}}] gap_spread_$case "gave [lrange $gap 1 3], typical the mean of both tt values"
    report [expr {[lindex $gap 6] eq "schematic"}] gap_netlist_$case "gave [lindex $gap 6]"
    report [expr {[lindex $codes 6] eq "extracted blocks"}] codes_netlist_$case "gave [lindex $codes 6]"
}
set drift [cells [table_line $table "Trimmed drift"]]
report [expr {[lrange $drift 1 3] eq {-1.12 {} 3.26}}] drift_spread "gave [lrange $drift 1 3], no typical over two temperatures"
report [expr {[lindex $drift 5] eq "at least -1, at most 1 (stretch)"}] drift_limit "gave [lindex $drift 5]"
set model [cells [table_line $table "Model against the transistors"]]
report [expr {[lindex $model 6] eq "not measured" && [lindex $model 2] eq ""}] model_not_measured "gave [join $model {, }]"
set quoted [datasheet::values [file join $cases values.csv]]
report [expr {[dict get $quoted coefficient_sigma] eq {{tt 0.0015528 {sigma/mean of 30 samples} configured}}}] values_quoted_where "gave [dict get $quoted coefficient_sigma]"
expect typical_single {lindex [datasheet::spread {{ss_cold 1.0} {tt 2.0} {ff_hot 3.0}}] 1} 2.0 0
expect typical_samples {lindex [datasheet::spread {{tt 1.0 {sample 1}} {tt 2.0 {sample 2}} {ff_hot 3.0}}] 1} 1.5 0
expect typical_one_point {lindex [datasheet::spread {{tt 1.0 {temp=25 vdd=1.8}} {ff_hot 3.0 {temp=25 vdd=1.8}}}] 1} 1.0 0
expect least_first {lindex [datasheet::spread {{ss_cold -1.0} {tt 2.0} {ff_hot 3.0}}] 0} -1.0 0
expect greatest_first {lindex [datasheet::spread {{ss_cold 9.0} {tt 2.0} {ff_hot 3.0}}] 2} 9.0 0

# Rows of a second configuration follow, each read from its own values
puts "second configuration"
set extra [datasheet::rows [list [file join $cases rows_extra.toml]]]
set table [datasheet::table $rows [datasheet::values [file join $cases values.csv]] $extra [datasheet::values [file join $cases values_extra.csv]]]
set lines [split $table \n]
report [expr {[llength $lines] == 2 + [llength $rows] + [llength $extra]}] extra_count "[llength $lines] lines"
report [string match "| Gap while mute is released |*" [lindex $lines end]] extra_last "last line [lindex $lines end]"
set own [cells [table_line $table "Nine settled duty codes, largest distance from the endpoint line"]]
report [expr {[lrange $own 1 3] eq {0.031 0.0521 0.0695}}] extra_own_values "macro row gave [lrange $own 1 3]"
set same [cells [table_line $table "Same row name in another configuration"]]
report [expr {[lrange $same 1 3] eq {0.25 {} 0.25}}] extra_same_name "second configuration's row gave [lrange $same 1 3]"
set gap [cells [table_line $table "Gap while mute is released"]]
report [expr {[lrange $gap 1 3] eq {0.829 {} 0.853}}] extra_spread "gave [lrange $gap 1 3]"
set macro [datasheet::rows [list [file join $cases macro.toml]]]
set table [datasheet::table $rows [datasheet::values [file join $cases values.csv]] $macro [datasheet::values [file join $cases values_macro.csv]]]
set step [cells [table_line $table "Step response of the whole drawn macro"]]
report [expr {[lrange $step 1 3] eq {0.0008 0.0012 0.0044} && [lindex $step 6] eq "whole extracted macro"}] macro_netlist "gave [lrange $step 1 6]"
expect_error extra_without_values {datasheet::table $rows [datasheet::values [file join $cases values.csv]] $extra} "rows without their values"

# Replace only the block between the markers
puts "document"
file copy -force [file join $cases document.md] [file join $scratch document.md]
datasheet::update [file join $scratch document.md] "| a | b |" "Figures from a test."
set channel [open [file join $scratch document.md] r]
set text [read $channel]
close $channel
report [expr {[string first "an old table" $text] < 0 && [string first "| a | b |" $text] > 0}] document_replaced "old table gone, new one in"
report [expr {[string first "Text before the table." $text] >= 0 && [string first "Text after the table." $text] > 0}] document_kept "text around kept"
datasheet::update [file join $scratch document.md] "| c | d |" "Figures from a second test."
set channel [open [file join $scratch document.md] r]
set again [read $channel]
close $channel
report [expr {[string first "| a | b |" $again] < 0 && [regexp -all {Figures from} $again] == 1}] document_twice "a second update leaves one table"

# Inputs that must fail
puts "inputs that must fail"
expect_error values_garbled {datasheet::values [file join $cases values_garbled.csv]} "line 3 is garbled"
expect_error values_unbalanced {datasheet::values [file join $cases values_unbalanced.csv]} "line 2 is garbled"
expect_error values_header {datasheet::values [file join $cases values_header.csv]} "signoff's header"
expect_error values_missing {datasheet::values [file join $cases no_such.csv]} "cannot read the values"
expect_error rows_garbled {datasheet::rows [list [file join $cases rows_garbled.toml]]} "max that is not a number"
expect_error rows_unquoted {datasheet::rows [list [file join $cases rows_unquoted.toml]]} "unquoted about"
expect_error rows_missing {datasheet::rows [list [file join $cases no_such.toml]]} "cannot read the configuration"
expect_error document_no_end {datasheet::update [file join $cases document_no_end.md] "| a |" "x"} "no pair of table markers"

finish datasheet
