# ============================================================================
# magic_rc.tcl -- Magic's own rc netlist of the array, flat
# ============================================================================
# Run from build/pex:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../pex/magic_rc.tcl

crashbackups stop
drc off
gds read ../gds/array16x16.gds
load array16x16
flatten array16x16_flat
load array16x16_flat
select top cell
expand

# Extraction, every port kept
extract do local
port makeall
extract all

# Resistance of every net, nothing merged
extresist threshold 0
extresist tolerance 1e-6
extresist simplify off
extresist all

# Netlist
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o array16x16_magic.spice
quit -noprompt
