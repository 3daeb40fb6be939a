# Oxflo views: GDS, LEF abstract and a C-only extraction of one cell.
# In: env CELL (the cell name; its .mag in the current folder) and OUT (the build folder).
# Out: $OUT/gds/CELL.gds, $OUT/lef/CELL.lef, $OUT/ext/CELL.spice.
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc views.tcl
set cell $::env(CELL)
set out $::env(OUT)
foreach d {gds lef ext} { file mkdir $out/$d }

load $cell
select top cell

# GDS: the kit's GDS style; implants, npc and areaid come from the tech file's rules
gds write $out/gds/$cell.gds

# LEF abstract on oxf_site (site, class and symmetry from the cell's properties)
lef write $out/lef/$cell.lef

# C-only extraction, flat, for a first look at the netlist (signoff extract makes the one
# that is characterised)
extract path $out/ext
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $out/ext -o $out/ext/$cell.spice
quit -noprompt
