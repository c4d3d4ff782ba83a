# Extraction merge tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout merge.tcl]
set cases [file join $root tests cases merge]
set macro_cases [file join $root tests cases merge_macro]
set scratch [file join $root build tests merge]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

# Compare a merged file with its worked answer line by line
proc compare_lines {name path expected_lines} {
    set merged [lsearch -all -inline -not -regexp [read_lines $path] {^(\*|$)}]
    report [expr {[llength $merged] == [llength $expected_lines]}] ${name}_lines \
        "[llength $merged] lines, expected [llength $expected_lines]"
    set wrong 0
    foreach line $merged expected $expected_lines {
        if {$line ne $expected} {
            incr wrong
            report 0 ${name}_line "gave '$line', expected '$expected'"
        }
    }
    report [expr {$wrong == 0}] ${name}_text "$wrong lines differ from the worked answer"
}

# Find a small-macro case by the name of its test
proc macro_case {name} {
    regsub {^merge_macro_?} $name {} short
    if {$short eq ""} {
        set short macro
    }
    return [file join $::macro_cases $short.spice]
}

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

# Merge one macro case with the small schematic's ports and return its counts
proc merge_macro {name} {
    global macro_cases scratch
    set channel [open [macro_case $name] r]
    set text [read $channel]
    close $channel
    set netlist [merge::ports [merge::parse $text] [merge::slurp [macro_case merge_macro_schematic] schematic] small_macro]
    lassign [merge::netlist $netlist] merged counts
    set channel [open [file join $scratch $name.spice] w]
    puts -nonewline $channel $merged
    close $channel
    return $counts
}

# List the nets of a flat or merged netlist
proc nets_of {path} {
    set nets [dict create]
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        switch -glob -- [string tolower [lindex $words 0]] {
            x* {
                foreach word [lrange $words 1 end] {
                    if {[string match *__* $word] || $word eq "mirror_unit"} {
                        break
                    }
                    dict set nets $word 1
                }
            }
            c* {
                dict set nets [lindex $words 1] 1
                dict set nets [lindex $words 2] 1
            }
        }
    }
    return [dict keys $nets]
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

# Lines expected from the small macro
set macro_lines {
    ".subckt mirror_unit d g s b count=1"
    "xa d g inner1 b sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.175 as=0.3 pd=1.61667 ps=1.7 mult={count}"
    "xb inner1 g inner2 b sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.3 as=0.3 pd=1.7 ps=1.7 mult={count}"
    "xc inner2 g s b sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.3 as=0.15 pd=1.7 ps=1.6 mult={count}"
    ".ends mirror_unit"
    ".subckt small_macro clk din iref outp outn vdd vss"
    "xunit1 iref iref vss vss mirror_unit m=1 count=1"
    "xunit2 xcore.drain1 iref vss vss mirror_unit m=2 count=2"
    "xunit3 xcore.drain2 iref vss vss mirror_unit m=3 count=3"
    "xdevice1 a_32270_102284# clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1"
    "xdevice2 din xclock.ph1 xline.x1.n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1"
    "xdevice3 outn xline.tap1 xcore.drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=1 mult=1"
    "xdevice4 outn xline.tap2 xcore.drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=1 mult=1"
    "xdevice5 outp xline.tapb1 xcore.drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=1 mult=1"
    "xdevice6 outp xline.tapb2 xcore.drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=1 mult=1"
    "xdevice7 xclock.ph1 a_32270_102284# vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1"
    "xdevice8 xline.tap1 xline.x1.q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 m=2 mult=2"
    "xdevice9 xline.x1.q xline.x1.n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1"
    "xdevice10 a_32270_102284# clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 mult=1"
    "xdevice11 xclock.ph1 a_32270_102284# vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 mult=1"
    "xdevice12 xline.tap1 xline.x1.q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58 m=2 mult=2"
    "xdevice13 xline.x1.q xline.x1.n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 mult=1"
    "xresistor1 iref vss vss sky130_fd_pr__res_high_po l=8.2 w=1 m=1 mult=1"
    "xresistor2 outn vdd vss sky130_fd_pr__res_high_po_2p85 l=16.07 m=1 mult=1"
    "xresistor3 outp vdd vss sky130_fd_pr__res_high_po_2p85 l=16.07 m=1 mult=1"
    "xresistor4 vss vss vss sky130_fd_pr__res_high_po_2p85 l=16.07 m=2 mult=2"
    "xdiode1 clk vdd sky130_fd_pr__diode_pd2nw_05v5 perim=1.8 area=0.2025 m=1 mult=1"
    "xdiode2 vss clk sky130_fd_pr__diode_pw2nd_05v5 perim=1.8 area=0.2025 m=1 mult=1"
    "xdiode3 vss din sky130_fd_pr__diode_pw2nd_05v5 perim=1.8 area=0.2025 m=2 mult=2"
    "c1 a_32270_102284# vss 2.1e-16"
    "c2 clk vss 1.2e-15"
    "c3 din vss 8e-16"
    "c4 iref vss 2.0005e-14"
    "c5 outn outp 4.9977e-16"
    "c6 outn vss 1.41558e-15"
    "c7 outp vss 1.41558e-15"
    "c8 vdd vss 2.90712e-15"
    "c9 vss xcore.drain1 5.002e-15"
    "c10 vss xcore.drain2 6.25e-15"
    "c11 vss xline.tap1 2.5e-14"
    "c12 vss xline.x1.n1 3.5e-16"
    "c13 xline.x1.n1 xline.x1.q 1.2e-16"
    ".ends small_macro"
}

# Macro inputs that must fail, with the reason the message must give
set macro_errors {
    merge_macro_finger_missing   "fingers X2 (line 6) form an incomplete unit: 1 in series"
    merge_macro_garbled_resistor "device X20 on line 24 is garbled: 2 nodes and the model sky130_fd_pr__res_high_po_2p85, which takes 3"
    merge_macro_resistor_width   "device X41 on line 45 lacks 'w'"
    merge_macro_garbled_diode    "device X24 on line 28 has an unexpected parameter 'pj'"
    merge_macro_diode_microns    "device X4 on line 8 is garbled: its area and perimeter are too small"
    merge_macro_labelled_inner   "the labelled net xcore.tail2 touches nothing but the ends of the unit fingers X23 (line 27), X31 (line 35)"
}

# Check the known answer line by line
puts "known two-tap answer"
set counts [merge_case two_taps]
compare_lines two_taps [file join $scratch two_taps.spice] $expected_lines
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

# Check the small macro's known answer line by line
puts "known small-macro answer"
set macro [merge_macro merge_macro]
set macro_output [file join $scratch merge_macro.spice]
compare_lines macro $macro_output $macro_lines
foreach {key value} {units 6 instances 3 devices 15 folds 13 resistors 5 resistor_lines 4
                     diodes 4 diode_lines 3 capacitors 19 capacitor_lines 13 lines 36} {
    report [expr {[dict get $macro $key] == $value}] macro_count_$key "[dict get $macro $key], expected $value"
}
expect macro_capacitance_in {femto $macro total_in} 65.18205 1e-6
expect macro_capacitance_moved {femto $macro moved} 0.014 1e-6
expect macro_capacitance_dropped {femto $macro dropped} 0.007 1e-6
expect macro_capacitance_out {femto $macro total_out} 65.17505 1e-6
expect macro_capacitance_written {capacitance $macro_output} 65.17505 1e-6

# Keep every labelled net and lose only the units' inner nets
puts "labelled nets kept"
set before [nets_of [macro_case merge_macro]]
set after [nets_of $macro_output]
set lost {}
foreach net $before {
    if {$net ni $after} {
        lappend lost $net
    }
}
set labelled [lsearch -all -inline -not -glob $lost *#]
report [expr {[llength $labelled] == 0}] macro_labelled_kept "lost the labelled nets '$labelled'"
report [expr {[llength $lost] == 12}] macro_inner_lost "[llength $lost] nets gone, expected the 12 inner nets of 6 units"
report [expr {[llength [lsearch -all -inline -not -glob $lost xcore.a_*#]] == 0}] macro_inner_names "gone: [lsort $lost]"

# Keep a unit's end that also meets a resistor or a diode
puts "unit ends on resistors and diodes"
set channel [open [macro_case merge_macro_resistor_drain] r]
set text [read $channel]
close $channel
if {[catch {merge::netlist [merge::parse $text]} result]} {
    report 0 resistor_drain "raised '$result'"
} else {
    set lines [split [lindex $result 0] \n]
    foreach expected {
        "xunit1 a_40_20# iref iref vss mirror_unit m=1 count=1"
        "xunit2 xload.bias iref vss vss mirror_unit m=1 count=1"
        "xresistor1 vdd xload.bias vss sky130_fd_pr__res_high_po_2p85 l=16.07 m=1 mult=1"
        "xdiode1 a_40_20# vss sky130_fd_pr__diode_pd2nw_05v5 perim=1.8 area=0.2025 m=1 mult=1"
    } {
        report [expr {$expected in $lines}] resistor_drain_line "'$expected'"
    }
}

# Reorder the lines, swap ends and parameters
puts "same macro answer from reordered lines"
if {[catch {merge_macro merge_macro_reordered} result]} {
    report 0 macro_reordered "raised '$result'"
} else {
    report [expr {[read_lines [file join $scratch merge_macro_reordered.spice]] eq [read_lines $macro_output]}] \
        macro_reordered "same text as merge_macro"
}

# Check the macro failures
puts "macro inputs that must fail"
foreach {name reason} $macro_errors {
    expect_error $name [list merge_macro $name] $reason
}

# Run the command itself once each way
puts "command"
set script [file join $root layout merge.tcl]
set output [file join $scratch command.spice]
expect_output command_two_taps "merged 12 units into 5 instances, 21 transistors into 8 lines, 0 resistors into 0,\
 0 diodes into 0, 14 capacitors into 11, 25 lines in all, 31.199 fF in and 31.199 fF out\
 (0.014 fF moved off inner nets, 0.000 fF dropped)" \
    $script [file join $cases two_taps.spice] $output
report [expr {[read_lines $output] eq $reference}] command_text "same text as two_taps"
expect_refusal command_finger_missing "incomplete unit" $script [file join $cases finger_missing.spice] $output
report [expr {![file exists $output]}] command_no_output "no merged file after a failure"
expect_refusal command_no_file "cannot read the netlist" $script [file join $cases no_such_netlist.spice] $output
expect_refusal command_no_argument "usage" $script
expect_refusal command_three_arguments "usage" $script $flat_case $output two_taps
expect_output command_ports "merged 12 units into 5 instances*" \
    $script $flat_case $output [file join $cases two_taps_schematic.spice] two_taps

# Run the command on the small macro
set macro_schematic [macro_case merge_macro_schematic]
expect_output command_macro "merged 6 units into 3 instances, 15 transistors into 13 lines, 5 resistors into 4,\
 4 diodes into 3, 19 capacitors into 13, 36 lines in all, 65.182 fF in and 65.175 fF out\
 (0.014 fF moved off inner nets, 0.007 fF dropped)" \
    $script [macro_case merge_macro] $output $macro_schematic small_macro
report [expr {[read_lines $output] eq [read_lines $macro_output]}] command_macro_text "same text as merge_macro"
expect_refusal command_labelled_inner "the labelled net xcore.tail2" \
    $script [macro_case merge_macro_labelled_inner] $output $macro_schematic small_macro
report [expr {![file exists $output]}] command_macro_no_output "no merged file after a failure"

finish merge
