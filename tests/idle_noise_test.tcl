# Idle-channel noise figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post idle_noise.tcl]
set cases [file join $root tests cases idle_noise]
set scratch [file join $root build tests idle_noise]
set script [file join $root benches post idle_noise.tcl]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

# Fill a run folder from the cases, leaving out a file named none
proc folder {name totals contributions} {
    global cases scratch
    set path [file join $scratch $name]
    file mkdir $path
    if {$totals ne "none"} {
        file copy [file join $cases totals_$totals.txt] [file join $path noise_totals.txt]
    }
    if {$contributions ne "none"} {
        file copy [file join $cases contributions_$contributions.txt] [file join $path noise_contributions.txt]
    }
    return $path
}

# Ratio against a 400 mV peak sine
puts "ratio"
expect idle_ratio_known {noise::dynamic_range 1.9412e-6} 103.269494 1e-5
expect idle_ratio_doubled {noise::dynamic_range 3.8824e-6} 97.248894 1e-5

# Loads summed in quadrature, their thermal and flicker parts left out
puts "loads"
expect idle_loads_known_uv {expr {1e6 * [noise::loads [file join $cases contributions_known.txt]]}} 0.984073 1e-6
expect_error idle_loads_none {noise::loads [file join $cases contributions_no_loads.txt]} "names no device of the loads"
expect_error idle_loads_garbled {noise::loads [file join $cases contributions_garbled.txt]} "line 9 is garbled"

# Run the script on known totals, and on the total doubled
puts "script"
expect_output idle_script_known "loads give 0.984 uV\nnoise_uv = 1.9412\nsnr_db = 103.269" \
    $script [folder known known known]
expect_output idle_script_doubled "loads give 0.984 uV\nnoise_uv = 3.8824\nsnr_db = 97.249" \
    $script [folder doubled doubled known]

# Refuse missing files, missing or repeated totals and garbled lines
foreach {name totals contributions reason} {
    no_files none none "cannot read the file"
    no_totals none known "cannot read the file"
    no_contributions known none "cannot read the noise contributions file"
    no_total no_total known "gives no total"
    repeated_total repeated known "gives total twice"
    garbled_total garbled known "garbled line: 'total 1.94l2E-06'"
    garbled_contribution known garbled "line 9 is garbled"
    no_loads known no_loads "names no device of the loads"
} {
    expect_refusal idle_script_$name $reason $script [folder $name $totals $contributions]
}

# Refuse a total that is not positive or lies below the loads' share
foreach {name totals reason} {
    zero_total zero "is 0 V, not positive"
    negative_total negative "not positive"
    below_loads below_loads "the loads give 9.841e-07 V of a total of 9e-07 V"
} {
    expect_refusal idle_script_$name $reason $script [folder $name $totals known]
}

finish idle_noise
