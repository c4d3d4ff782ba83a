# Trim bench

source [file join [file dirname [info script]] post wave.tcl]

namespace eval trim_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 0.8
    variable read_code 64
}

# Write a deck of the core and loads at one supply and code, read at each listed temperature
proc trim_bench::write_deck {path title supply code temperatures} {
    global env
    set lines [list "dac_core and load, static gates, $title" ""]
    lappend lines ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ""

    lappend lines "* supplies and reference"
    lappend lines "vsupply vdd 0 $supply" "vground vss 0 0" "iref vdd iref 25u" ""

    lappend lines "* taps, all ones or all zeros"
    lappend lines "vones ones 0 $supply" "vzeros zeros 0 0"
    set pins {}
    for {set k 1} {$k <= 20} {incr k} {
        lappend lines "rtap$k ones tap$k 200"
        lappend pins tap$k
    }
    for {set k 1} {$k <= 20} {incr k} {
        lappend lines "rtapb$k zeros tapb$k 200"
        lappend pins tapb$k
    }
    lappend lines "" "* code $code"
    for {set bit 0} {$bit < 7} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $supply : 0}]
        lappend lines "vbit$bit bit$bit 0 $level" "rtrim$bit bit$bit trim$bit 200"
        lappend pins trim$bit
    }
    lappend lines "" "* core, loads and the next stage"
    lappend lines "xdut [join $pins] iref outp outn vdd vss dac_core"
    lappend lines "xload vdd outp outn vss load" "cnextp outp vss 2p" "cnextn outn vss 2p" ""
    lappend lines "* saved nodes" ".save v(outp) v(outn) i(vsupply)" ""

    lappend lines ".control" "set num_threads=1" "set previous = const"
    set expected [expr {25e-6 * (1 + 2550.0 / (251 + $code))}]
    foreach temperature $temperatures {
        lappend lines "" "* swing at $temperature C" "option temp=$temperature"
        foreach {pattern high low} [list ones $supply 0 zeros 0 $supply] {
            lappend lines "alter vones dc = $high" "alter vzeros dc = $low" "op"
            lappend lines {strcmp failed $curplot $previous} {if $failed eq 0} \
                "  echo error: operating point failed at $temperature C" "  quit 1" "end" \
                {set previous = $curplot}
            lappend lines "let current = 0" "let current = -i(vsupply)" \
                "if abs(current / $expected - 1) > 0.05" \
                "  echo error: operating point did not hold at $temperature C" "  quit 1" "end"
            lappend lines "let reading = v(outp) - v(outn)" \
                "echo reading $temperature $pattern \$&reading"
        }
    }
    lappend lines "quit 0" ".endc" "" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Collect a deck's printed readings as {ones zeros} by temperature
proc trim_bench::readings {text deck} {
    set readings [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "reading"} {
            continue
        }
        lassign [lrange $fields 1 end] temperature pattern value
        if {[llength $fields] != 4 || ![wave::finite $temperature] || $pattern ni {ones zeros}
                || ![wave::finite $value]} {
            error "$deck printed an unreadable reading: '$line'"
        }
        set temperature [expr {double($temperature)}]
        if {[dict exists $readings $temperature $pattern]} {
            error "$deck printed the $pattern reading at $temperature C twice"
        }
        dict set readings $temperature $pattern $value
    }

    set swings [dict create]
    dict for {temperature pair} $readings {
        if {![dict exists $pair ones] || ![dict exists $pair zeros]} {
            error "$deck printed only part of the readings at $temperature C"
        }
        dict set swings $temperature [list [dict get $pair ones] [dict get $pair zeros]]
    }
    return $swings
}

# Pick the readings at one temperature
proc trim_bench::readings_at {swings temperature deck} {
    set key [expr {double($temperature)}]
    if {![dict exists $swings $key]} {
        error "$deck printed no swing at $key C"
    }
    return [dict get $swings $key]
}

# Swing, ones minus zeros, at one temperature
proc trim_bench::swing {swings temperature deck} {
    lassign [readings_at $swings $temperature $deck] ones zeros
    set swing [expr {$ones - $zeros}]
    if {$swing <= 0} {
        error [format "%s swings %.4f V at %s C, not positive" $deck $swing $temperature]
    }
    return $swing
}

# Trimmed error, untrimmed error and drift, in percent
proc trim_bench::figures {swing room untrimmed} {
    variable target
    return [dict create \
        error_pct [expr {100.0 * ($swing / $target - 1)}] \
        untrimmed_error_pct [expr {100.0 * ($untrimmed / $target - 1)}] \
        drift_pct [expr {100.0 * ($swing / $room - 1)}]]
}

# Run one deck and return its readings by temperature
proc trim_bench::simulate {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log}]} {
        error "the simulation of $deck failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [readings $text $deck]
}

# Read, trim and measure the part in a run folder
proc trim_bench::main {folder} {
    global env
    variable root
    variable read_code

    # Check the environment
    wave::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP}
    set supply $env(SIGNOFF_VDD)
    set temperature [expr {double($env(SIGNOFF_TEMP))}]
    cd $folder

    # Take the tester readings at code 64, 1.8 V and 25 C
    puts "reading the part at code $read_code, 1.8 V and 25 C"
    write_deck readings.sp "tester readings" 1.8 $read_code {25}
    set readings [simulate readings.sp]
    lassign [readings_at $readings 25 readings.sp] ones zeros
    set channel [open readings.txt w]
    puts $channel "code $read_code"
    puts $channel [format "ones %.4f" $ones]
    puts $channel [format "zeros %.4f" $zeros]
    close $channel

    # Run the production trim procedure
    if {[catch {exec tclsh [file join $root trim trim.tcl] readings.txt} result]} {
        error "the trim procedure failed: $result"
    }
    set code [string trim $result]
    if {![string is integer -strict $code]} {
        error "the trim procedure printed '$code', not a code"
    }
    puts "trim code $code"

    # Measure the trimmed swing at the run's supply, at its temperature and at 25 C
    puts "measuring code $code at $supply V, $temperature C and 25 C"
    write_deck trimmed.sp "trimmed swing" $supply $code [lsort -unique -real [list $temperature 25.0]]
    set trimmed [simulate trimmed.sp]

    # Report the figures against 800 mV
    set swing [swing $trimmed $temperature trimmed.sp]
    set room [swing $trimmed 25 trimmed.sp]
    set untrimmed [swing $readings 25 readings.sp]
    dict for {name value} [figures $swing $room $untrimmed] {
        puts [format "%s = %.4f" $name $value]
    }
}

wave::run "trim bench" trim_bench::main
