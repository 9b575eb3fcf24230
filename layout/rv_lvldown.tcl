# rv_lvldown layout: kit MOS generators in two rows, wired by layout/common_rows.tcl
# Run in build/layout: magic -dnull -noconsole -rcfile KIT.magicrc ../../layout/rv_lvldown.tcl,
# with OUT set to the GDS to write.

source [file join [file dirname [info script]] common_rows.tcl]
cellname create rv_lvldown
load rv_lvldown
units microns
snap internal

# The pull-up and the pull-down are the same device side by side, so rise and fall see the
# same wiring on OUT.
set rows {}

set row {}
lappend row [nmos MIN 1 0.45 1 {D INB G IN S VSS B VSS}]
lappend row [nmos MUP 1 0.45 1 {D VDDD G IN S OUT B VSS}]
lappend row [nmos MDN 1 0.45 1 {D OUT G INB S VSS B VSS}]
lappend rows $row

set row {}
lappend row [pmos MIP 2 0.45 1 {D INB G IN S VDDA B VDDA}]
lappend rows $row

set size [draw_rows rv_lvldown $rows {VDDA VDDD VSS IN OUT}]
puts "rv_lvldown size $size"
save rv_lvldown
gds write $env(OUT)
quit -noprompt
