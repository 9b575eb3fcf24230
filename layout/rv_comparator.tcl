# rv_comparator layout: kit MOS generators in three rows, wired by layout/common_rows.tcl
# Run in build/layout: magic -dnull -noconsole -rcfile KIT.magicrc ../../layout/rv_comparator.tcl,
# with OUT set to the GDS to write.

source [file join [file dirname [info script]] common_rows.tcl]
cellname create rv_comparator
load rv_comparator
units microns
snap internal

# The widths below are per finger. The load quad is eight halves of 2 um fingers in the order
# XA DA XB DB DB XB DA XA, so all four devices share one centroid.
set rows {}

# NMOS: enable, power-down and preset switches, load quad, output pair, inverters
set row {}
lappend row [nmos MENN 0.5 0.45 1 {D ENB G EN S VSS B VSS}]
lappend row [nmos MZA 0.5 0.45 1 {D NA G ENB S VSS B VSS}]
lappend row [nmos MZB 0.5 0.45 1 {D NB G ENB S VSS B VSS}]
lappend row [nmos MZO 0.5 0.45 1 {D O1 G ENB S VSS B VSS}]
lappend row [nmos MPRE 2 0.45 1 {D NA G PRESET S VSS B VSS}]
lappend row [nmos MXA1 2 0.5 2 {D NA G NB S VSS B VSS}]
lappend row [nmos MDA1 2 0.5 1 {D NA G NA S VSS B VSS}]
lappend row [nmos MXB1 2 0.5 2 {D NB G NA S VSS B VSS}]
lappend row [nmos MDB1 2 0.5 1 {D NB G NB S VSS B VSS}]
lappend row [nmos MDB2 2 0.5 1 {D NB G NB S VSS B VSS}]
lappend row [nmos MXB2 2 0.5 2 {D NB G NA S VSS B VSS}]
lappend row [nmos MDA2 2 0.5 1 {D NA G NA S VSS B VSS}]
lappend row [nmos MXA2 2 0.5 2 {D NA G NB S VSS B VSS}]
lappend row [nmos MOB 2 0.5 2 {D PD G NB S VSS B VSS}]
lappend row [nmos MOA 2 0.5 2 {D O1 G NA S VSS B VSS}]
lappend row [nmos MI1N 1 0.45 1 {D O2 G O1 S VSS B VSS}]
lappend row [nmos MI2N 2 0.45 1 {D OUT G O2 S VSS B VSS}]
lappend rows $row

# PMOS: input pair as ABBA halves, output mirror, inverters
set row {}
lappend row [pmos MENP 1 0.45 1 {D ENB G EN S VDDA B VDDA}]
lappend row [pmos M1A 5 0.5 2 {D NA G INP S CT B CT}]
lappend row [pmos M2A 5 0.5 2 {D NB G INN S CT B CT}]
lappend row [pmos M2B 5 0.5 2 {D NB G INN S CT B CT}]
lappend row [pmos M1B 5 0.5 2 {D NA G INP S CT B CT}]
lappend row [pmos MPD 5 0.5 2 {D PD G PD S VDDA B VDDA}]
lappend row [pmos MPO 5 0.5 2 {D O1 G PD S VDDA B VDDA}]
lappend row [pmos MZP 0.5 0.45 1 {D PD G EN S VDDA B VDDA}]
lappend row [pmos MI1P 2 0.45 1 {D O2 G O1 S VDDA B VDDA}]
lappend row [pmos MI2P 2 0.45 2 {D OUT G O2 S VDDA B VDDA}]
lappend rows $row

# PMOS: bias mirror, 5 um fingers in both halves for a clean 1:10 ratio
set row {}
lappend row [pmos MBOFF 1 0.45 1 {D IB G EN S VDDA B VDDA}]
lappend row [pmos MBD 5 2 2 {D IB G IB S VDDA B VDDA}]
lappend row [pmos MTAIL 5 2 20 {D CT G IB S VDDA B VDDA}]
lappend rows $row

set size [draw_rows rv_comparator $rows {VDDA VSS EN IB INP INN PRESET OUT}]
puts "rv_comparator size $size"
save rv_comparator
gds write $env(OUT)
quit -noprompt
