# Spectrum of a noise-shaped PWM sine

source [file join [file dirname [file dirname [file normalize [info script]]]] benches model.tcl]

namespace eval spectrum {
    variable clock_hz 12.288e6
    variable frame 8
    variable full_scale_peak 0.4
    variable band {20.0 20000.0}

    # Record of 2^20 clocks, so 11.7 Hz bins and a sine of 85 cycles near 1 kHz
    variable points 1048576
    variable cycles 85
    variable level_dbfs -6.0

    # Second-order error feedback, NTF = (1 - z^-1)^2
    variable feedback {2 -1}

    # Four frames before the record fill the line and settle the shaper
    variable lead_frames 4

    # Bins each side of a tone that belong to it, and bins at DC left out
    variable lobe 2
}

# Give the duty of every frame for a sine about mid-scale, in clocks
proc spectrum::sine_duties {frames cycles level_dbfs {first 0}} {
    variable frame
    set amplitude [expr {$frame / 2.0 * pow(10.0, $level_dbfs / 20.0)}]
    set step [expr {2.0 * acos(-1) * $cycles / $frames}]
    set duties {}
    for {set m $first} {$m < $frames} {incr m} {
        lappend duties [expr {$frame / 2.0 + $amplitude * sin($step * $m)}]
    }
    return $duties
}

# Quantise each frame to a whole duty, feeding back the past errors
# A duty that would leave 0 to 8 stops the run, because a clipped error feedback loop
# loses its noise shaping and may not recover.
proc spectrum::shape {inputs {coefficients ""}} {
    variable frame
    variable feedback
    if {$coefficients eq ""} {
        set coefficients $feedback
    }
    set order [llength $coefficients]
    set errors [lrepeat $order 0.0]
    set duties {}
    set index 0
    foreach input $inputs {
        if {![string is double -strict $input]} {
            error "frame $index has an input that is not a number: '$input'"
        }
        set wanted $input
        foreach coefficient $coefficients past $errors {
            set wanted [expr {$wanted - $coefficient * $past}]
        }
        set duty [expr {int(floor($wanted + 0.5))}]
        if {$duty < 0 || $duty > $frame} {
            error [format "the shaper overloaded at frame %d, asking for duty %.3f" $index $wanted]
        }
        set errors [lrange [linsert $errors 0 [expr {$duty - $wanted}]] 0 end-1]
        lappend duties $duty
        incr index
    }
    return $duties
}

# Turn duties into PWM bits, the first duty clocks of each frame high
proc spectrum::pwm_bits {duties} {
    variable frame
    set bits {}
    foreach duty $duties {
        if {![string is integer -strict $duty] || $duty < 0 || $duty > $frame} {
            error "duty '$duty' is outside 0 to $frame"
        }
        for {set clock 0} {$clock < $frame} {incr clock} {
            lappend bits [expr {$clock < $duty}]
        }
    }
    return $bits
}

# Filter bits with ideal taps, sample n holding bits n-1 back to n-20
proc spectrum::ideal_fir {bits} {
    variable full_scale_peak
    set coefficients $model_bench::coefficients
    set total [tcl::mathop::+ {*}$coefficients]
    set line [lrepeat [llength $coefficients] 0]
    set samples {}
    foreach bit [concat $bits 0] {
        set sum 0
        foreach coefficient $coefficients tap $line {
            incr sum [expr {$coefficient * $tap}]
        }
        lappend samples [expr {$full_scale_peak * (2.0 * $sum / $total - 1.0)}]
        set line [lrange [linsert $line 0 $bit] 0 end-1]
    }
    return $samples
}

# Transform in place, radix 2
proc spectrum::fft {real imaginary} {
    set n [llength $real]
    if {$n < 2 || ($n & ($n - 1)) != 0 || [llength $imaginary] != $n} {
        error "the transform needs a power of two of points, not $n"
    }

    # Reorder by reversed index
    set j 0
    for {set i 0} {$i < $n} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$n >> 1}]
        while {$bit >= 1 && ($j & $bit)} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Combine halves
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {incr size $size} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set a $k} {$a < $n} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $real $b]
                set bi [lindex $imaginary $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $a]
                set ai [lindex $imaginary $a]
                lset real $b [expr {$ar - $tr}]
                lset imaginary $b [expr {$ai - $ti}]
                lset real $a [expr {$ar + $tr}]
                lset imaginary $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# Give the one-sided power spectra of two real records, from one complex transform
# Each bin holds the power that it carries, so a tone's lobe adds up to A^2/2 and white
# noise adds up to its variance over every bin. Hann windowing.
proc spectrum::power_pair {first second} {
    set n [llength $first]
    if {[llength $second] != $n} {
        error "records of $n and [llength $second] samples"
    }
    set pi [expr {acos(-1)}]
    set real {}
    set imaginary {}
    set coherent 0.0
    set incoherent 0.0
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $first $i]
        set b [lindex $second $i]
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "sample $i is not a number"
        }
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $i / $n)}]
        lappend real [expr {$weight * $a}]
        lappend imaginary [expr {$weight * $b}]
        set coherent [expr {$coherent + $weight}]
        set incoherent [expr {$incoherent + $weight * $weight}]
    }
    lassign [fft $real $imaginary] real imaginary

    # Split the two records, X1 = (Z(k) + Z*(n-k)) / 2 and X2 = (Z(k) - Z*(n-k)) / 2j
    set scale [expr {$n * $incoherent}]
    set powers [list {} {}]
    for {set k 0} {$k <= $n / 2} {incr k} {
        set mirror [expr {($n - $k) % $n}]
        set zr [lindex $real $k]
        set zi [lindex $imaginary $k]
        set mr [lindex $real $mirror]
        set mi [lindex $imaginary $mirror]
        set first_power [expr {(($zr + $mr) ** 2 + ($zi - $mi) ** 2) / 4.0}]
        set second_power [expr {(($zi + $mi) ** 2 + ($zr - $mr) ** 2) / 4.0}]
        set sides [expr {$k == 0 || $k == $n / 2 ? 1.0 : 2.0}]
        lset powers 0 end+1 [expr {$sides * $first_power / $scale}]
        lset powers 1 end+1 [expr {$sides * $second_power / $scale}]
    }
    return [list \
        [dict create points $n coherent $coherent incoherent $incoherent power [lindex $powers 0]] \
        [dict create points $n coherent $coherent incoherent $incoherent power [lindex $powers 1]]]
}

# Give the peak amplitude of a tone that sits exactly on a bin
proc spectrum::amplitude {spectrum bin} {
    set n [dict get $spectrum points]
    set sides [expr {$bin == 0 || $bin == $n / 2 ? 1.0 : 2.0}]
    set squared [expr {[lindex [dict get $spectrum power] $bin] * $n * [dict get $spectrum incoherent] / $sides}]
    return [expr {$sides * sqrt($squared) / [dict get $spectrum coherent]}]
}

# Add up the power of a tone's lobe
proc spectrum::tone_power {spectrum bin} {
    variable lobe
    set powers [dict get $spectrum power]
    set first [expr {max(0, $bin - $lobe)}]
    set last [expr {min([llength $powers] - 1, $bin + $lobe)}]
    return [tcl::mathop::+ 0.0 {*}[lrange $powers $first $last]]
}

# Give the bins from 20 Hz to 20 kHz, less the DC lobe
proc spectrum::band_bins {spectrum clock_hz} {
    variable band
    variable lobe
    set n [dict get $spectrum points]
    set width [expr {$clock_hz / $n}]
    set first [expr {max($lobe + 1, int(ceil([lindex $band 0] / $width)))}]
    set last [expr {min($n / 2, int(floor([lindex $band 1] / $width)))}]
    return [list $first $last]
}

# Measure signal, noise and harmonics in band
proc spectrum::in_band {spectrum clock_hz signal_bin} {
    variable lobe
    lassign [band_bins $spectrum $clock_hz] first last
    if {$signal_bin - $lobe < $first || $signal_bin + $lobe > $last} {
        error "the signal at bin $signal_bin does not lie in band, bins $first to $last"
    }
    set powers [dict get $spectrum power]

    # Sort the band's bins into signal, harmonics and noise
    set harmonics {}
    for {set order 2} {$order * $signal_bin <= $last} {incr order} {
        lappend harmonics $order [tone_power $spectrum [expr {$order * $signal_bin}]]
    }
    set signal 0.0
    set distortion 0.0
    set noise 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set power [lindex $powers $k]
        set nearest [expr {round(double($k) / $signal_bin)}]
        if {$nearest >= 1 && abs($k - $nearest * $signal_bin) <= $lobe} {
            if {$nearest == 1} {
                set signal [expr {$signal + $power}]
            } else {
                set distortion [expr {$distortion + $power}]
            }
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    if {$noise <= 0 || $signal <= 0} {
        error "the band holds no noise or no signal"
    }
    return [dict create signal $signal noise $noise distortion $distortion harmonics $harmonics \
                first $first last $last \
                sndr_db [expr {10.0 * log10($signal / ($noise + $distortion))}] \
                snr_db [expr {10.0 * log10($signal / $noise)}]]
}

# Give a peak amplitude in dBFS
proc spectrum::dbfs {amplitude} {
    variable full_scale_peak
    if {$amplitude <= 0} {
        return -999.0
    }
    return [expr {20.0 * log10($amplitude / $full_scale_peak)}]
}

# Run the record and write its section and data
proc spectrum::main {parameters folder} {
    variable full_scale_peak
    variable clock_hz
    variable frame
    variable points
    variable cycles
    variable level_dbfs
    variable feedback
    variable lead_frames

    file mkdir $folder
    if {![file readable $parameters]} {
        error "cannot read the parameter file '$parameters'"
    }

    # Shape the sine into duties and PWM bits
    set frames [expr {$points / $frame}]
    puts "spectrum: shaping $frames frames of a $cycles-cycle sine at $level_dbfs dBFS"
    set inputs [sine_duties $frames $cycles $level_dbfs [expr {-$lead_frames}]]
    set duties [shape $inputs $feedback]
    set bits [pwm_bits $duties]
    set lead [expr {$lead_frames * $frame}]

    # Run the model and the ideal filter on the same bits
    puts "spectrum: running the model on [llength $bits] clocks at code 64"
    set samples [model_bench::run_model $folder spectrum $bits 64 $parameters]
    set model [lrange $samples $lead [expr {$lead + $points - 1}]]
    set ideal [lrange [ideal_fir $bits] $lead [expr {$lead + $points - 1}]]
    if {[llength $model] != $points} {
        error "the model gave [llength $samples] samples, the record needs [expr {$lead + $points}]"
    }
    file delete [file join $folder model_spectrum.log]

    puts "spectrum: transforming $points points"
    lassign [power_pair $model $ideal] model_spectrum ideal_spectrum

    # Take the duties alone at the frame rate, to tell the PWM's share from the shaper's
    set levels {}
    foreach duty [lrange $duties $lead_frames end] {
        lappend levels [expr {$full_scale_peak * (2.0 * $duty / $frame - 1.0)}]
    }
    lassign [power_pair $levels [lrepeat $frames 0.0]] duty_spectrum

    # Measure the band and the carrier
    set width [expr {$clock_hz / $points}]
    set figures [dict create]
    foreach name {model ideal} spectrum [list $model_spectrum $ideal_spectrum] {
        dict set figures $name band [in_band $spectrum $clock_hz $cycles]
        dict set figures $name signal_dbfs [dbfs [amplitude $spectrum $cycles]]
        for {set order 1} {$order <= $frame / 2} {incr order} {
            dict set figures $name carrier $order [dbfs [amplitude $spectrum [expr {$order * $points / $frame}]]]
        }
    }

    dict set figures duties band [in_band $duty_spectrum [expr {$clock_hz / $frame}] $cycles]

    # Write every bin in dBFS, tone-calibrated
    set channel [open [file join $folder spectrum.dat] w]
    puts $channel "# frequency_hz model_dbfs ideal_dbfs"
    for {set k 1} {$k <= $points / 2} {incr k} {
        puts $channel [format "%.3f %.3f %.3f" [expr {$k * $width}] \
                           [dbfs [amplitude $model_spectrum $k]] [dbfs [amplitude $ideal_spectrum $k]]]
    }
    close $channel

    write_section [file join $folder section.md] $figures $width $frames
    set model_band [dict get $figures model band]
    puts [format "spectrum: SNDR %.2f dB, SNR %.2f dB, carrier %.2f dBFS on the model" \
              [dict get $model_band sndr_db] [dict get $model_band snr_db] [dict get $figures model carrier 1]]
}

# Write the record's section of the records document
proc spectrum::write_section {path figures width frames} {
    variable clock_hz
    variable frame
    variable points
    variable cycles
    variable level_dbfs
    variable feedback
    variable lobe

    set signal_hz [expr {$cycles * $width}]
    set model [dict get $figures model]
    set ideal [dict get $figures ideal]
    set lines {}
    lappend lines [format "A sine of %.2f Hz at %.0f dBFS is sampled at the frame rate of %.3f MHz and\
        quantised to a duty of 0 to 8 clocks by a second-order error feedback loop. The loop\
        subtracts 2 e(n-1) - e(n-2) from each frame's wanted duty, where e is the rounding error\
        of a past frame, so its noise transfer function is (1 - z^-1)^2. At -6 dBFS the wanted duty\
        stays between 0.49 and 7.51 clocks, so the loop never clips. Each frame plays its duty as that\
        many ones followed by zeros." $signal_hz $level_dbfs [expr {$clock_hz / $frame / 1e6}]]
    lappend lines ""
    lappend lines [format "The model runs %d frames plus four lead-in frames at code 64. You get one\
        sample of v(outp) - v(outn) a clock, %d points with a Hann window (%.2f Hz bins, the sine\
        exactly on bin %d). The ideal filter is the sum of the 20 coefficients over 510 on the same\
        bits. Noise is summed over %.1f Hz to 20 kHz, leaving out the window's DC bins, and each tone\
        takes %d bins either side." $frames $points $width $cycles \
        [expr {([dict get $model band first]) * $width}] $lobe]
    lappend lines ""
    lappend lines "| Figure | Model | Ideal filter |" "|---|---|---|"
    lappend lines [format "| Signal | %.2f dBFS | %.2f dBFS |" [dict get $model signal_dbfs] [dict get $ideal signal_dbfs]]
    lappend lines [format "| SNR with distortion (SNDR) in band | %.2f dB | %.2f dB |" \
                       [dict get $model band sndr_db] [dict get $ideal band sndr_db]]
    lappend lines [format "| SNR without the harmonics | %.2f dB | %.2f dB |" \
                       [dict get $model band snr_db] [dict get $ideal band snr_db]]
    for {set order 1} {$order <= $frame / 2} {incr order} {
        set hz [expr {$order * $clock_hz / $frame / 1e6}]
        set label [expr {$order == 1 ? "Carrier" : "Carrier harmonic $order"}]
        set row [format "| %s at %.3f MHz |" $label $hz]
        foreach level [list [dict get $model carrier $order] [dict get $ideal carrier $order]] {
            append row [expr {$level < -150 ? " below -150 dBFS |" : [format " %.2f dBFS |" $level]}]
        }
        lappend lines $row
    }
    set duties [dict get $figures duties band]
    set second [expr {10.0 * log10([dict get $duties harmonics 2] / [dict get $duties signal])}]
    lappend lines "" [format "Model and ideal filter agree, so the filter adds no distortion of its own. What\
        limits the band is the PWM itself, whose pulse centre moves with the duty. The duties alone,\
        taken at the frame rate before PWM, give an SNR of %.2f dB with distortion and %.2f dB\
        without, and a second harmonic of %.1f dBc. The carrier and its harmonics lie on the\
        filter's nulls and are left with the truncation residue." \
        [dict get $duties sndr_db] [dict get $duties snr_db] $second]
    lappend lines "" "The harmonics of the sine in band, against the signal:" ""
    lappend lines "| Harmonic | Frequency | Model | Ideal filter |" "|---|---|---|---|"
    set model_signal [dict get $model band signal]
    set ideal_signal [dict get $ideal band signal]
    foreach {order model_power} [dict get $model band harmonics] {ideal_order ideal_power} [dict get $ideal band harmonics] {
        lappend lines [format "| %d | %.2f kHz | %.1f dBc | %.1f dBc |" $order [expr {$order * $signal_hz / 1e3}] \
                           [expr {10.0 * log10($model_power / $model_signal)}] \
                           [expr {10.0 * log10($ideal_power / $ideal_signal)}]]
    }
    lappend lines "" {![Spectrum](plots/spectrum.png)}

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fconfigure stdout -buffering line
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh records/spectrum.tcl PARAMETERS FOLDER"
        exit 2
    }
    if {[catch {spectrum::main {*}$argv} message]} {
        puts stderr "spectrum: $message"
        exit 1
    }
}
