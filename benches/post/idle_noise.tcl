# Idle-channel noise figures

source [file join [file dirname [info script]] noise.tcl]

namespace eval idle_noise {}

# Print the figures for a run folder
# The ratio is taken against the dynamic range's 400 mV peak sine, so the two rows compare.
proc idle_noise::main {folder} {
    set total [dict get [wave::params [file join $folder noise_totals.txt] {total}] total]
    set loads [noise::loads [file join $folder noise_contributions.txt]]
    set ratio [noise::dynamic_range $total]
    noise::check_loads $total $loads
    puts [format "loads give %.3f uV" [expr {1e6 * $loads}]]
    puts [format "noise_uv = %.4f" [expr {1e6 * $total}]]
    puts [format "snr_db = %.3f" $ratio]
}

wave::run idle_noise idle_noise::main
