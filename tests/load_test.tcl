# Load figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post load.tcl]
set cases [file join $root tests cases load]
set scratch [file join $root build tests load]
file delete -force $scratch
file mkdir [file join $scratch empty] [file join $scratch run]

source [file join $root tests harness.tcl]

proc paths {name} {
    return [loads::path_ohms [wave::params [file join $::cases $name.txt] [loads::path_names]]]
}

proc readings {name} {
    return [wave::params [file join $::cases $name.txt] [loads::reading_names]]
}

proc figure {readings paths name} {
    return [dict get [loads::figures $readings $paths] $name]
}

# Paths of the drawn counts, 48 mcons at each head and 48 via1 at each output
puts "paths"
expect paths_drawn_outp {dict get [paths paths_drawn] outp} 0.48125 1e-9
expect paths_drawn_outn {dict get [paths paths_drawn] outn} 0.48125 1e-9
expect paths_fewer_vias {dict get [paths paths_outp_fewer_vias] outp} 0.575 1e-9
expect paths_fewer_vias_other {dict get [paths paths_outp_fewer_vias] outn} 0.48125 1e-9
expect paths_fewer_vdd_mcons {dict get [paths paths_outn_fewer_mcons] outn} 0.675 1e-9

# Bad path files
expect_error paths_no_file {paths no_such_paths} "cannot read"
expect_error paths_missing_via1 {paths paths_missing_via1} "gives no outn_via1"
expect_error paths_garbled {paths paths_garbled} "garbled line: 'outp_mcon 48 cuts'"
expect_error paths_zero_count {paths paths_zero_count} "outp_mcon is 0, not a whole number of cuts"
expect_error paths_fraction {paths paths_fraction} "outp_via1 is 47.5, not a whole number of cuts"
expect_error paths_no_resistance {paths paths_no_resistance} "mcon_ohm is 0, not positive"

# Larger load with its path, each load the larger in turn
puts "figures"
set drawn [paths paths_drawn]
expect figure_outp_longer {figure [readings readings_outp_longer] $drawn excess_ohm} 0.53125 1e-6
expect figure_outn_longer {figure [readings readings_outn_longer] $drawn excess_ohm} 0.53125 1e-6
expect figure_outp_longer_whole {figure [readings readings_outp_longer] $drawn load_ohm} 1972.26125 1e-6
expect figure_path_decides {figure [readings readings_outp_longer] [paths paths_outn_fewer_mcons] excess_ohm} 0.695 1e-6
expect figure_path_decides_path {figure [readings readings_outp_longer] [paths paths_outn_fewer_mcons] path_ohm} 0.675 1e-9
expect figure_path_decides_reversed {figure [readings readings_outn_longer] [paths paths_outp_fewer_vias] excess_ohm} 0.595 1e-6
expect figure_both_shorter {figure [readings readings_both_shorter] $drawn excess_ohm} 0.43125 1e-6
expect figure_doubled_current {figure [dict replace [readings readings_outp_longer] current 2e-4] $drawn excess_ohm} 0.50625 1e-6
expect figure_doubled_current_whole {figure [dict replace [readings readings_outp_longer] current 2e-4] $drawn load_ohm} 986.37125 1e-6

# Bad readings
expect_error readings_no_file {readings no_such_readings} "cannot read"
expect_error readings_missing_outn {readings readings_missing_outn} "gives no outn_excess"
expect_error readings_garbled {readings readings_garbled} "garbled line: 'design_drop 0.197173 V'"
expect_error readings_no_current {loads::figures [readings readings_no_current] $drawn} "the test current is 0 A, not positive"
expect_error readings_negative_drop {loads::figures [readings readings_negative_drop] $drawn} "not positive"

# Run the script on known files, then without readings or paths
puts "script"
set script [file join $root benches post load.tcl]
file mkdir [file join $scratch run build layout]
file copy [file join $cases readings_outp_longer.txt] [file join $scratch run load_readings.txt]
file copy [file join $cases paths_outn_fewer_mcons.txt] [file join $scratch run build layout load_paths.txt]
cd [file join $scratch run]
expect_output script_known "load_ohm = 1972.425*path_ohm = 0.6750*excess_ohm = 0.6950" $script [file join $scratch run]
expect_refusal script_no_readings "cannot read" $script [file join $scratch empty]
cd [file join $scratch empty]
expect_refusal script_no_paths "cannot read the file 'build/layout/load_paths.txt'" $script [file join $scratch run]
file mkdir [file join $scratch empty build layout]
file copy [file join $cases paths_garbled.txt] [file join $scratch empty build layout load_paths.txt]
expect_refusal script_garbled_paths "garbled line" $script [file join $scratch run]
cd $root

finish load
