# Datasheet curves over the corners

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches post trim_sweep.tcl]

namespace eval curves {
    variable corners {tt ss_cold ff_hot}
    variable colors {tt "#7a3db8" ss_cold "#1f6fc5" ff_hot "#d0402b"}
    variable band_pct 0.5
    variable low_edge 20.0
    variable high_edge 20000.0
}

# Read the full scale at every trim code, in mV
proc curves::trim {path} {
    set rows {}
    set code 0
    foreach swing [trim_sweep::swings [wave::table $path 3]] {
        lappend rows [list $code [expr {1e3 * $swing}]]
        incr code
    }
    return $rows
}

# Read the output noise density over the audio band, in nV/sqrt(Hz)
proc curves::noise {path} {
    variable low_edge
    variable high_edge
    set rows {}
    foreach row [wave::table $path 2] {
        lassign $row frequency density
        if {$frequency <= 0 || ([llength $rows] > 0 && $frequency <= [lindex $rows end 0])} {
            error "$path does not rise in frequency at $frequency Hz"
        }
        if {$density <= 0} {
            error "$path gives a density of $density at $frequency Hz, not positive"
        }
        lappend rows [list $frequency [expr {1e9 * $density}]]
    }

    # Allow for the six digits that a frequency may be printed with
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > $low_edge * (1 + 1e-5) || $last < $high_edge * (1 - 1e-5)} {
        error "$path covers $first to $last Hz, not 20 Hz to 20 kHz"
    }
    return $rows
}

# Read the supply and temperature from the title of a corner's deck
proc curves::conditions {path corner} {
    set numbered [wave::lines $path deck]
    set title [join [lindex $numbered 1] " "]
    if {![regexp {^\* run at [a-z]+, ([-+0-9.]+) V, ([-+0-9.]+) C(, .*)?$} $title -> vdd temp]} {
        error "$path has no title with the corner's conditions: '$title'"
    }
    return "$corner, $vdd V, $temp C"
}

# Read every corner of a run before anything is drawn
proc curves::collect {run} {
    variable corners
    set curves [dict create]
    foreach corner $corners {
        foreach {bench file reader} {trim_sweep trim_sweep_swings.txt trim noise noise_density.txt noise} {
            set folder [file join $run spec $bench $corner]
            dict set curves $reader $corner rows [$reader [file join $folder $file]]
            dict set curves $reader $corner title [conditions [file join $folder run.sp] $corner]
        }
    }
    return $curves
}

# Write a data file for gnuplot
proc curves::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Draw both plots into the output folder, naming the core's netlist in their titles
proc curves::draw {run output netlist} {
    variable corners
    variable colors
    variable band_pct
    set curves [collect $run]
    set target [format %g [expr {1e3 * $trim_sweep::target}]]
    set low [expr {$target * (1 - $band_pct / 100.0)}]
    set high [expr {$target * (1 + $band_pct / 100.0)}]

    # Write the script and its data
    set made {}
    set trim_lines {}
    set noise_lines {}
    foreach corner $corners {
        foreach reader {trim noise} {
            set path [file join $output curves_${reader}_$corner.dat]
            write_data $path [dict get $curves $reader $corner rows]
            lappend made $path
            set title [dict get $curves $reader $corner title]
            lappend ${reader}_lines "\"$path\" using 1:2 with lines lw 2 lc rgb \"[dict get $colors $corner]\" title \"$title\""
        }
    }
    set script [file join $output curves.gp]
    lappend made $script
    set channel [open $script w]
    fconfigure $channel -encoding utf-8
    puts $channel [string map [list @OUT@ $output @NETLIST@ $netlist \
        @LOW@ $low @HIGH@ $high @TARGET@ $target @BAND@ $band_pct \
        @PLUSMINUS@ \u00b1 @ROOT@ \u221a \
        @TRIM@ [join $trim_lines ", \\\n     "] @NOISE@ [join $noise_lines ", \\\n     "]] {
set terminal pngcairo size 640,400 font "Sans,10" noenhanced
set grid
set bmargin 5
set label "drawn by doc/plots/curves.tcl from the trim_sweep and noise runs" at screen 0.99, 0.025 right font ",7"

set output "@OUT@/trim.png"
set title "Full scale against trim code, @NETLIST@, all ones minus all zeros"
set xlabel "trim code"
set ylabel "v(outp) - v(outn) (mV)"
set xrange [0:127]
set xtics 16
set key top right
plot "+" using 1:(@LOW@):(@HIGH@) with filledcurves fc "gray70" fs solid 0.5 noborder title "@TARGET@ mV @PLUSMINUS@@BAND@%", \
     @TARGET@ with lines dt 2 lc "black" title "target", \
     @TRIM@

set output "@OUT@/noise.png"
set title "Output noise density, @NETLIST@, code 64, all ones"
set xlabel "frequency (Hz)"
set ylabel "v(outp, outn) noise (nV/@ROOT@Hz)"
set logscale xy
set xrange [20:20000]
set xtics auto
set format x "%.0s%c"
set format y "%g"
plot @NOISE@
}]
    close $channel

    # Draw, then clear the script and its data even when gnuplot fails
    try {
        exec gnuplot $script
    } finally {
        file delete {*}$made
    }
    return [list [file join $output trim.png] [file join $output noise.png]]
}

# Run as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh doc/plots/curves.tcl RUN OUTPUT_FOLDER NETLIST"
        exit 2
    }
    if {[catch {curves::draw {*}$argv} result]} {
        puts stderr "curves: $result"
        exit 1
    }
    puts "curves: wrote [join $result { and }]"
}
