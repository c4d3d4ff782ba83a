# Extraction merge tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout merge.tcl]
set cases [file join $root tests cases merge]
set scratch [file join $root build tests merge]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

# Read a file as a list of lines
proc read_lines {path} {
    set channel [open $path r]
    set text [read -nonewline $channel]
    close $channel
    return [split $text \n]
}

# Merge one case into the scratch folder and return its counts
proc merge_case {name} {
    global cases scratch
    set channel [open [file join $cases $name.spice] r]
    set text [read $channel]
    close $channel
    lassign [merge::netlist [merge::parse $text]] merged counts
    set channel [open [file join $scratch $name.spice] w]
    puts -nonewline $channel $merged
    close $channel
    return $counts
}

# Sum the capacitors of a merged file in fF
proc capacitance {path} {
    set total 0.0
    foreach line [read_lines $path] {
        if {[string match -nocase {c*} $line]} {
            set total [expr {$total + [lindex $line 3]}]
        }
    }
    return [expr {$total * 1e15}]
}

# Read one capacitance count in fF
proc femto {counts key} {
    return [expr {[dict get $counts $key] * 1e15}]
}

# Lines expected from the case's fingers
set expected_lines {
    ".subckt mirror_unit d g s b count=1"
    "xa d g inner1 b sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.275 as=0.075 pd=2.01667 ps=0.8 mult={count}"
    "xb inner1 g inner2 b sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.075 as=0.075 pd=0.8 ps=0.8 mult={count}"
    "xc inner2 g s b sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.075 as=0.25 pd=0.8 ps=1.83333 mult={count}"
    ".ends mirror_unit"
    ".subckt two_taps tap1 tap2 tapb1 tapb2 trim0 iref outp outn vdd vss"
    "xunit1 drain1 iref vss vss mirror_unit m=3 count=3"
    "xunit2 drain2 iref vss vss mirror_unit m=5 count=5"
    "xunit3 iref gate0 vss vss mirror_unit m=1 count=1"
    "xunit4 iref iref vss vss mirror_unit m=2 count=2"
    "xunit5 vss iref vss vss mirror_unit m=1 count=1"
    "xdevice1 bar0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1218 pd=1.37 ps=1.42 m=1 mult=1"
    "xdevice2 drain1 tap1 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.126 as=0.168 pd=1.02 ps=1.36 m=3 mult=3"
    "xdevice3 drain1 tapb1 outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.126 as=0.168 pd=1.02 ps=1.36 m=3 mult=3"
    "xdevice4 drain2 tap2 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.126 as=0.1512 pd=1.02 ps=1.224 m=5 mult=5"
    "xdevice5 drain2 tapb2 outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.126 as=0.1512 pd=1.02 ps=1.224 m=5 mult=5"
    "xdevice6 gate0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1"
    "xdevice7 bar0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 mult=1"
    "xdevice8 gate0 bar0 iref iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58 m=2 mult=2"
    "Rfloat0 net_20_m1 0 1e15"
    "c1 bar0 vdd 1e-17"
    "c2 drain1 iref 1.2e-16"
    "c3 drain1 vss 4.5073e-15"
    "c4 drain2 vss 5.1025e-15"
    "c5 gate0 vss 3e-16"
    "c6 iref net_20_m1 2.1e-17"
    "c7 iref vss 2.05043e-14"
    "c8 net_20_m1 vss 5.3e-17"
    "c9 outn tap1 8.1e-17"
    "c10 outn vss 2.6e-16"
    "c11 outp vss 2.4e-16"
    ".ends two_taps"
}

# Inputs that must fail, with the reason the message must give
set expected_errors {
    finger_missing      "X0 (line 3) form an incomplete unit: 1 in series"
    four_in_series      "form an incomplete unit: 4 in series"
    stray_finger        "finger X4 (line 7) belongs to no unit"
    mixed_gates         "form a unit with more than one gate"
    garbled_line        "device X3 on line 6 is garbled"
    garbled_number      "device X2 on line 5 has a value that is not a number: '0.25.2'"
    garbled_parameter   "device X2 on line 5 has an unexpected parameter 'nf'"
    garbled_capacitor   "capacitor Cw1 on line 8 has a value that is not a number"
    unknown_device      "line 7 holds an unknown device 'D0'"
    unknown_model       "device X4 on line 7 has the unknown model 'sky130_fd_pr__res_high_po_0p35'"
    missing_ends        "is not closed by .ends"
    no_devices          "holds no devices"
    empty               "holds no .subckt"
}

# Check the known answer line by line
puts "known two-tap answer"
set counts [merge_case two_taps]
set merged [lsearch -all -inline -not -regexp [read_lines [file join $scratch two_taps.spice]] {^(\*|$)}]
report [expr {[llength $merged] == [llength $expected_lines]}] two_taps_lines \
    "[llength $merged] lines, expected [llength $expected_lines]"
set wrong 0
foreach line $merged expected $expected_lines {
    if {$line ne $expected} {
        incr wrong
        report 0 two_taps_line "gave '$line', expected '$expected'"
    }
}
report [expr {$wrong == 0}] two_taps_text "$wrong lines differ from the worked answer"
foreach {key value} {units 12 instances 5 devices 21 folds 8 capacitors 14 capacitor_lines 11 lines 25} {
    report [expr {[dict get $counts $key] == $value}] two_taps_count_$key "[dict get $counts $key], expected $value"
}

# Reorder the lines and swap drain and source
puts "same answer from reordered and swapped fingers"
set reference [read_lines [file join $scratch two_taps.spice]]
foreach name {two_taps_reordered two_taps_swapped} {
    if {[catch {merge_case $name} result]} {
        report 0 $name "raised '$result'"
    } else {
        report [expr {[read_lines [file join $scratch $name.spice]] eq $reference}] $name "same text as two_taps"
    }
}

# Fold dummy fingers shorted on vss as ordinary devices
puts "shorted dummy fingers"
set dummies [merge_case shorted_dummies]
set lines [read_lines [file join $scratch shorted_dummies.spice]]
report [expr {[dict get $dummies units] == 12 && [dict get $dummies instances] == 5}] dummies_units \
    "[dict get $dummies units] units in [dict get $dummies instances] instances, expected 12 in 5"
set gated [lsearch -all -inline -glob $lines "* vss iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 *"]
report [expr {[llength $gated] == 1 && [string match "*ad=0.25 as=0.15 pd=1.8 ps=1.1 m=2 mult=2" [lindex $gated 0]]}] \
    dummies_on_gate_line "gave '$gated'"
set off [lsearch -all -inline -glob $lines "* vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 *"]
report [expr {[llength $off] == 1 && [string match "* m=1 mult=1" [lindex $off 0]]}] dummies_off "gave '$off'"

# Keep the capacitance
puts "capacitance"
expect capacitance_in {femto $counts total_in} 31.1991 1e-6
expect capacitance_out {femto $counts total_out} 31.1991 1e-6
expect capacitance_written {capacitance [file join $scratch two_taps.spice]} 31.1991 1e-6
expect capacitance_moved {femto $counts moved} 0.0141 1e-6
expect capacitance_dropped {femto $counts dropped} 0.0 1e-9

# Move inner-net capacitors to the source and drop those that close on one net
set inner [merge_case inner_caps]
expect inner_in {femto $inner total_in} 4.028 1e-6
expect inner_moved {femto $inner moved} 0.028 1e-6
expect inner_dropped {femto $inner dropped} 0.012 1e-6
expect inner_out {femto $inner total_out} 4.016 1e-6
expect inner_written {capacitance [file join $scratch inner_caps.spice]} 4.016 1e-6
expect inner_units {dict get $inner instances} 2 0

# Check the failures
puts "inputs that must fail"
foreach {name reason} $expected_errors {
    expect_error $name [list merge_case $name] $reason
}
expect_error no_such_file {merge::run [file join $cases no_such_netlist.spice] [file join $scratch no_such.spice]} \
    "cannot read the netlist"

# Take the ports from the schematic
puts "ports from the schematic"
set flat_case [file join $cases flat_no_ports.spice]
set flat_output [file join $scratch flat.spice]
set ordered [merge::run $flat_case $flat_output [file join $cases two_taps_schematic.spice] two_taps]
set header [lsearch -inline [read_lines $flat_output] ".subckt two_taps *"]
report [expr {$header eq ".subckt two_taps tap1 tapb1 tap2 tapb2 trim0 iref outp outn vdd vss"}] ports_in_schematic_order "wrote '$header'"
set body {}
foreach line [read_lines $flat_output] {
    if {![string match ".subckt two_taps *" $line]} {
        lappend body $line
    }
}
set reference_body {}
foreach line $reference {
    if {![string match ".subckt two_taps *" $line]} {
        lappend reference_body $line
    }
}
report [expr {$body eq $reference_body}] ports_same_devices "same devices and capacitors as two_taps"
expect_error ports_none {merge::run $flat_case $flat_output} "no schematic gives them"
expect_error ports_extra {merge::run $flat_case $flat_output [file join $cases schematic_extra_port.spice] two_taps} \
    "port spare of two_taps is no net"
expect_error ports_no_cell {merge::run $flat_case $flat_output [file join $cases schematic_other_cell.spice] two_taps} \
    "defines no two_taps"
expect_error ports_twice {merge::run $flat_case $flat_output [file join $cases schematic_twice.spice] two_taps} \
    "defines two_taps twice"
expect_error ports_no_schematic {merge::run $flat_case $flat_output [file join $cases no_such.spice] two_taps} \
    "cannot read the schematic"

# Run the command itself once each way
puts "command"
set script [file join $root layout merge.tcl]
set output [file join $scratch command.spice]
expect_output command_two_taps "merged 12 units into 5 instances, 21 devices into 8 lines, 14 capacitors into 11,\
 25 lines in all, 31.199 fF in and 31.199 fF out (0.014 fF moved off inner nets, 0.000 fF dropped)" \
    $script [file join $cases two_taps.spice] $output
report [expr {[read_lines $output] eq $reference}] command_text "same text as two_taps"
expect_refusal command_finger_missing "incomplete unit" $script [file join $cases finger_missing.spice] $output
report [expr {![file exists $output]}] command_no_output "no merged file after a failure"
expect_refusal command_no_file "cannot read the netlist" $script [file join $cases no_such_netlist.spice] $output
expect_refusal command_no_argument "usage" $script
expect_refusal command_three_arguments "usage" $script $flat_case $output two_taps
expect_output command_ports "merged 12 units into 5 instances*" \
    $script $flat_case $output [file join $cases two_taps_schematic.spice] two_taps

finish merge
