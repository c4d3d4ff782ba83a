# Mute figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post mute.tcl]
set cases [file join $root tests cases mute]
set scratch [file join $root build tests mute]
file delete -force $scratch
file mkdir [file join $scratch empty] [file join $scratch run]

source [file join $root tests harness.tcl]

set pi [expr {acos(-1)}]
set omega [expr {2 * $pi * 20e3}]
set damping [expr {1 / sqrt(2.0)}]
set ringing [expr {$omega * sqrt(1 - $damping * $damping)}]

# Step response of the second-order Butterworth low-pass, in closed form
proc step_response {t} {
    global omega damping ringing
    if {$t <= 0} {
        return 0.0
    }
    set decay [expr {exp(-$damping * $omega * $t)}]
    return [expr {1 - $decay * (cos($ringing * $t) + $damping / sqrt(1 - $damping * $damping) * sin($ringing * $t))}]
}

# Peak response to a rectangular pulse, from the closed form on a fine grid
proc pulse_peak {height width} {
    set peak 0.0
    for {set i 1} {$i < 20000} {incr i} {
        set t [expr {$i * 10e-9}]
        set y [expr {$height * ([step_response $t] - [step_response [expr {$t - $width}]])}]
        set peak [expr {max($peak, abs($y))}]
    }
    return $peak
}

# Build a run's output: muted before the release, a pulse or carrier while running, muted again
# after the entry
proc output {muted_before running muted carrier {pulse_height 0} {pulse_width 0}} {
    global release entry end
    set times {}
    set values {}
    for {set i 0} {$i <= int(ceil($end / 0.5e-9))} {incr i} {
        set t [expr {$i * 0.5e-9}]
        if {$t < $release} {
            set v $muted_before
        } elseif {$t < $entry} {
            set v [expr {$running + $carrier * sin(2 * acos(-1) * 1.536e6 * ($t - $release))}]
            if {$t < $release + $pulse_width} {
                set v [expr {$v + $pulse_height}]
            }
        } else {
            set v $muted
        }
        lappend times $t
        lappend values $v
    }
    return [dict create path synthetic time $times values [list $values]]
}

set period 81.380208e-9
set release 50e-9
set entry [expr {$release + 40 * $period}]
set stop [expr {$entry + 20e-9}]
set end [expr {$stop + 600e-9}]
set params [dict create period $period release $release entry $entry stop $stop end $end idd 227.5e-6 leak 1.2e-6]

# Filter against its closed form
set ones {}
for {set i 0} {$i < 150000} {incr i} {
    lappend ones [expr {$i == 0 ? 0.0 : 1e-3}]
}
proc largest {values} {
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, abs($value))}]
    }
    return $peak
}
expect lowpass_step_overshoot {largest [mute::lowpass $ones 2e-9 20e3]} [expr {1e-3 * (1 + exp(-$pi))}] 1e-7
expect lowpass_settles {lindex [mute::lowpass $ones 2e-9 20e3] end} 1e-3 1e-8
set tone {}
for {set i 0} {$i < 150000} {incr i} {
    lappend tone [expr {0.1 * sin(2 * $pi * 200e3 * $i * 2e-9)}]
}
expect lowpass_tone {largest [lrange [mute::lowpass $tone 2e-9 20e3] 100000 end]} [expr {0.1 / sqrt(1 + pow(10, 4))}] 1e-5

# Release peaks
set wave [output -0.3e-3 0.0 -0.3e-3 0 0]
expect release_step_up {mute::release_peak $wave -0.3e-3 $release $entry 0.0} [expr {0.3e-3 * (1 + exp(-$pi))}] 3e-7
set wave [output 0.3e-3 0.0 0.3e-3 0 0]
expect release_step_down {mute::release_peak $wave 0.3e-3 $release $entry 0.0} [expr {0.3e-3 * (1 + exp(-$pi))}] 3e-7
set wave [output 0.0 0.0 0.0 0 0.1 1e-6]
expect release_pulse {mute::release_peak $wave 0.0 $release $entry 0.0} [pulse_peak 0.1 1e-6] 3e-5
set wave [output 0.0 0.0 0.0 0 -0.1 0.5e-6]
expect release_negative_pulse {mute::release_peak $wave 0.0 $release $entry 0.0} [pulse_peak 0.1 0.5e-6] 3e-5
expect_error release_after_entry {mute::release_peak $wave 0.0 $entry $release 0.0} "taken again before it is released"

# Figures of a whole run
set wave [output -0.3e-3 0.1e-3 -0.25e-3 1e-3]
set figures [mute::figures $wave $params]
expect figures_step {dict get $figures step_mv} -0.35 1e-4
expect figures_muted {dict get $figures muted_mv} -0.25 1e-6
expect figures_release {dict get $figures release_peak_mv} [expr {0.4 * (1 + exp(-$pi))}] 5e-3
expect figures_idd {dict get $figures idd_ua} 227.5 1e-9
expect figures_leak {dict get $figures leak_ua} 1.2 1e-9
set wave [output 0.3e-3 -0.1e-3 0.25e-3 1e-3]
expect figures_step_reversed {dict get [mute::figures $wave $params] step_mv} 0.35 1e-4
expect_error figures_out_of_order {mute::figures $wave [dict replace $params entry [expr {$release + 4 * $period}]]} "out of order"
expect_error figures_no_current {mute::figures $wave [dict replace $params idd 0]} "the idd current is 0 A, not positive"

# Run the script on a run folder and on bad inputs
set wave [output -0.3e-3 0.1e-3 -0.25e-3 1e-3]
write_columns [file join $scratch run mute_wave.txt] [dict get $wave time] [dict get $wave values]
file copy -force [file join $cases timing.txt] [file join $scratch run mute_timing.txt]
file copy -force [file join $cases run_log.txt] [file join $scratch run run.log]
expect_output mute_script "*step_mv = -0.3500\n*idd_ua = 227.5000\n*leak_ua = 1.2000*" [file join $root benches post mute.tcl] [file join $scratch run]
file copy -force [file join $cases timing_garbled.txt] [file join $scratch run mute_timing.txt]
expect_refusal mute_garbled_timing "garbled line" [file join $root benches post mute.tcl] [file join $scratch run]
file copy -force [file join $cases timing_no_leak.txt] [file join $scratch run mute_timing.txt]
expect_refusal mute_no_leak "gives no leak" [file join $root benches post mute.tcl] [file join $scratch run]
file copy -force [file join $cases timing.txt] [file join $scratch run mute_timing.txt]
file copy -force [file join $cases run_log_transient_op.txt] [file join $scratch run run.log]
expect_refusal mute_transient_op "fell back to a transient op" [file join $root benches post mute.tcl] [file join $scratch run]
expect_refusal mute_no_log "cannot read the simulator log" [file join $root benches post mute.tcl] [file join $scratch empty]
file copy -force [file join $cases run_log.txt] [file join $scratch empty run.log]
expect_refusal mute_no_wave "cannot read the waveform file" [file join $root benches post mute.tcl] [file join $scratch empty]

finish mute
