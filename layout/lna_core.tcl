# lna_core layout

set kit $::env(PDK_ROOT)/ihp-sg13g2
set out build/layout/lna_core

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Label a net, as a port unless told otherwise
proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$port} { port make }
}

# Place a kit npn13G2 with its emitter centre at (x, 0)
proc unit {name x} {
    box [um $x] 0 [um $x] 0
    getcell npn13G2 child 0 0
    identify $name
}

# Place a generated rppd centred at (x, y), along x when turned, with single
# contacts ('bar 0') because the generator's bar contacts fail CntB.h1
proc resistor {name w l x y {turned 0}} {
    set half_w [expr {$w / 2.0 + 0.56}]
    set half_l [expr {$l / 2.0 + 0.99}]
    if {$turned} {
        box [um [expr {$x - $half_l}]] [um [expr {$y - $half_w}]] [um [expr {$x - $half_l}]] [um [expr {$y - $half_w}]]
    } else {
        box [um [expr {$x - $half_w}]] [um [expr {$y - $half_l}]] [um [expr {$x - $half_w}]] [um [expr {$y - $half_l}]]
    }
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    if {$turned} {
        select cell $name
        rotate 90
        select clear
    }
}

# Read the kit's npn13G2 as drawn, since Magic's own npn gives GDS the deck refuses
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load lna_core -silent
drc off

# Place the row: pair and replicas in the middle, cascodes outside, dummies at the ends
set pitch 7.2
set order {D C C C C C P M P P M P P P P M P P M P C C C C C D}
set names(P) {q1a q1b q1c q1d q1e q1f q1g q1h q1i q1j}
set names(C) {q2a q2b q2c q2d q2e q2f q2g q2h q2i q2j}
set names(M) {qma qmb qmc qmd}
set names(D) {qdl qdr}
foreach kind {P C M D} { set x_of($kind) {} }
set index 0
foreach kind $order {
    set x [expr {$index * $pitch}]
    set count [llength $x_of($kind)]
    unit [lindex $names($kind) $count] $x
    lappend x_of($kind) $x
    incr index
}
set left [lindex $x_of(D) 0]
set right [lindex $x_of(D) 1]
set centre [expr {($left + $right) / 2.0}]
set first_pair [lindex $x_of(P) 0]
set last_pair [lindex $x_of(P) end]
set first_cascode [lindex $x_of(C) 0]
set last_cascode [lindex $x_of(C) end]
set first_replica [lindex $x_of(M) 0]
set last_replica [lindex $x_of(M) end]

# Stack each pair emitter up to TopMetal1, clear of the base below it
foreach x $x_of(P) {
    foreach metal {metal2 metal3 metal4 metal5} {
        rect $metal [expr {$x - 2.8}] -0.85 [expr {$x + 2.8}] 2.2
    }
    foreach via {via2 via3 via4} {
        rect $via [expr {$x - 2.7}] -0.75 [expr {$x + 2.7}] 2.1
    }
    rect via5 [expr {$x - 2.5}] 0.52 [expr {$x + 2.5}] 2.0
}

# Run e1 along the pair on TopMetal1 and TopMetal2 together
rect metal6 [expr {$first_pair - 3.0}] 0.0 [expr {$last_pair + 3.0}] 3.0
rect via6 [expr {$first_pair - 3.0}] 0.0 [expr {$last_pair + 3.0}] 3.0
rect metal7 [expr {$first_pair - 3.0}] -0.5 [expr {$last_pair + 3.0}] 5.0
pin e1 metal7 [expr {$centre - 2.0}] 0.5 [expr {$centre + 2.0}] 4.0

# Bring each pair base down to the b1 bus on TopMetal1
foreach x $x_of(P) {
    rect metal1 [expr {$x - 0.965}] -4.5 [expr {$x + 0.975}] -1.02
    rect via1 [expr {$x - 0.865}] -4.4 [expr {$x + 0.875}] -2.6
    foreach metal {metal2 metal3 metal4 metal5} {
        rect $metal [expr {$x - 1.0}] -6.0 [expr {$x + 1.0}] -2.5
    }
    foreach via {via2 via3 via4} {
        rect $via [expr {$x - 0.9}] -5.9 [expr {$x + 0.9}] -2.6
    }
    rect via5 [expr {$x - 0.9}] -5.9 [expr {$x + 0.9}] -4.32
}
rect metal6 [expr {$first_pair - 1.5}] -8.0 [expr {$last_pair + 1.5}] -4.0
pin b1 metal6 [expr {$centre - 2.0}] -7.5 [expr {$centre + 2.0}] -4.5

# Join pair collectors and cascode emitters on a Metal2 line
foreach x $x_of(P) {
    rect metal1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 3.2
    rect via1 [expr {$x - 0.825}] 2.5 [expr {$x + 0.825}] 3.15
}
foreach x $x_of(C) {
    rect metal2 [expr {$x - 0.925}] -0.77 [expr {$x + 0.925}] 3.2
}
rect metal2 [expr {$first_cascode - 0.925}] 2.45 [expr {$last_cascode + 0.925}] 3.2
pin mid metal2 [expr {$centre - 1.0}] 2.45 [expr {$centre + 1.0}] 3.2 0

# Take cascode collectors up to the c2 line on Metal3
foreach x $x_of(C) {
    rect metal1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 5.0
    rect via1 [expr {$x - 0.825}] 3.7 [expr {$x + 0.825}] 4.9
    rect via2 [expr {$x - 0.825}] 3.7 [expr {$x + 0.825}] 4.9
}
rect metal3 [expr {$first_cascode - 0.925}] 3.6 [expr {$last_cascode + 0.925}] 5.0
pin c2 metal3 [expr {$centre - 1.0}] 3.6 [expr {$centre + 1.0}] 5.0

# Tie cascode bases on Metal3 and feed them through the stopper
foreach x $x_of(C) {
    rect metal1 [expr {$x - 0.965}] -1.6 [expr {$x + 0.975}] -1.02
    rect metal1 [expr {$x - 0.35}] -13.6 [expr {$x + 0.35}] -1.6
    rect via1 [expr {$x - 0.35}] -13.6 [expr {$x + 0.35}] -12.9
    rect via2 [expr {$x - 0.35}] -13.6 [expr {$x + 0.35}] -12.9
}
set stopper_x [expr {$right + 7.5}]
resistor xrb2 2 0.8 $stopper_x -16.5
rect metal2 [expr {$stopper_x - 0.93}] -16.0 [expr {$stopper_x + 0.93}] -12.9
rect via2 [expr {$stopper_x - 0.83}] -13.6 [expr {$stopper_x + 0.83}] -12.9
rect metal3 [expr {$first_cascode - 0.35}] -13.6 [expr {$stopper_x + 0.93}] -12.9
pin b2 metal3 [expr {$centre - 1.0}] -13.6 [expr {$centre + 1.0}] -12.9 0
rect metal2 [expr {$stopper_x - 0.93}] -19.0 [expr {$stopper_x + 0.93}] -17.1
pin vb2 metal2 [expr {$stopper_x - 0.8}] -18.9 [expr {$stopper_x + 0.8}] -18.3

# Feed replica bases from vbm through xrm, drawn straight above the row
set xrm_left [expr {$left - 8.6}]
set xrm_right [expr {$xrm_left + 48.56}]
resistor xrm 0.5 48 [expr {($xrm_left + $xrm_right) / 2.0}] 10.0 1
rect metal2 [expr {$xrm_right - 0.25}] 6.5 [expr {$xrm_right + 0.25}] 10.2
rect metal2 [expr {$xrm_left - 0.25}] -15.5 [expr {$xrm_left + 0.25}] 10.2
rect via1 [expr {$xrm_left - 0.2}] -15.45 [expr {$xrm_left + 0.2}] -14.95
rect metal1 [expr {$xrm_left - 0.25}] -15.5 [expr {$last_replica + 0.2}] -14.9
pin bm metal1 [expr {$centre - 1.0}] -15.5 [expr {$centre + 1.0}] -14.9 0
foreach x $x_of(M) {
    rect metal1 [expr {$x - 0.965}] -14.9 [expr {$x - 0.1}] -1.02
}

# Take replica collectors up to the vbm line on Metal2
foreach x $x_of(M) {
    rect metal1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 7.0
    rect via1 [expr {$x - 0.825}] 6.1 [expr {$x + 0.825}] 6.9
}
rect metal2 [expr {$xrm_right - 0.25}] 6.0 [expr {$last_replica + 1.0}] 7.0
pin vbm metal2 [expr {$centre - 1.0}] 6.0 [expr {$centre + 1.0}] 7.0

# Run replica emitters down to their resistors, and those to gnd
foreach x $x_of(M) name {xrema xremb xremc xremd} net {ema emb emc emd} {
    rect metal2 [expr {$x + 0.1}] -18.4 [expr {$x + 0.925}] -0.78
    pin $net metal2 [expr {$x + 0.1}] -12.0 [expr {$x + 0.925}] -11.0 0
    resistor $name 1 1.45 $x -19.5
    rect metal2 [expr {$x - 0.43}] -23.4 [expr {$x + 0.43}] -20.4
    rect via1 [expr {$x - 0.4}] -23.4 [expr {$x + 0.4}] -22.6
    rect metal1 [expr {$x - 1.0}] -22.5 [expr {$x + 1.0}] -21.2
}

# Short the dummies to gnd
foreach x $x_of(D) {
    rect metal2 [expr {$x - 0.925}] -1.26 [expr {$x + 0.925}] 1.26
    rect via1 [expr {$x - 0.8}] -1.24 [expr {$x + 0.8}] -1.04
    rect via1 [expr {$x - 0.8}] 1.035 [expr {$x + 0.8}] 1.235
    rect metal2 [expr {$x - 0.5}] -23.4 [expr {$x + 0.5}] -1.26
    rect via1 [expr {$x - 0.4}] -23.4 [expr {$x + 0.4}] -22.6
}
rect metal1 [expr {$left - 1.0}] -23.5 [expr {$right + 1.0}] -22.5
pin gnd metal1 [expr {$centre - 1.0}] -23.5 [expr {$centre + 1.0}] -22.5

# Write the GDS
file mkdir [file dirname $out]
gds write $out.gds

# Add EXTBlock over each rppd, which Magic leaves out of its GDS, and drop
# the GDS if that fails so that make stops
set python python3
if {[info exists ::env(PYTHON_EXE)]} { set python $::env(PYTHON_EXE) }
set failed [catch {exec $python -c {
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
resistors = (poly + body).merged().interacting(body)
if resistors.is_empty():
    sys.exit("no rppd found in " + path)
block = resistors.sized(int(round(0.2 / layout.dbu))).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print("EXTBlock added over", resistors.count(), "resistors")
} $out.gds 2>@1} message]
puts $message
if {$failed} {
    file delete $out.gds
    exit 1
}
quit -noprompt
