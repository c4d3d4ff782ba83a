# Datasheet plots

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches post step.tcl]
source [file join $root benches codes.tcl]

lassign $argv step_folder codes_folder output
if {$output eq ""} {
    puts stderr "usage: tclsh doc/plots/plot.tcl STEP_RUN CODES_RUN OUTPUT_FOLDER"
    exit 2
}

# Write a data file for gnuplot
proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Step response with its ideal samples
puts "plots: step response"
set wave [wave::read [file join $step_folder step_wave.txt]]
set params [wave::params [file join $step_folder step_timing.txt] {period first_sample samples}]
set period [dict get $params period]
set first [dict get $params first_sample]
set low [wave::at $wave 0 $first]
set high [wave::at $wave 0 [expr {$first + 24 * $period}]]
set trace {}
foreach t [dict get $wave time] v [lindex [dict get $wave values] 0] {
    if {$t >= $first - 2 * $period} {
        lappend trace [list [expr {($t - $first) / $period}] [expr {1e3 * $v}]]
    }
}
set ideal {}
for {set k 0} {$k <= 24} {incr k} {
    lappend ideal [list $k [expr {1e3 * ($low + ($high - $low) * [step::ideal $k])}]]
}
set error [step::shape_error $wave $params]
write_data [file join $output step_trace.dat] $trace
write_data [file join $output step_ideal.dat] $ideal

# Settled codes against their endpoint line
puts "plots: settled codes"
set levels [dict get [codes::figures $codes_folder] levels]
set first [lindex $levels 0]
set last [lindex $levels 8]
set rows {}
set code 0
foreach level $levels {
    set line [expr {$first + ($last - $first) * $code / 8.0}]
    lappend rows [list $code [expr {1e3 * $level}] [expr {100 * ($level - $line) / ($last - $first)}]]
    incr code
}
write_data [file join $output codes.dat] $rows

# Draw both with gnuplot
set script [file join $output plots.gp]
set channel [open $script w]
puts $channel [string map [list @OUT@ $output @STEP@ [format %.3f $error]] {
set terminal pngcairo size 640,400 font "Sans,10"
set grid
set key bottom right
set bmargin 5
set label "drawn by make plots (doc/plots/plot.tcl)" at screen 0.99, 0.025 right font ",7"

set output "@OUT@/step.png"
set title "Step response, extracted blocks, tt, 1.8 V, 25 C (shape error @STEP@ %FS)"
set xlabel "clocks after the first tap switches"
set ylabel "v(outp) - v(outn) (mV)"
plot "@OUT@/step_trace.dat" using 1:2 with lines lw 2 title "transistors", \
     "@OUT@/step_ideal.dat" using 1:2 with points pt 7 ps 0.8 title "running sum of the coefficients"

set output "@OUT@/codes.png"
set title "Settled duty codes, extracted blocks, tt, 1.8 V, 25 C"
set xlabel "duty code (eighths)"
set ylabel "v(outp) - v(outn) (mV)"
set y2label "distance from the endpoint line (%FS)"
set y2tics
set ytics nomirror
plot "@OUT@/codes.dat" using 1:2 with linespoints pt 7 lw 2 title "settled level", \
     "@OUT@/codes.dat" using 1:3 axes x1y2 with linespoints pt 5 title "line error"
}]
close $channel
exec gnuplot $script
file delete $script {*}[glob [file join $output *.dat]]
puts "plots: wrote [file join $output step.png] and [file join $output codes.png]"
