# Mute schedule of the release bench

namespace eval release_schedule {
    variable period 81.380208
    variable start 10.0
    variable edge 0.5
    variable step 0.25
    variable near 3.0
    variable spread 8
    variable begin "* mute schedule, written by benches/release_schedule.tcl"
    variable end "* end of the mute schedule"
}

# Rise offsets from the rising clock edge, in ns, in the order they are played
# Each clock edge gets a rise every 0.25 ns over the 3 ns after it and the 3 ns before the
# other edge, one at 3.5 ns and eight spread over the rest of its half clock. A pulse lasts
# half a clock, so its release falls at the same offset from the other edge.
proc release_schedule::offsets {} {
    variable period
    variable step
    variable near
    variable spread
    set half [expr {$period / 2}]
    set gap [expr {($half - 2 * ($near + 0.5)) / $spread}]
    set offsets {}
    foreach edge [list $half 0.0] {
        set pulses {}
        for {set k 0} {$k * $step <= $near} {incr k} {
            lappend pulses [expr {$k * $step}]
        }
        lappend pulses [expr {$near + 0.5}]
        for {set j 1} {$j <= $spread} {incr j} {
            lappend pulses [expr {$near + 0.5 + $j * $gap}]
        }
        for {set k 0} {$k * $step < $near} {incr k} {
            lappend pulses [expr {$half - $near + $k * $step}]
        }
        foreach pulse $pulses {
            lappend offsets [expr {$edge + $pulse}]
        }
    }
    return $offsets
}

# First time after a given time that sits at an offset from a rising edge, strictly later
proc release_schedule::next_at {time offset} {
    variable period
    variable start
    set cycles [expr {floor(($time - $start - $offset) / $period + 1e-9) + 1}]
    return [expr {$start + $cycles * $period + $offset}]
}

# Rise and release times of every pulse, and the end of the run a clock after the last
# release has passed, in ns
# A release counts as taken at once only when clk has been low for 3 ns, past the delayed
# clock that opens the latch, and otherwise at the next falling edge. The next pulse rises
# only after a rising edge has passed the release through.
proc release_schedule::times {} {
    variable period
    variable start
    variable near
    set half [expr {$period / 2}]
    set first_release [expr {$start + 0.75 * $period}]
    set pulses {}
    set taken $first_release
    foreach offset [offsets] {
        set through [next_at $taken 0.0]
        set rise [next_at $through $offset]
        set release [expr {$rise + $half}]
        lappend pulses [list $rise $release]
        set phase [expr {fmod($release - $start, $period)}]
        if {$phase > $half + $near - 1e-6 && $phase < $period - 1e-6} {
            set taken $release
        } else {
            set taken [next_at $release $half]
        }
    }
    set stop [expr {[next_at [lindex $pulses end 1] 0.0] + $period}]
    return [list $first_release $pulses $stop]
}

# Lines of the mute source and the run's length for the deck
proc release_schedule::lines {} {
    variable begin
    variable end
    variable edge
    variable period
    variable start
    lassign [times] first_release pulses stop
    set points [list 0 {{vdd}} [format %.4fn $first_release] {{vdd}} [format %.4fn [expr {$first_release + $edge}]] 0]
    foreach pulse $pulses {
        lassign $pulse rise release
        lappend points [format %.4fn $rise] 0 [format %.4fn [expr {$rise + $edge}]] {{vdd}}
        lappend points [format %.4fn $release] {{vdd}} [format %.4fn [expr {$release + $edge}]] 0
    }
    set lines [list $begin "vmute mutesrc 0 pwl("]
    for {set i 0} {$i < [llength $points]} {incr i 12} {
        lappend lines "+ [join [lrange $points $i [expr {$i + 11}]]]"
    }
    lset lines end "[lindex $lines end])"
    set clocks [expr {round(($stop - $start) / $period)}]
    lappend lines ".param release_stop = [format %.4fn $stop]" \
        ".csparam release_stop = {release_stop}" \
        ".csparam releases = [expr {[llength $pulses] + 1}]" \
        ".csparam clocks = $clocks" $end
    return $lines
}

# Replace the schedule between its markers in a deck, or check that it is current
proc release_schedule::update {deck {check 0}} {
    variable begin
    variable end
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$deck holds no pair of schedule markers"
    }
    set last [expr {$last + [string length $end]}]
    set schedule [join [lines] \n]
    if {$check} {
        return [expr {[string range $text $first [expr {$last - 1}]] eq $schedule}]
    }
    set channel [open $deck w]
    puts -nonewline $channel "[string range $text 0 [expr {$first - 1}]]$schedule[string range $text $last end]"
    close $channel
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set deck [expr {[llength $argv] > 0 ? [lindex $argv 0] : "benches/release.sp"}]
    if {[catch {release_schedule::update $deck} message]} {
        puts stderr "release schedule: $message"
        exit 1
    }
    puts "release schedule: wrote [llength [release_schedule::offsets]] pulses into $deck"
}
