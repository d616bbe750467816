# capacitance-only extraction of one drawn leaf, named by EXTRACT_CELL, from build/layout into the
# current folder, with the settings that the sign-off's own extraction uses
crashbackups stop
drc off
set cell $env(EXTRACT_CELL)
gds read ../layout/$cell.gds
load $cell
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.magic.spice
quit -noprompt
