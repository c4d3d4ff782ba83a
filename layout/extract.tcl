# Flat extraction of the drawn core

set source build/layout/dac_core.gds
set output build/extracted/dac_core.spice

# Work in a scratch folder, where Magic writes its .ext files
file mkdir build/extract
cd build/extract
drc off
crashbackups stop

# Read the core and flatten it
gds read ../../$source
load dac_core
flatten dac_core_flat
load dac_core_flat
select top cell

# Extract capacitance only, with every port named
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o flat.spice

file mkdir [file dirname ../../$output]
file copy -force flat.spice ../../$output
quit -noprompt
