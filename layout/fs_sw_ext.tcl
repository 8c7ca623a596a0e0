# fs_sw_ext: Magic extraction of drawn cell $CELL into build/ext/CELL.spice (flat, C only, fingers merged)
set cell $::env(CELL)
set root [pwd]
file mkdir build/ext/$cell
cd build/ext/$cell
gds read $root/build/gds/$cell.gds
load $cell
select top cell
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $cell.spice
# Magic's merge writes M=N alone; the kit scales a device's mismatch by its mult, so give both (as the schematics)
set f [open $cell.spice]
set text [read $f]
close $f
regsub -all { M=([0-9]+)} $text { m=\1 mult=\1} text
set f [open $root/build/ext/$cell.spice w]
puts -nonewline $f $text
close $f
puts "extracted $cell"
quit -noprompt
