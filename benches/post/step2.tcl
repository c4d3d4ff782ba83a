# Second channel step figure

source [file join [file dirname [info script]] step.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] analog slices.tcl]

# Stop unless the zeros cleared every stage before the step
# The operating point leaves the master nodes undriven, and a stage that still holds a one when
# the step starts moves the low sample and every sample after it.
proc step::check_flush {params coefficients} {
    set zeros [dict get $params zeros]
    if {$zeros < [llength $coefficients]} {
        error "$zeros clocks of zeros cannot flush [llength $coefficients] stages"
    }
}

# Print the figure for a run folder
proc step::second_channel {folder} {
    set wave [wave::read [file join $folder step_wave.txt]]
    set params [wave::params [file join $folder step_timing.txt] {period first_sample samples zeros}]
    check_flush $params $slices::coefficients
    puts [format "shape_error_pct = %.4f" [shape_error $wave $params $slices::coefficients]]
}

wave::run "second channel step" step::second_channel
