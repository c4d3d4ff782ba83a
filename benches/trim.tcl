# Trim bench

# Stop the bench with a message
proc fail {message} {
    puts stderr "trim bench: $message"
    exit 1
}

# Write a deck of the core and loads at one supply and code, read at each listed temperature
proc write_deck {path title supply code temperatures} {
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

# Run one deck and return its swings by temperature as {ones zeros}
proc simulate {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log}]} {
        fail "the simulation of $deck failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set readings [dict create]
    foreach {match temperature pattern value} [regexp -all -inline -line \
            {^reading (\S+) (ones|zeros) ?(.*)$} $text] {
        if {![string is double -strict $value]} {
            fail "$deck printed an unreadable reading: '$match'"
        }
        dict set readings [expr {double($temperature)}] $pattern $value
    }
    set swings [dict create]
    dict for {temperature pair} $readings {
        if {![dict exists $pair ones] || ![dict exists $pair zeros]} {
            fail "$deck printed only part of the readings at $temperature C"
        }
        dict set swings $temperature [list [dict get $pair ones] [dict get $pair zeros]]
    }
    return $swings
}

# Check the environment
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set supply $env(SIGNOFF_VDD)
set temperature [expr {double($env(SIGNOFF_TEMP))}]
cd $env(SIGNOFF_DIR)

# Take the tester readings at code 64, 1.8 V and 25 C
set read_code 64
puts "reading the part at code $read_code, 1.8 V and 25 C"
write_deck readings.sp "tester readings" 1.8 $read_code {25}
set readings [simulate readings.sp]
if {![dict exists $readings 25.0]} {
    fail "readings.sp printed no swing"
}
lassign [dict get $readings 25.0] ones zeros
set channel [open readings.txt w]
puts $channel "code $read_code"
puts $channel [format "ones %.4f" $ones]
puts $channel [format "zeros %.4f" $zeros]
close $channel

# Run the production trim procedure
if {[catch {exec tclsh [file join $root trim trim.tcl] readings.txt} result]} {
    fail "the trim procedure failed: $result"
}
set code [string trim $result]
if {![string is integer -strict $code]} {
    fail "the trim procedure printed '$code', not a code"
}
puts "trim code $code"

# Measure the trimmed swing at the run's supply, at its temperature and at 25 C
puts "measuring code $code at $supply V, $temperature C and 25 C"
write_deck trimmed.sp "trimmed swing" $supply $code [lsort -unique -real [list $temperature 25.0]]
set trimmed [simulate trimmed.sp]
foreach key [list $temperature 25.0] {
    if {![dict exists $trimmed $key]} {
        fail "trimmed.sp printed no swing at $key C"
    }
}

# Report the figures against 800 mV
lassign [dict get $trimmed $temperature] ones zeros
set swing [expr {$ones - $zeros}]
lassign [dict get $trimmed 25.0] ones zeros
set swing_room [expr {$ones - $zeros}]
lassign [dict get $readings 25.0] ones zeros
set swing_untrimmed [expr {$ones - $zeros}]
puts [format "error_pct = %.4f" [expr {($swing / 0.8 - 1) * 100}]]
puts [format "untrimmed_error_pct = %.4f" [expr {($swing_untrimmed / 0.8 - 1) * 100}]]
puts [format "drift_pct = %.4f" [expr {($swing / $swing_room - 1) * 100}]]
