# Tests of the whole-macro runs that the codes and model benches share

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches macro_runs.tcl]
set scratch [file join $root build tests macro_runs]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

# Write a text file
proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Make a bench folder of a run with a deck that includes its own header and netlist
proc bench_folder {run bench title device} {
    global scratch
    set folder [file join $scratch $run spec $bench tt]
    write [file join $folder header.spice] "* $title\n.temp 25\n.param vdd=1.8"
    write [file join $folder cells.spice] "* The cells of bench $bench\n.subckt dut a b\n$device\n.ends"
    write [file join $folder deck.sp] "deck\n.include [file join $folder header.spice]\n.include [file join $folder cells.spice]\nxdut a 0 dut\n.end"
    return $folder
}

# A runner that writes a wave and a log for each deck, and counts its calls
set runs 0
proc fake_runner {place decks} {
    global runs
    incr runs
    foreach deck $decks {
        write [file join $place [file rootname $deck].log] "ran $deck"
        write [file join $place [file rootname $deck]_wave.txt] "0 1\n1 2"
    }
}
proc refusing_runner {place decks} {
    error "this bench must not run the decks"
}
proc failing_runner {place decks} {
    error "ngspice failed"
}
proc silent_runner {place decks} {
}

# The digest leaves out comment lines only
puts "digest"
set codes [bench_folder one codes tt "r1 a b 1k"]
set model [bench_folder one model tt "r1 a b 1k"]
report [expr {[macro_runs::key $codes deck.sp] eq [macro_runs::key $model deck.sp]}] key_same_netlist "other comment lines and paths"
set other [bench_folder two model tt "r1 a b 2k"]
report [expr {[macro_runs::key $codes deck.sp] ne [macro_runs::key $other deck.sp]}] key_other_netlist "one value differs"
set corner [bench_folder three model ss_cold "r1 a b 1k"]
write [file join $corner header.spice] "* ss_cold\n.temp 0\n.param vdd=1.62"
report [expr {[macro_runs::key $codes deck.sp] ne [macro_runs::key $corner deck.sp]}] key_other_corner "the header differs"
set broken [bench_folder four codes tt "r1 a b 1k"]
file delete [file join $broken cells.spice]
expect_error key_missing_include {macro_runs::key $broken deck.sp} "cannot read the deck"

# The first bench runs the decks, the second takes its waves
puts "sharing"
set place [macro_runs::shared $codes deck.sp deck_wave.txt 4 fake_runner]
report [expr {$runs == 1}] owner_runs_once "$runs runs"
report [file exists [file join $codes deck_wave.txt]] owner_copies_wave "into its own folder"
report [file exists [file join $codes deck.log]] owner_copies_log "into its own folder"
report [expr {[file dirname $place] eq [file join $scratch one spec shared_runs]}] place_beside_benches $place
set again [macro_runs::shared $model deck.sp deck_wave.txt 4 refusing_runner]
report [expr {$again eq $place && $runs == 1}] waiter_takes_waves "$runs runs, $again"
report [file exists [file join $model deck_wave.txt]] waiter_copies_wave "into its own folder"

# A failed run fails every bench that shares it
puts "failures"
set failing [bench_folder five codes tt "r1 a b 1k"]
set waiting [bench_folder five model tt "r1 a b 1k"]
expect_error owner_failed {macro_runs::shared $failing deck.sp deck_wave.txt 4 failing_runner} "ngspice failed"
expect_error waiter_of_failed {macro_runs::shared $waiting deck.sp deck_wave.txt 4 refusing_runner} "failed: ngspice failed"

# A claim that never ends fails after its polls
set stuck [bench_folder six codes tt "r1 a b 1k"]
set key [macro_runs::key $stuck deck.sp]
file mkdir [file join $scratch six spec shared_runs]
close [open [file join $scratch six spec shared_runs $key.claim] w]
expect_error waiter_stuck {macro_runs::shared $stuck deck.sp deck_wave.txt 3 refusing_runner} "did not end within 3 polls"

# A run that wrote no wave fails
set silent [bench_folder seven codes tt "r1 a b 1k"]
expect_error owner_no_wave {macro_runs::shared $silent deck.sp deck_wave.txt 4 silent_runner} "left no deck_wave.txt"

# The chunks play every code once and in order
puts "chunks"
set chunks $macro_runs::chunks
report [expr {[concat {*}$chunks] eq {0 1 2 3 4 5 6 7 8}}] chunks_every_code [join $chunks {, }]

# Write the chunks' decks and read one back
set decks [file join $scratch decks]
file mkdir $decks
set env(SIGNOFF_HEADER) [file join $decks header.spice]
set env(SIGNOFF_NETLIST) [file join $decks cells.spice]
set here [pwd]
cd $decks
set written [macro_runs::write_chunks]
cd $here
report [expr {$written eq [lmap codes $chunks {string cat [macro_runs::chunk_name $codes].sp}]}] chunk_deck_names [join $written {, }]
set codes [lindex $chunks end]
set channel [open [file join $decks [macro_runs::chunk_name $codes].sp] r]
set text [read $channel]
close $channel

# Check that the deck drives mute low and stops after its codes
report [expr {[string first "\nvmute mute_drive 0 0\n" $text] >= 0 && [string first "\nrmute mute_drive mute 200\n" $text] >= 0}] \
    chunk_deck_mute_low "mute held low through 200 Ohm"
report [regexp {\.tran 0\.5n (\S+) 0 10n} $text -> stop] chunk_deck_tran "stops at [expr {[info exists stop] ? $stop : {no .tran}}]"
set clocks [expr {[llength $codes] * $macro_runs::clocks_per_code}]
expect chunk_deck_stop_ns {expr {1e9 * $stop}} [expr {1e9 * ($macro_runs::start + $clocks * $macro_runs::period) + 2}] 1e-3

finish macro_runs
