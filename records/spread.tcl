# Production trim on a spread of model parts

source [file join [file dirname [file dirname [file normalize [info script]]]] benches model.tcl]

namespace eval spread {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parts 1000
    variable seed 1
    variable limit_pct 0.5
    variable read_code 64

    # One mirror unit, from the smallest coefficient's 0.16% over its 15 units
    variable unit_sigma [expr {0.0016 * sqrt(15.0)}]
    variable units_per_coefficient 5

    # Twenty-four clocks of ones fill the line, twenty-four of zeros empty it
    variable fill 24

    variable histogram_edges {}
    for {set step -10} {$step <= 10} {incr step} {
        lappend histogram_edges [expr {$step * 0.05}]
    }
}

# Give a percentage with its sign, and none for zero
proc spread::percent {value} {
    if {abs($value) < 1e-9} {
        return "0.00%"
    }
    return [format "%+.2f%%" $value]
}

# Read a model parameter file into a dictionary
proc spread::read_parameters {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read the parameter file '$path'"
    }
    set text [read $channel]
    close $channel

    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $words] == 0} {
            continue
        }
        set name [lindex $words 0]
        set value [lindex $words end]
        set shape [expr {$name in {tap bit_units} ? 3 : 2}]
        if {[llength $words] != $shape || ![string is double -strict $value]
                || ($shape == 3 && ![string is digit -strict [lindex $words 1]])} {
            error "$path line $number is garbled: '$line'"
        }
        if {$name ni {vdd load_p load_n base_units tap bit_units}} {
            error "$path line $number has an unknown name '$name'"
        }
        set key [lrange $words 0 end-1]
        if {[dict exists $parameters {*}$key]} {
            error "$path repeats '$key'"
        }
        dict set parameters {*}$key $value
    }

    # Refuse a file that leaves a figure out
    foreach name {vdd load_p load_n base_units} {
        if {![dict exists $parameters $name]} {
            error "$path lacks $name"
        }
    }
    for {set k 1} {$k <= [llength $model_bench::coefficients]} {incr k} {
        if {![dict exists $parameters tap $k]} {
            error "$path lacks tap $k"
        }
    }
    for {set bit 0} {$bit < 7} {incr bit} {
        if {![dict exists $parameters bit_units $bit]} {
            error "$path lacks trim bit $bit"
        }
    }
    return $parameters
}

# Draw a standard normal number
proc spread::normal {} {
    return [expr {sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1) * rand())}]
}

# Draw one part about the typical parameters
# The process position is uniform between the fast and the slow loads. Every tail, the
# base of the reference and each trim bit gets its own relative sigma, unit_sigma/sqrt(units).
proc spread::draw {typical slow fast} {
    variable unit_sigma
    variable units_per_coefficient
    variable read_code

    set part $typical
    set position [expr {rand()}]
    foreach name {load_p load_n} {
        set low [dict get $fast $name]
        set high [dict get $slow $name]
        dict set part $name [expr {$low + $position * ($high - $low)}]
    }

    set k 0
    foreach coefficient $model_bench::coefficients {
        incr k
        set sigma [expr {$unit_sigma / sqrt($units_per_coefficient * $coefficient)}]
        dict set part tap $k [expr {[dict get $typical tap $k] * (1.0 + $sigma * [normal])}]
    }

    set base [dict get $typical base_units]
    dict set part base_units [expr {$base * (1.0 + $unit_sigma / sqrt($base) * [normal])}]
    for {set bit 0} {$bit < 7} {incr bit} {
        set sigma [expr {$unit_sigma / sqrt(double(1 << $bit))}]
        dict set part bit_units $bit [expr {[dict get $typical bit_units $bit] * (1.0 + $sigma * [normal])}]
    }

    # The file's tap currents are read at code 64, so the reference moves them all
    set scale [expr {[units $typical $read_code] / [units $part $read_code]}]
    dict for {k current} [dict get $part tap] {
        dict set part tap $k [expr {$current * $scale}]
    }
    return $part
}

# Count the reference units at a trim code
proc spread::units {parameters code} {
    set total [dict get $parameters base_units]
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($code >> $bit) & 1} {
            set total [expr {$total + [dict get $parameters bit_units $bit]}]
        }
    }
    return $total
}

# Give the bits that read all ones and then all zeros
proc spread::pattern {} {
    variable fill
    return [concat [lrepeat $fill 1] [lrepeat $fill 0]]
}

# Take the all-ones and all-zeros readings from the samples of the pattern
proc spread::levels {samples} {
    variable fill
    set needed [expr {2 * $fill + 1}]
    if {[llength $samples] < $needed} {
        error "the model gave [llength $samples] samples, the pattern needs $needed"
    }
    return [list [lindex $samples $fill] [lindex $samples [expr {2 * $fill}]]]
}

# Write the readings as the tester gives them
proc spread::write_readings {path code ones zeros} {
    set channel [open $path w]
    puts $channel [format "code %d\nones %.6f\nzeros %.6f" $code $ones $zeros]
    close $channel
}

# Run the production trim procedure on a readings file
# A part that needs a code outside 0 to 127 comes back as an empty code, any other
# refusal stops the record.
proc spread::trim_code {readings} {
    variable root
    set status [catch {exec [info nameofexecutable] [file join $root trim trim.tcl] $readings} output]
    if {$status} {
        if {[string first "needs code" $output] >= 0} {
            return ""
        }
        error "the trim procedure failed on $readings: $output"
    }
    if {![string is integer -strict $output]} {
        error "the trim procedure printed '$output' for $readings"
    }
    return $output
}

# Give count, mean, sigma, extremes and the count outside the limit
proc spread::statistics {values limit} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need two values or more, not $count"
    }
    set sum 0.0
    set outside 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        set sum [expr {$sum + $value}]
        if {abs($value) > $limit} {
            incr outside
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sorted [lsort -real $values]
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
                min [lindex $sorted 0] max [lindex $sorted end] outside $outside]
}

# Count values below the first edge, between each pair of edges, and from the last edge up
proc spread::histogram {values edges} {
    if {[llength $edges] < 2 || [lsort -real -unique $edges] ne $edges} {
        error "histogram edges must rise: '$edges'"
    }
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        set bin 0
        foreach edge $edges {
            if {$value >= $edge} {
                incr bin
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# Trim one part and give its untrimmed and trimmed errors in percent
proc spread::trim_part {folder index part} {
    variable read_code
    set name [format "part%04d" $index]
    set parameters [file join $folder $name.params]
    model_bench::write_parameters $parameters $part "FIR-DAC model part $index of the trim spread"

    lassign [levels [model_bench::run_model $folder read [pattern] $read_code $parameters]] ones zeros
    set readings [file join $folder $name.readings]
    write_readings $readings $read_code $ones $zeros
    set untrimmed [expr {100.0 * (($ones - $zeros) / 0.8 - 1.0)}]

    set code [trim_code $readings]
    if {$code eq ""} {
        return [list $untrimmed "" ""]
    }
    lassign [levels [model_bench::run_model $folder trimmed [pattern] $code $parameters]] ones zeros
    return [list $untrimmed $code [expr {100.0 * (($ones - $zeros) / 0.8 - 1.0)}]]
}

# Run the record and write its section
proc spread::main {typical_path slow_path fast_path folder} {
    variable parts
    variable seed
    variable limit_pct
    variable histogram_edges

    set typical [read_parameters $typical_path]
    set slow [read_parameters $slow_path]
    set fast [read_parameters $fast_path]
    foreach name {load_p load_n} {
        if {[dict get $slow $name] <= [dict get $fast $name]} {
            error "the slow $name of [dict get $slow $name] Ohm is not above the fast one of [dict get $fast $name] Ohm"
        }
    }
    file mkdir $folder

    # Draw and trim every part
    expr {srand($seed)}
    set untrimmed {}
    set codes {}
    set trimmed {}
    set untrimmable 0
    for {set index 1} {$index <= $parts} {incr index} {
        lassign [trim_part $folder $index [draw $typical $slow $fast]] error_before code error_after
        lappend untrimmed $error_before
        if {$code eq ""} {
            incr untrimmable
        } else {
            lappend codes $code
            lappend trimmed $error_after
        }
        if {$index % 100 == 0} {
            puts "spread: $index of $parts parts trimmed"
        }
    }

    set before [statistics $untrimmed $limit_pct]
    set after [statistics $trimmed $limit_pct]
    write_section [file join $folder section.md] $typical $slow $fast $before $after \
        [statistics $codes 128] $untrimmable [histogram $trimmed $histogram_edges]
    puts [format "spread: trimmed %.3f %% mean, %.3f %% sigma, %d of %d outside +-%.1f %%, %d untrimmable" \
              [dict get $after mean] [dict get $after sigma] [dict get $after outside] $parts $limit_pct $untrimmable]
}

# Write the record's section of the records document
proc spread::write_section {path typical slow fast before after codes untrimmable counts} {
    variable parts
    variable seed
    variable unit_sigma
    variable limit_pct
    variable histogram_edges

    set swing {{parameters} {
        expr {1e3 * ([dict get $parameters load_p] + [dict get $parameters load_n])
              * [tcl::mathop::+ {*}[dict values [dict get $parameters tap]]]}
    }}
    set lines {}
    lappend lines [format "Each of %d parts is a parameter file drawn about the typical one with a fixed seed\
        (srand(%d)). Its loads lie uniformly between the ff_hot loads (%.1f Ohm) and the ss_cold loads\
        (%.1f Ohm), both sides together, which weights the extremes more than a real lot would. The\
        mismatch assumes that one mirror unit has a current sigma/mean of %.2f%%, which is the 0.16%% of\
        the smallest coefficient (15 units, from the signed-off 30-sample mismatch run of the extracted\
        core) times sqrt(15). Every tail of 5c units, the reference base of 251 units and each trim bit\
        of 2^i units then scale with 1/sqrt(units), independently." \
        $parts $seed [dict get $fast load_p] [dict get $slow load_p] [expr {100 * $unit_sigma}]]
    lappend lines ""
    lappend lines [format "Every part is read at code 64 with 24 clocks of ones and 24 of zeros, its readings go through\
        the production trim procedure, and the model then runs the same pattern at the code that the\
        procedure gives. The untrimmed typical part swings %.1f mV. The limit is the specification's\
        trimmed full scale, within +-%.1f%% of 800 mV." [apply $swing $typical] $limit_pct]
    lappend lines ""
    lappend lines "| Full scale against 800 mV | Parts | Mean | Sigma | Min | Max | Outside +-$limit_pct% |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach label {"Untrimmed, code 64" "Trimmed"} figures [list $before $after] {
        lappend lines [format "| %s | %d | %+.3f%% | %.3f%% | %+.3f%% | %+.3f%% | %d |" $label \
                           [dict get $figures count] [dict get $figures mean] [dict get $figures sigma] \
                           [dict get $figures min] [dict get $figures max] [dict get $figures outside]]
    }
    lappend lines ""
    lappend lines [format "The codes run from %d to %d (mean %.1f). %d parts needed a code outside 0 to 127\
        and count as failed, so %d of %d parts miss the limit." \
                       [expr {int([dict get $codes min])}] [expr {int([dict get $codes max])}] \
                       [dict get $codes mean] $untrimmable \
                       [expr {[dict get $after outside] + $untrimmable}] $parts]
    lappend lines "" "| Trimmed error | Parts |" "|---|---|"
    set bounds [concat [list ""] $histogram_edges [list ""]]
    foreach count $counts low [lrange $bounds 0 end-1] high [lrange $bounds 1 end] {
        if {$low eq ""} {
            set label "below [percent $high]"
        } elseif {$high eq ""} {
            set label "[percent $low] and above"
        } else {
            set label "[percent $low] to [percent $high]"
        }
        lappend lines "| $label | $count |"
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fconfigure stdout -buffering line
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh records/spread.tcl TYPICAL SLOW FAST FOLDER"
        exit 2
    }
    if {[catch {spread::main {*}$argv} message]} {
        puts stderr "spread: $message"
        exit 1
    }
}
