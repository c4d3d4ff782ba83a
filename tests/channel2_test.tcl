# Second channel tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post step2.tcl]
source [file join $root benches codes2.tcl]
set cases [file join $root tests cases channel2]
set scratch [file join $root build tests channel2]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

set period 81.380208e-9
set tau 0.5e-9

# Give the differential output of the slices' line with ideal taps
# The line takes bit n at start + n periods, tap j holds bit n - j + 1, and a tap whose bit lies
# before the first holds the initial level. The output settles with one time constant.
proc line_wave {bits initial start stop {weights ""} {sign 1}} {
    global period tau
    if {$weights eq ""} {
        set weights $slices::coefficients
    }
    set total [tcl::mathop::+ {*}$weights]

    # Sum the taps of every interval
    set targets {}
    for {set n -1} {$n < [llength $bits]} {incr n} {
        set sum 0.0
        set j 0
        foreach weight $weights {
            incr j
            set index [expr {$n - $j + 1}]
            set bit [expr {$index < 0 ? $initial : [lindex $bits $index]}]
            set sum [expr {$sum + $weight * $bit}]
        }
        lappend targets [expr {$sign * (-0.4 + 0.8 * $sum / $total)}]
    }

    # Settle towards each interval's level
    set times {}
    set values {}
    set value [lindex $targets 0]
    set from $value
    set begin 0.0
    set interval -1
    for {set i 0} {$i * 0.5e-9 <= $stop} {incr i} {
        set t [expr {$i * 0.5e-9}]
        set now [expr {min([llength $bits] - 1, int(floor(($t - $start) / $period)))}]
        if {$t < $start} {
            set now -1
        }
        if {$now != $interval} {
            set from $value
            set interval $now
            set begin $t
        }
        set target [lindex $targets [expr {$interval + 1}]]
        set value [expr {$target + ($from - $target) * exp(-($t - $begin) / $tau)}]
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

# Give a step wave after some clocks of zeros into a line holding ones
proc step_wave {zeros {weights ""} {sign 1}} {
    global period
    set start 20e-9
    set bits [concat [lrepeat $zeros 0] [lrepeat 60 1]]
    lassign [line_wave $bits 1 $start [expr {$start + ($zeros + 50) * $period}] $weights $sign] times values
    set params [dict create period $period first_sample [expr {$start + $zeros * $period - 2e-9}] samples 48 zeros $zeros]
    return [list [dict create path synthetic time $times values [list $values]] $params]
}

# Step response
puts "second channel step"
set coefficients $slices::coefficients
lassign [step_wave 48] wave params
expect step2_ideal {step::shape_error $wave $params $coefficients} 0.0 0.002
report [expr {[catch {step::check_flush $params $coefficients}] == 0}] step2_flush_48 "48 clocks of zeros accepted"

set halved [lreplace $coefficients 21 21 44]
lassign [step_wave 48 $halved] wave params
expect step2_tap22_halved {step::shape_error $wave $params $coefficients} 0.8779 0.003
set doubled [lreplace $coefficients 21 21 176]
lassign [step_wave 48 $doubled] wave params
expect step2_tap22_doubled {step::shape_error $wave $params $coefficients} 1.6679 0.003
set doubled [lreplace $coefficients 0 0 6]
lassign [step_wave 48 $doubled] wave params
expect step2_tap1_doubled {step::shape_error $wave $params $coefficients} 0.1174 0.003

lassign [step_wave 48 "" -1] wave params
expect_error step2_inverted {step::shape_error $wave $params $coefficients} "wrong way"
expect_error step2_too_few_samples {step::shape_error $wave [dict replace $params samples 25] $coefficients} "at least 45"

# The first channel's timing leaves 20 stages holding ones when the step starts
lassign [step_wave 24] wave params
expect_error step2_flush_24 {step::check_flush $params $coefficients} "cannot flush 44 stages"
expect step2_flush_24_reading {step::shape_error $wave $params $coefficients} 52.9419 0.005

# Run the figure script on written folders
puts "second channel step script"
set known [file join $scratch known]
file mkdir $known
lassign [step_wave 48] wave params
write_columns [file join $known step_wave.txt] [dict get $wave time] [dict get $wave values]
set channel [open [file join $known step_timing.txt] w]
dict for {name value} $params {
    puts $channel "$name $value"
}
close $channel
expect_output step2_script_known "shape_error_pct = 0.00*" [file join $root benches post step2.tcl] $known

set short [file join $scratch short]
file mkdir $short
lassign [step_wave 24] wave params
write_columns [file join $short step_wave.txt] [dict get $wave time] [dict get $wave values]
set channel [open [file join $short step_timing.txt] w]
dict for {name value} $params {
    puts $channel "$name $value"
}
close $channel
expect_refusal step2_script_flush_24 "cannot flush" [file join $root benches post step2.tcl] $short

file mkdir [file join $scratch empty]
expect_refusal step2_script_empty "cannot read" [file join $root benches post step2.tcl] [file join $scratch empty]
file copy -force [file join $cases timing_no_zeros.txt] [file join $known step_timing.txt]
expect_refusal step2_script_no_zeros "gives no zeros" [file join $root benches post step2.tcl] $known
file copy -force [file join $cases timing_garbled.txt] [file join $known step_timing.txt]
expect_refusal step2_script_garbled_timing "garbled line" [file join $root benches post step2.tcl] $known

# Write the five codes' waves, each run from a line holding ones
# Each level gets its deviation, and the supply current its code's value with a ripple that
# averages out over a frame.
proc codes_waves {folder clocks deviations currents} {
    global period
    set omega [expr {2 * acos(-1) / (8 * $period)}]
    file delete -force $folder
    file mkdir $folder
    foreach code $codes2::codes deviation $deviations current $currents {
        set stop [expr {$codes2::start + ($clocks + 1) * $period}]
        lassign [line_wave [codes2::bits $code $clocks] 1 $codes2::start $stop] times values
        set voltage [lmap value $values {expr {$value + $deviation}}]
        set supply [lmap t $times {expr {$current + 20e-6 * cos($omega * $t)}}]
        write_columns [file join $folder [codes2::run_name $code]_wave.txt] $times [list $voltage $supply]
    }
    return $folder
}

# Give the line error of a folder's waves read at some clocks a code
proc line_error {folder clocks} {
    return [codes2::line_error [lindex [codes2::levels $folder $clocks] 0]]
}

puts "second channel codes"
set folder [file join $scratch codes]
set flat [lrepeat 5 0.0]
set currents [lrepeat 5 400e-6]
codes_waves $folder 56 $flat $currents
expect codes2_ideal {line_error $folder 56} 0.0 0.002
expect codes2_level_of_2 {lindex [dict get [codes2::figures $folder] levels] 1} -0.2 2e-5
expect codes2_figure_ideal {dict get [codes2::figures $folder] line_error_pct} 0.0 0.002

set bowed {0 0.0016 0 -0.0032 0}
codes_waves $folder 56 $bowed $currents
expect codes2_worst_last {line_error $folder 56} 0.4 0.003
set bowed {0 -0.0032 0 0.0016 0}
codes_waves $folder 56 $bowed $currents
expect codes2_worst_first {line_error $folder 56} 0.4 0.003
set single {0 0 0.0016 0 0}
codes_waves $folder 56 $single $currents
expect codes2_single {line_error $folder 56} 0.2 0.003
set raised {0 0 0 0 0.0016}
codes_waves $folder 56 $raised $currents
expect codes2_endpoint_raised {line_error $folder 56} 0.1498 0.003
expect_error codes2_inverted {codes2::line_error [lreverse [lindex [codes2::levels $folder 56] 0]]} "does not lie above"
expect_error codes2_four_levels {codes2::line_error {-0.4 -0.2 0 0.2}} "4 levels"

set currents {500e-6 500e-6 400e-6 500e-6 500e-6}
codes_waves $folder 56 $flat $currents
expect codes2_supply_at_half {dict get [codes2::figures $folder] idd_ua} 425.0 0.05
set currents {400e-6 400e-6 500e-6 400e-6 400e-6}
codes_waves $folder 56 $flat $currents
expect codes2_supply_at_half_only {dict get [codes2::figures $folder] idd_ua} 525.0 0.05

# The first channel's 32 clocks a code leave taps 25 to 44 on the operating point's state
puts "second channel codes at the first channel's timing"
set currents [lrepeat 5 400e-6]
codes_waves $folder 32 $flat $currents
expect codes2_32_clocks_reading {line_error $folder 32} 4.6571 0.005
expect_error codes2_32_clocks {codes2::check_timing 32} "32 clocks a code"
expect_error codes2_51_clocks {codes2::check_timing 51} "51 clocks a code"
report [expr {[catch {codes2::check_timing 52}] == 0}] codes2_52_clocks "the last frame starts as tap 44 takes the code"

# Reject missing and garbled waves
puts "second channel codes inputs"
codes_waves $folder 56 $flat $currents
file delete [file join $folder [codes2::run_name 6]_wave.txt]
expect_error codes2_run_missing {codes2::figures $folder} "cannot read"
codes_waves $folder 56 $flat $currents
file copy -force [file join $cases garbled_wave.txt] [file join $folder [codes2::run_name 4]_wave.txt]
expect_error codes2_run_garbled {codes2::figures $folder} "not a number"
file copy -force [file join $cases short_row_wave.txt] [file join $folder [codes2::run_name 4]_wave.txt]
expect_error codes2_run_short_row {codes2::figures $folder} "fields, expected 4"
expect_refusal codes2_script_no_header "SIGNOFF_HEADER is not set" [file join $root benches codes2.tcl] [file join $scratch empty]

# Write a deck and count its edges
puts "second channel codes deck"
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set deck [file join $scratch code2.sp]
proc edges {deck} {
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    return [regexp -all {\{vdd\}} [lindex [regexp -inline {pwl\(([^)]*)\)} $text] 1]]
}
codes2::write_deck $deck 2
expect codes2_deck_edges_2 {edges $deck} 14 0
codes2::write_deck $deck 8
expect codes2_deck_edges_8 {edges $deck} 1 0
codes2::write_deck $deck 0
expect codes2_deck_edges_0 {edges $deck} 0 0
expect_error codes2_deck_code_9 {codes2::write_deck $deck 9} "outside 0 to 8"

# Check the slices' netlist and its table
puts "slices netlist"
expect slices_sum {lindex [slices::check] 0} 2550 0
expect slices_muted_high {lindex [slices::check] 1} 1275 0
set channel [open [file join $root analog slices.spice] r]
set committed [read $channel]
close $channel
report [expr {$committed eq [slices::netlist]}] slices_netlist_current "the committed netlist is the writer's output"
expect slices_tails {regexp -all -line {^xtail[0-9]+[abc] } $committed} 132 0
expect slices_stages {regexp -all -line {^x[0-9]+ .* delay_stage$} $committed} 44 0
expect slices_rest_high {regexp -all -line {^x[0-9]+ .* vdd vdd vss delay_stage$} $committed} 22 0

lassign [slices::switch_size 3] fingers length
report [expr {$fingers == 1 && $length == 0.835}] slices_switch_3 "$fingers x 0.42/$length"
lassign [slices::switch_size 88] fingers length
report [expr {$fingers == 18 && $length == 0.510}] slices_switch_88 "$fingers x 0.42/$length"
lassign [slices::switch_size 60] fingers length
report [expr {$fingers == 12 && $length == 0.500}] slices_switch_60 "$fingers x 0.42/$length"
set ratios [lmap units $slices::coefficients {slices::density_ratio $units}]
set spread [expr {max(abs([tcl::mathfunc::max {*}$ratios] - 1), abs([tcl::mathfunc::min {*}$ratios] - 1))}]
report [expr {$spread < 0.005}] slices_switch_density [format "within %.4f of the first channel's" $spread]

set saved $slices::coefficients
set slices::coefficients [lreplace $saved 3 3 16]
expect_error slices_bad_sum {slices::check} "sum to 2551"
set slices::coefficients [lreplace $saved 40 40 16]
expect_error slices_asymmetric {slices::check} "sum to"
set slices::coefficients [lreplace [lreplace $saved 3 3 16] 4 4 20]
expect_error slices_asymmetric_same_sum {slices::check} "not symmetric"
set slices::coefficients $saved
set saved $slices::rest_high
set slices::rest_high [lrange $saved 0 end-1]
expect_error slices_muted_pattern {slices::check} "1275"
set slices::rest_high $saved

finish channel2
