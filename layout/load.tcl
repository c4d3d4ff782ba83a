# Output loads layout

set length 16.07
set output build/layout/load.gds
set paths load_paths.txt
set path_limit 0.3

# generated array in um, from its centre
set pitch 3.33
set half_width 1.425
set head {8.01 10.055}
set plate 1.405
set cut 1.345
set ring {6.90 7.07}
set edge 11.3

source [file join [file dirname [file normalize [info script]]] draw.tcl]
work_in $output
file delete $paths

# Count the cuts of one mask layer under a box
proc cuts {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    feedback clear
    cif see $layer
    set count [feedback count]
    feedback clear
    return $count
}

# Read the typical resistance of a contact from the extraction rules
proc contact_ohm {name} {
    set channel [open [tech filename]]
    set rules [read $channel]
    close $channel
    set section 0
    set variants {}
    foreach line [split $rules \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "extract"} {
            set section 1
        } elseif {$section && [lindex $fields 0] eq "end"} {
            break
        } elseif {$section && [lindex $fields 0] eq "variants"} {
            set variants [split [lindex $fields 1] ,]
        } elseif {$section && [lrange $fields 0 1] eq [list contact $name] && ("()" in $variants || "*" in $variants)} {
            return [expr {[lindex $fields 2] / 1000.0}]
        }
    }
    error "the extraction rules give no typical resistance for $name"
}

# Draw the loads between their dummies
# The generator's guard ring ties the substrate, and all four bodies come from one
# cell, so they share orientation and heads. The loads take the middle places.
set array [device res_high_po_2p85 l $length nx 4 guard 1]
cellname create load
load load
place $array 0 0
set columns [dict create outp [expr {-0.5 * $pitch}] outn [expr {0.5 * $pitch}]]
lassign $head head_low head_high
lassign $ring ring_inner ring_outer

# Tie both heads of each dummy to the guard ring
foreach side {-1 1} {
    set inner [expr {$side * ($ring_outer + 0.06)}]
    set outer [expr {$side * ($pitch * 1.5 + $plate)}]
    foreach sign {-1 1} {
        set y1 [expr {$sign * $head_low}]
        set y2 [expr {$sign * $head_high}]
        rect metal1 [expr {min($inner, $outer)}] [expr {min($y1, $y2)}] [expr {max($inner, $outer)}] [expr {max($y1, $y2)}]
        rect mcon [expr {$side * $ring_inner}] [expr {min($y1, $y2) + 0.03}] [expr {$side * $ring_outer}] [expr {max($y1, $y2) - 0.03}]
    }
}

# Join the vdd heads on a metal1 strap
# The strap joins the heads where the head contacts land, so that only each head's
# mcons lie in one load's path and the feed from metal2 is common mode.
set left [expr {[dict get $columns outp] - $plate}]
set right [expr {[dict get $columns outn] + $plate}]
rect metal1 $left $head_low $right $head_high
rect via1 [expr {$left + 0.06}] [expr {$head_low + 0.03}] [expr {$right - 0.06}] [expr {$head_high - 0.03}]
rect metal2 $left $head_low $right $edge
label_on vdd metal2 $left [expr {$edge - 0.5}] $right $edge 1

# Take the outputs at their heads
foreach net {outp outn} {
    set x [dict get $columns $net]
    rect via1 [expr {$x - $cut}] [expr {-$head_high + 0.03}] [expr {$x + $cut}] [expr {-$head_low - 0.03}]
    rect metal2 [expr {$x - $plate}] -$edge [expr {$x + $plate}] -$head_low
    label_on $net metal2 [expr {$x - $plate}] -$edge [expr {$x + $plate}] [expr {0.5 - $edge}] 1
}

# Label the ground on the ring's tie
label_on vss metal1 [expr {-$ring_outer - 0.06}] $head_low [expr {-1.5 * $pitch - $plate}] $head_high 1

# Count each unshared path from a head
# The typical contact figures are taken, because the reach rows that the trim window
# serves hold at tt.
set mcon_ohm [contact_ohm mcon]
set via1_ohm [contact_ohm m2c]
set lines [list "mcon_ohm $mcon_ohm" "via1_ohm $via1_ohm"]
foreach net {outp outn} {
    set x [dict get $columns $net]
    set vdd_mcon [cuts MCON [expr {$x - $half_width}] [expr {$head_low - 0.1}] [expr {$x + $half_width}] [expr {$head_high + 0.1}]]
    set out_mcon [cuts MCON [expr {$x - $half_width}] [expr {-$head_high - 0.1}] [expr {$x + $half_width}] [expr {-$head_low + 0.1}]]
    set out_via1 [cuts VIA1 [expr {$x - $half_width}] [expr {-$head_high - 0.1}] [expr {$x + $half_width}] [expr {-$head_low + 0.1}]]
    if {$vdd_mcon == 0 || $out_mcon == 0 || $out_via1 == 0} {
        error "the $net load has a head path without contacts"
    }
    set vdd_ohm [expr {$mcon_ohm / $vdd_mcon}]
    set out_ohm [expr {$mcon_ohm / $out_mcon + $via1_ohm / $out_via1}]
    puts [format "path %s head to vdd strap: %d mcon, %.4f Ohm" $net $vdd_mcon $vdd_ohm]
    puts [format "path %s head to %s: %d mcon, %d via1, %.4f Ohm" $net $net $out_mcon $out_via1 $out_ohm]
    foreach ohm [list $vdd_ohm $out_ohm] {
        if {$ohm >= $path_limit} {
            error [format "a path of the %s load has %.4f Ohm, not under %.2f Ohm" $net $ohm $path_limit]
        }
    }
    lappend lines "vdd_${net}_mcon $vdd_mcon" "${net}_mcon $out_mcon" "${net}_via1 $out_via1"
}

# Write the paths for the load's figure script
set channel [open $paths w]
puts $channel [join $lines \n]
close $channel
puts "paths written to [file join [file dirname $output] $paths], mcon $mcon_ohm Ohm and via1 $via1_ohm Ohm each"

# Write the layout
write_layout $output
quit -noprompt
