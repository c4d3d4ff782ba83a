# Model bench

source [file join [file dirname [info script]] macro_runs.tcl]

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable coefficients {3 6 10 15 21 28 36 42 46 48 48 46 42 36 28 21 15 10 6 3}
    variable full_scale 0.8
    variable read_code 64
    variable nominal_base 251.0
    variable law_codes {0 1 2 4 8 16 32 64}
}

# Average the model's samples over the last frame of every code
# Sample n holds the line after the falling edge of clock n - 1, so the last frame of code
# position p is samples 32 (p + 1) - 7 to 32 (p + 1).
proc model_bench::sample_levels {samples count} {
    set frame $macro_runs::frame
    set clocks_per_code $macro_runs::clocks_per_code
    set needed [expr {$count * $clocks_per_code + 1}]
    if {[llength $samples] < $needed} {
        error "the model gave [llength $samples] samples, $count codes need $needed"
    }
    set levels {}
    for {set position 0} {$position < $count} {incr position} {
        set last [expr {($position + 1) * $clocks_per_code}]
        set sum 0.0
        foreach sample [lrange $samples [expr {$last - $frame + 1}] $last] {
            set sum [expr {$sum + $sample}]
        }
        lappend levels [expr {$sum / $frame}]
    }
    return $levels
}

# Largest distance between two sets of levels, in percent of full scale
proc model_bench::error_pct {transistor model} {
    variable full_scale
    if {[llength $transistor] != [llength $model] || [llength $transistor] == 0} {
        error "[llength $transistor] transistor levels against [llength $model] model levels"
    }
    set worst 0.0
    foreach a $transistor b $model {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# Read the "reading NAME [INDEX] VALUE" lines that the block deck printed
proc model_bench::readings {text source} {
    set readings [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "reading"} {
            continue
        }
        set key [lrange $fields 1 end-1]
        set value [lindex $fields end]
        if {[llength $fields] < 3 || [llength $fields] > 4 || ![wave::finite $value]} {
            error "$source printed an unreadable reading: '$line'"
        }
        if {[dict exists $readings $key]} {
            error "$source printed the reading '$key' twice"
        }
        dict set readings $key $value
    }
    return $readings
}

# Turn block readings into the model's parameters
# The full scale goes as 1/W(c), so W(c)/W(0) = I(0)/I(c) with every tap on. W(0) is
# given the nominal 251 units, and each bit adds 251 (I(0)/I(2^i) - 1).
proc model_bench::parameters {readings supply} {
    variable nominal_base
    variable coefficients
    variable read_code
    set get {{readings key} {
        if {![dict exists $readings $key]} {
            error "the block run gave no reading '$key'"
        }
        return [dict get $readings $key]
    }}

    set parameters [dict create vdd $supply]
    foreach side {p n} {
        set load [apply $get $readings "load_$side"]
        if {$load <= 0} {
            error "load_$side reads $load Ohm"
        }
        dict set parameters load_$side $load
    }

    set sum 0.0
    for {set k 1} {$k <= [llength $coefficients]} {incr k} {
        set current [apply $get $readings "tap $k"]
        if {$current <= 0} {
            error "tap $k carries $current A"
        }
        dict set parameters tap $k $current
        set sum [expr {$sum + $current}]
    }

    set base_current [apply $get $readings "code 0"]
    if {$base_current <= 0} {
        error "every tap at code 0 carries $base_current A"
    }
    dict set parameters base_units $nominal_base
    for {set bit 0} {$bit < 7} {incr bit} {
        set current [apply $get $readings "code [expr {1 << $bit}]"]
        if {$current <= 0 || $current >= $base_current} {
            error "trim bit $bit gives $current A against $base_current A at code 0"
        }
        dict set parameters bit_units $bit [expr {$nominal_base * ($base_current / $current - 1)}]
    }

    # The taps read one at a time must add up to every tap read at once
    set total [apply $get $readings "code $read_code"]
    if {abs($sum / $total - 1) > 0.005} {
        error [format "the taps add up to %.4g A, every tap at once carries %.4g A" $sum $total]
    }
    return $parameters
}

# Write the parameters as the model reads them
proc model_bench::write_parameters {path parameters title} {
    set lines [list "# $title"]
    foreach name {vdd load_p load_n base_units} {
        lappend lines [format "%s %.10g" $name [dict get $parameters $name]]
    }
    dict for {k current} [dict get $parameters tap] {
        lappend lines [format "tap %d %.10g" $k $current]
    }
    dict for {bit units} [dict get $parameters bit_units] {
        lappend lines [format "bit_units %d %.10g" $bit $units]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the samples that the model testbench printed
proc model_bench::samples {text source} {
    set samples {}
    set ended 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            sample {
                lassign $fields - clock outp outn
                if {[llength $fields] != 4 || $clock != [llength $samples]
                        || ![wave::finite $outp] || ![wave::finite $outn]} {
                    error "$source printed an unreadable sample: '$line'"
                }
                lappend samples [expr {$outp - $outn}]
            }
            end {
                set ended 1
            }
        }
    }
    if {!$ended} {
        error "$source did not reach the end of its bits"
    }
    return $samples
}

# Write the DC deck of the core and loads that reads the tap currents, the trim law and R
proc model_bench::write_block_deck {path supply} {
    global env
    variable coefficients
    variable read_code
    variable law_codes
    set taps [llength $coefficients]
    set lines [list "dac_core and load, static gates, block figures for the model" ""]
    lappend lines ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ""

    lappend lines "* supplies and reference"
    lappend lines "vsupply vdd 0 $supply" "vground vss 0 0" "iref vdd iref 25u" ""

    lappend lines "* taps, each on its own pair of sources, every tap low"
    set pins {}
    for {set k 1} {$k <= $taps} {incr k} {
        lappend lines "vtap$k drive$k 0 0" "rtap$k drive$k tap$k 200"
        lappend pins tap$k
    }
    for {set k 1} {$k <= $taps} {incr k} {
        lappend lines "vtapb$k driveb$k 0 $supply" "rtapb$k driveb$k tapb$k 200"
        lappend pins tapb$k
    }
    lappend lines "" "* trim code, set by the control block"
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "vbit$bit bit$bit 0 0" "rtrim$bit bit$bit trim$bit 200"
        lappend pins trim$bit
    }
    lappend lines "" "* core, loads and the next stage, with the outn current read between core and load"
    lappend lines "xdut [join $pins] iref outp core_outn vdd vss dac_core"
    lappend lines "vsense outn core_outn 0"
    lappend lines "xload vdd outp outn vss load" "cnextp outp vss 2p" "cnextn outn vss 2p" ""
    lappend lines "* a second pair of loads, each sinking half the full-scale current"
    lappend lines "xloads vdd loadp loadn vss load" "iloadp loadp vss 100u" "iloadn loadn vss 100u" ""
    lappend lines ".save i(vsense) i(vsupply) v(loadp) v(loadn)" ""

    lappend lines ".control" "set num_threads=1" "set numdgt=12" "set previous = const"
    set check {{lines label code} {
        upvar $lines deck
        lappend deck "op" {strcmp failed $curplot $previous} {if $failed eq 0} \
            "  echo error: operating point failed at $label" "  quit 1" "end" {set previous = $curplot}
        set expected [expr {25e-6 * (1 + 2550.0 / (251 + $code)) + 200e-6}]
        lappend deck "let current = 0" "let current = -i(vsupply)" \
            "if abs(current / $expected - 1) > 0.05" \
            "  echo error: operating point did not hold at $label" "  quit 1" "end"
    }}

    # Read each tap alone at code 64
    lappend lines "" "* tap currents at code $read_code" "alter vbit6 dc = $supply"
    for {set k 1} {$k <= $taps} {incr k} {
        lappend lines "alter vtap$k dc = $supply" "alter vtapb$k dc = 0"
        apply $check lines "tap $k" $read_code
        lappend lines "let reading = i(vsense)" "print reading > reading_tap_$k.txt" \
            "alter vtap$k dc = 0" "alter vtapb$k dc = $supply"
    }

    # Read every tap at once at code 0 and at each single bit
    lappend lines "" "* trim law, every tap on"
    for {set k 1} {$k <= $taps} {incr k} {
        lappend lines "alter vtap$k dc = $supply" "alter vtapb$k dc = 0"
    }
    foreach code $law_codes {
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend lines "alter vbit$bit dc = [expr {($code >> $bit) & 1 ? $supply : 0}]"
        }
        apply $check lines "code $code" $code
        lappend lines "let reading = i(vsense)" "print reading > reading_code_$code.txt"
    }

    # Read the loads
    lappend lines "" "* loads at 100 uA"
    lappend lines "let reading = ($supply - v(loadp)) / 100e-6" "print reading > reading_load_p.txt"
    lappend lines "let reading = ($supply - v(loadn)) / 100e-6" "print reading > reading_load_n.txt"
    lappend lines "quit 0" ".endc" "" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Collect the readings files that the block deck wrote into reading lines
proc model_bench::collect_readings {folder} {
    variable coefficients
    variable law_codes
    set names {}
    for {set k 1} {$k <= [llength $coefficients]} {incr k} {
        lappend names "tap $k"
    }
    foreach code $law_codes {
        lappend names "code $code"
    }
    lappend names load_p load_n

    set text ""
    foreach name $names {
        set path [file join $folder "reading_[string map {{ } _} $name].txt"]
        if {[catch {open $path r} channel]} {
            error "the block run wrote no reading '$name'"
        }
        set content [read $channel]
        close $channel
        if {![regexp {reading\s*=\s*(\S+)} $content -> value]} {
            error "$path holds no reading"
        }
        append text "reading $name $value\n"
    }
    return $text
}

# Run the model in Icarus on a list of bits and return its samples
proc model_bench::run_model {folder name bits code parameters} {
    variable root
    set bits_path [file join $folder model_$name.bits]
    set channel [open $bits_path w]
    puts $channel [join $bits ""]
    close $channel

    set binary [file join $folder model.vvp]
    if {![file exists $binary]} {
        if {[catch {exec iverilog -g2012 -o $binary [file join $root models firdac.sv] \
                        [file join $root benches model_tb.sv]} message]} {
            error "the model did not compile: $message"
        }
    }
    set status [catch {exec vvp -n $binary +bits=$bits_path +trim=$code +firdac_parameters=$parameters} output]
    set channel [open [file join $folder model_$name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "the model run of $name failed: $output"
    }
    return [samples $output "the model run of $name"]
}

# Run the model on a list of codes at code 64 and return its levels
proc model_bench::model_levels {folder name codes parameters} {
    variable read_code
    set samples [run_model $folder $name [macro_runs::bits $codes] $read_code $parameters]
    return [sample_levels $samples [llength $codes]]
}

# Measure the blocks, run the model and the transistors, and compare the settled codes
proc model_bench::main {folder} {
    global env
    set chunks $macro_runs::chunks

    # Check the environment
    wave::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER}
    set supply $env(SIGNOFF_VDD)
    set folder [file normalize $folder]
    cd $folder

    # Start the block run, then run the nine codes on transistors or wait for the codes bench's
    # runs of the same decks
    puts "reading tap currents, trim law and loads at $env(SIGNOFF_CORNER)"
    write_block_deck blocks.sp $supply
    set blocks [macro_runs::start blocks.sp]
    puts "the nine codes on transistors in [llength $chunks] runs"
    if {[catch {
        set decks [macro_runs::write_chunks]
        puts "ran in [macro_runs::shared $folder $decks [macro_runs::chunk_waves]]"
    } message]} {
        macro_runs::stop $blocks
        error $message
    }
    macro_runs::finish $blocks blocks.sp
    set parameters [parameters [readings [collect_readings .] blocks.log] $supply]
    write_parameters model.params $parameters "FIR-DAC model parameters, $env(SIGNOFF_CORNER), from blocks.sp"

    # Compare the settled codes
    set transistor {}
    set model {}
    foreach codes $chunks {
        set wave [macro_runs::chunk_wave . $codes]
        lappend transistor {*}[macro_runs::wave_levels $wave [llength $codes]]
        lappend model {*}[model_levels . [macro_runs::chunk_name $codes] $codes model.params]
    }
    foreach code [concat {*}$chunks] a $transistor b $model {
        puts [format "code %d/8: transistors %.3f mV, model %.3f mV" $code [expr {1e3 * $a}] [expr {1e3 * $b}]]
    }

    # Report the comparison and the measured parameters
    set taps [dict values [dict get $parameters tap]]
    set least [lindex [lsort -real $taps] 0]
    set units64 [expr {[dict get $parameters base_units] + [dict get $parameters bit_units 6]}]
    puts [format "error_pct = %.4f" [error_pct $transistor $model]]
    puts [format "min_tap_ua = %.5f" [expr {1e6 * $least}]]
    puts [format "trim_lsb_pct = %.4f" [expr {100.0 * [dict get $parameters bit_units 0] / $units64}]]
    puts [format "load_ohm = %.2f" [expr {([dict get $parameters load_p] + [dict get $parameters load_n]) / 2}]]
    puts [format "model_full_scale_mv = %.3f" [expr {1e3 * ([lindex $model end] - [lindex $model 0])}]]
}

wave::run "model bench" model_bench::main
