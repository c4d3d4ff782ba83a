# Mute figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval mute {
    variable band 20e3
    variable step 2e-9
    variable tail 300e-6
}

# Run a second-order Butterworth low-pass over samples a fixed step apart
# The filter starts at rest on the first sample, as after a long settled stretch.
proc mute::lowpass {samples step corner} {
    set k [expr {tan(acos(-1) * $corner * $step)}]
    set norm [expr {1.0 / (1.0 + sqrt(2.0) * $k + $k * $k)}]
    set b0 [expr {$k * $k * $norm}]
    set a1 [expr {2.0 * ($k * $k - 1.0) * $norm}]
    set a2 [expr {(1.0 - sqrt(2.0) * $k + $k * $k) * $norm}]

    set x1 [lindex $samples 0]
    set x2 $x1
    set y1 $x1
    set y2 $x1
    set out {}
    foreach x $samples {
        set y [expr {$b0 * ($x + 2.0 * $x1 + $x2) - $a1 * $y1 - $a2 * $y2}]
        lappend out $y
        set x2 $x1
        set x1 $x
        set y2 $y1
        set y1 $y
    }
    return $out
}

# Largest in-band excursion from the muted level after release, in V
# The output is sampled from the release to the mute entry and then held at the running level
# long enough for the filter to settle, because the record is far shorter than the band's
# time constant.
proc mute::release_peak {wave muted release entry running} {
    variable band
    variable step
    variable tail
    if {$entry <= $release} {
        error "mute is taken again before it is released"
    }
    set samples [list 0.0]
    for {set time $release} {$time < $entry} {set time [expr {$time + $step}]} {
        lappend samples [expr {[wave::at $wave 0 $time] - $muted}]
    }
    set held [expr {$running - $muted}]
    set count [expr {int(ceil($tail / $step))}]
    for {set i 0} {$i < $count} {incr i} {
        lappend samples $held
    }

    set peak 0.0
    foreach y [lowpass $samples $step $band] {
        set peak [expr {max($peak, abs($y))}]
    }
    return $peak
}

# Step, release and current figures of one run
proc mute::figures {wave params} {
    set period [dict get $params period]
    set release [dict get $params release]
    set entry [dict get $params entry]
    set stop [dict get $params stop]
    set end [dict get $params end]
    if {!(0 < $release && $release + 8 * $period < $entry && $entry < $stop && $stop + 200e-9 < $end)} {
        error "the run's times are out of order (release $release s, entry $entry s, stop $stop s, end $end s)"
    }

    foreach name {idd leak} {
        if {[dict get $params $name] <= 0} {
            error "the $name current is [dict get $params $name] A, not positive"
        }
    }

    # Take the levels
    # The running level is the mean of the whole frame before the entry, and the muted level
    # the mean of the last 200 ns, with the clock stopped.
    set muted_before [wave::mean $wave 0 [expr {$release / 2}] $release]
    set running [wave::mean $wave 0 [expr {$entry - 8 * $period}] $entry]
    set muted [wave::mean $wave 0 [expr {$end - 200e-9}] $end]

    return [dict create \
        step_mv [expr {1e3 * ($muted - $running)}] \
        release_peak_mv [expr {1e3 * [release_peak $wave $muted_before $release $entry $running]}] \
        muted_mv [expr {1e3 * $muted}] \
        idd_ua [expr {1e6 * [dict get $params idd]}] \
        leak_ua [expr {1e6 * [dict get $params leak]}]]
}

# Print the figures for a run folder
proc mute::main {folder} {
    wave::operating_points [file join $folder run.log]
    set wave [wave::read [file join $folder mute_wave.txt]]
    set params [wave::params [file join $folder mute_timing.txt] {period release entry stop end idd leak}]
    dict for {name value} [figures $wave $params] {
        puts [format "%s = %.4f" $name $value]
    }
}

wave::run mute mute::main
