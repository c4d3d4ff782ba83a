# Carrier residue figure

source [file join [file dirname [info script]] wave.tcl]

namespace eval residue {}

# Carrier over two frames, against a sine of 400 mV peak
proc residue::carrier_dbfs {wave params} {
    set period [dict get $params period]
    set start [dict get $params start]
    set frames [expr {int([dict get $params frames])}]
    set amplitude [wave::tone $wave 0 $start [expr {$start + 8 * $frames * $period}] [expr {1.0 / (8 * $period)}]]
    if {$amplitude <= 0} {
        error "no carrier found"
    }
    return [expr {20.0 * log10($amplitude / 0.4)}]
}

# Print the figure for a run folder
proc residue::main {folder} {
    set wave [wave::read [file join $folder residue_wave.txt]]
    set params [wave::params [file join $folder residue_timing.txt] {period start frames}]
    puts [format "carrier_dbfs = %.3f" [carrier_dbfs $wave $params]]
}

wave::run residue residue::main
