# Test harness

set passed 0
set failed 0

# Count and print one result
proc report {ok name detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok    $name $detail"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

# Compare a figure with its known answer
proc expect {name script expected tolerance} {
    if {[catch {uplevel #0 $script} value]} {
        report 0 $name "raised '$value', expected $expected"
    } else {
        report [expr {abs($value - $expected) <= $tolerance}] $name [format "gave %.6f, expected %.6f" $value $expected]
    }
}

# Expect a failure that names its reason
proc expect_error {name script reason} {
    if {[catch {uplevel #0 $script} message]} {
        report [expr {[string first $reason $message] >= 0}] $name "failed with '$message'"
    } else {
        report 0 $name "returned '$message', expected a failure ($reason)"
    }
}

# Run a script and expect output that matches a pattern
proc expect_output {name pattern script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args} output]
    report [expr {$status == 0 && [string match $pattern $output]}] $name "printed '[join [split $output \n] {, }]'"
}

# Run a script and expect it to stop with a reason
proc expect_refusal {name reason script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args} output]
    report [expr {$status != 0 && [string first $reason $output] >= 0}] $name "printed '$output'"
}

# Write columns over one time axis as ngspice's wrdata does
proc write_columns {path times columns} {
    set channel [open $path w]
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        set line ""
        foreach column $columns {
            append line [format " %.12e %.12e" $t [lindex $column $i]]
        }
        puts $channel $line
    }
    close $channel
}

# Print the totals and exit with the verdict
proc finish {name} {
    global passed failed
    puts "$name: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
