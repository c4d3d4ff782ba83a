# Spectrum plot

lassign $argv data output
if {$output eq ""} {
    puts stderr "usage: tclsh doc/plots/spectrum.tcl SPECTRUM_DATA OUTPUT_PNG"
    exit 2
}
if {![file readable $data]} {
    puts stderr "spectrum plot: cannot read '$data'"
    exit 1
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "spectrum plot: gnuplot is not installed"
    exit 1
}

# Check that the data has its three columns
set channel [open $data r]
set rows 0
while {[gets $channel line] >= 0} {
    if {[string index $line 0] eq "#"} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 2]]} {
        close $channel
        puts stderr "spectrum plot: $data has a garbled line: '$line'"
        exit 1
    }
    incr rows
}
close $channel
if {$rows < 2} {
    puts stderr "spectrum plot: $data holds $rows rows"
    exit 1
}

# Draw model and ideal filter over the whole Nyquist range
puts "spectrum plot: $rows bins"
set script [file rootname $output].gp
set channel [open $script w]
puts $channel [string map [list @OUT@ $output @DATA@ $data] {
set terminal pngcairo size 640,400 font "Sans,10"
set output "@OUT@"
set grid
set key top left
set bmargin 5
set logscale x
set format x "%.0s%c"
set xrange [10:6.144e6]
set yrange [-180:0]
set title "Noise-shaped PWM sine at -6 dBFS near 1 kHz, model at tt from the core's schematic"
set xlabel "frequency (Hz)"
set ylabel "tone-calibrated level (dBFS)"
set label "drawn by make records (doc/plots/spectrum.tcl), 2^{20} clocks, Hann window" at screen 0.99, 0.025 right font ",7"
plot "@DATA@" using 1:3 with lines lc rgb "#b0b0b0" title "ideal filter", \
     "@DATA@" using 1:2 with lines lc rgb "#1f5fa8" title "model"
}]
close $channel
if {[catch {exec gnuplot $script} message]} {
    puts stderr "spectrum plot: gnuplot failed: $message"
    exit 1
}
file delete $script
puts "spectrum plot: wrote $output"
