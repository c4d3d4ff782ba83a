# Top-level wire capacitance tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout wires.tcl]
source [file join $root tests harness.tcl]
set cases [file join $root tests cases wires]
set scratch [file join $root build tests wires]
file delete -force $scratch
file mkdir $scratch

# Read a file's lines without its comments
proc capacitor_lines {path} {
    set channel [open $path r]
    set text [read -nonewline $channel]
    close $channel
    return [lsearch -all -inline -not -regexp [split $text \n] {^(\*|$)}]
}

# Write a case and return the summary
proc wires_of {name {schematic schematic}} {
    global cases scratch
    return [wires::run [file join $cases $name.spice] [file join $cases $schematic.spice] \
                [file join $scratch $name.spice]]
}

# Check the known answer
# Both orders of one pair add up, ports keep their names, vss is node 0 and a zero is left out.
puts "known answer"
set summary [wires_of wiring]
report [expr {$summary eq "wires: 8 capacitors on 6 pairs of nets, 8.3125 fF"}] summary "gave '$summary'"
set expected {
    "cwire1 clk xdut.ph1 0.0125f"
    "cwire2 outp 0 3f"
    "cwire3 xdut.ph1 0 2.5f"
    "cwire4 xdut.tap1 xdut.tap2 0.3f"
    "cwire5 xdut.tap1 0 2f"
    "cwire6 xdut.tap2 0 0.5f"
}
set written [capacitor_lines [file join $scratch wiring.spice]]
report [expr {$written eq [list {*}$expected]}] known_lines "wrote '[join $written {, }]'"
set channel [open [file join $scratch wiring.spice] r]
set header [gets $channel]
set generator [gets $channel]
close $channel
report [string match "*layout/wires.tcl*" $generator] generator_named "wrote '$generator'"

# Refuse what is garbled or missing
puts "garbled and missing inputs"
expect_error garbled {wires_of garbled} "garbled capacitor"
expect_error unknown_net {wires_of unknown_net} "a_12_34#"
expect_error negative {wires_of negative} "negative"
expect_error bad_value {wires_of bad_value} "not a number"
expect_error no_capacitors {wires_of no_capacitors} "no top-level capacitance"
expect_error no_subckt {wires_of no_subckt} "holds 0 subcircuits"
expect_error two_subckts {wires_of two_subckts} "holds 2 subcircuits"
expect_error unknown_element {wires_of unknown_element} "unknown element"
expect_error schematic_capacitor {wires_of wiring schematic_capacitor} "which is no instance"
expect_error no_schematic {wires_of wiring no_such_schematic} "cannot read the schematic"
expect_error no_extraction {wires_of no_such_extraction} "cannot read the extraction"
report [expr {![file exists [file join $scratch garbled.spice]]}] no_output_after_failure "left no file"

puts "wires: $passed passed, $failed failed"
exit [expr {$failed > 0}]
