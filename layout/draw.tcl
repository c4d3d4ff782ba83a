# Drawing procedures shared by the layout scripts

drc off
undo disable
snap internal
units microns

# Work in the output folder
# Magic keeps the cells that it saves in its working folder, and it ends a failed script with
# exit status 0, so the old layout is removed first and a failed draw leaves none behind.
proc work_in {output} {
    file mkdir [file dirname $output]
    cd [file dirname $output]
    file delete [file tail $output]
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$y + 0.28}]
}

# Label a net, and keep a port's rectangle for the level above
set pins {}
proc label_on {name layer x1 y1 x2 y2 {port 0}} {
    set x [format %.3f [expr {($x1 + $x2) / 2}]]
    set y [format %.3f [expr {($y1 + $y2) / 2}]]
    box values $x $y $x $y
    label $name c $layer
    if {$port} {
        port make
        lappend ::pins [format "%s %s %s %.3f %.3f %.3f %.3f" [cellname list self] $name $layer $x1 $y1 $x2 $y2]
    }
}

# Write the layout and the port rectangles of its top cell beside it
proc write_layout {output} {
    gds write [file tail $output]
    set cell [file rootname [file tail $output]]
    set channel [open $cell.pins w]
    foreach pin $::pins {
        if {[lindex $pin 0] eq $cell} {
            puts $channel [join [lrange $pin 1 end]]
        }
    }
    close $channel
}

# Draw a kit device and return its cell
proc device {type args} {
    units internal
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${type} {*}$args]
    units microns
    return $name
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [format %.3f $x] [format %.3f $y]
}
