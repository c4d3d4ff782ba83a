# Extraction of the drawn core and the assembled macro

set sources {dac_core build/layout/dac_core.gds firdac build/layout/firdac.gds}
set folder build/extracted

# Work in a scratch folder, where Magic writes its .ext files
file mkdir build/extract
cd build/extract
drc off
crashbackups stop

# Extract capacitance only, with every port named
proc extract_flat {cell flat output} {
    load $cell
    flatten $flat
    load $flat
    select top cell
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $flat.spice
    file copy -force $flat.spice $output
}

# Extract each cell flat
foreach {cell source} $sources {
    gds read ../../$source
    file mkdir ../../$folder
    extract_flat $cell ${cell}_flat ../../$folder/$cell.spice
}

# Extract the macro's own wiring alone
# The top level's straps are taken without the leaves under them, so each strap's
# capacitance goes to the substrate and to the top-level wires beside it, and the leaves'
# netlists keep their own.
load firdac
foreach instance {xcore xline xclock xload} {
    select cell $instance
    delete
}
extract_flat firdac firdac_wiring ../../$folder/firdac_wiring.spice
quit -noprompt
