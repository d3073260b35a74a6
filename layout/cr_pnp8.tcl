# cr_pnp8: the 1:8 pnp pair of the core and Q3 of the curvature branch (ports EA EB EC VSS),
# ten sky130_fd_pr__pnp_05v5_W3p40L3p40.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cr_pnp8.tcl
# 5 x 5 sites at the device's own pitch, where neighbouring collector rings abut into one
# substrate-tap grid. A = Q1 at the centre, B = the eight Q2 around it (common centroid),
# C = Q3, D = dummies, with emitter, base and collector on VSS. Rows from the top:
set map {
  D D C D D
  D B B B D
  D B A B D
  D B B B D
  D D D D D
}
# Q3 takes the dummy site at the middle of the top row, so the array and the Q1/Q2 centroid
# stay where they were. It sits two pitches (12.9 um) from Q1, off the common centroid, and
# that is acceptable (an estimate): a ratio error delta between Q3 and Q1 (IS3 = IS1 (1 +
# delta)) enters VREF as a PTAT term of about 50 mV x delta by hand, 32 mV x delta in an
# ngspice run of the macro (tt, 27 C, code 22: 100 uV in Q3's emitter moves VREF by -124 uV).
# A gradient of 1 % of IS per mm, an assumed figure, makes delta about 0.013 % over the two
# pitches: 4 to 7 uV at VREF, far under the 1 mV of the model's budget and under the random
# mismatch of two such devices. Q1 against the Q2 group, which counts about six times as
# much, stays on the common centroid.
set pitch 6.44 ;# the generator's array step: collector rings abut
set mid 3.35   ;# device centre from its corner
set w 0.8      ;# emitter strap width, metal2, EA, EB and EC alike
set h [expr {$w / 2}]
set top [expr {4 * $pitch + 2 * $mid}]

proc rect {layer x0 y0 x1 y1} {
  box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
  paint $layer
}
# a port: the label on the top end of its strap
proc pin {name layer x0 y0 x1 y1} {
  rect $layer $x0 $y0 $x1 $y1
  rect $layer $x0 [expr {$y1 - 0.3}] $x1 $y1
  label $name c $layer
  port make
}

drc off
cellname rename (UNNAMED) cr_pnp8
load cr_pnp8
edit

set q2 0
set dummy 0
for {set row 0} {$row < 5} {incr row} {
  for {set col 0} {$col < 5} {incr col} {
    set kind [lindex $map [expr {(4 - $row) * 5 + $col}]]
    set x [expr {$col * $pitch}]
    set y [expr {$row * $pitch}]
    set xc [expr {$x + $mid}]
    set yc [expr {$y + $mid}]
    switch $kind {
      A {set name Q1}
      C {set name Q3}
      B {set name Q2[string index abcdefgh $q2]; incr q2}
      D {set name D$dummy; incr dummy}
    }
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
    # base ring to collector ring (VSS)
    rect locali [expr {$x + 0.55}] [expr {$yc - 0.35}] [expr {$x + 1.0}] [expr {$yc + 0.35}]
    if {$kind eq "D"} {
      # dummy: emitter to base
      rect metal1 [expr {$x + 0.95}] [expr {$yc - 0.35}] [expr {$xc - 1.4}] [expr {$yc + 0.35}]
      rect viali [expr {$x + 1.04}] [expr {$yc - 0.2}] [expr {$x + 1.21}] [expr {$yc + 0.2}]
    } else {
      # the same via patch at the centre of each emitter
      rect via1 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    }
  }
}

# Emitter straps, metal2, width w. EB: a ring through the eight Q2, open at the top right,
# where Q1's strap leaves between the emitters of the top row.
set x1 [expr {$pitch + $mid}]
set x2 [expr {2 * $pitch + $mid}]
set x3 [expr {3 * $pitch + $mid}]
set y1 [expr {$pitch + $mid}]
set y2 [expr {2 * $pitch + $mid}]
set y3 [expr {3 * $pitch + $mid}]
rect metal2 [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x3 + $h}] [expr {$y1 + $h}] ;# bottom row
rect metal2 [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y3 + $h}] ;# left column
rect metal2 [expr {$x3 - $h}] [expr {$y1 - $h}] [expr {$x3 + $h}] [expr {$y3 + $h}] ;# right column
rect metal2 [expr {$x1 - $h}] [expr {$y3 - $h}] [expr {$x2 + $h}] [expr {$y3 + $h}] ;# top row, left two
# EA: from Q1 right to the collector rings between the middle and right columns, then up
set xa [expr {3 * $pitch + 0.13}]
rect metal2 [expr {$x2 - $h}] [expr {$y2 - $h}] [expr {$xa + $h}] [expr {$y2 + $h}]
# EC: from Q3, in the middle of the top row, straight up
set y4 [expr {4 * $pitch + $mid}]
# EA, EB and EC leave at the top edge
pin EA metal2 [expr {$xa - $h}] [expr {$y2 - $h}] [expr {$xa + $h}] $top
pin EB metal2 [expr {$x1 - $h}] $y3 [expr {$x1 + $h}] $top
pin EC metal2 [expr {$x2 - $h}] [expr {$y4 - $h}] [expr {$x2 + $h}] $top
# VSS: metal1 on the top collector ring, labelled at its left end, clear of EB, EC and EA
rect viali 0.4 [expr {$top - 0.45}] [expr {$top - 0.4}] [expr {$top - 0.25}]
rect metal1 0.3 [expr {$top - 0.5}] [expr {$top - 0.3}] [expr {$top - 0.2}]
pin VSS metal1 0.3 [expr {$top - 0.5}] 4.0 [expr {$top - 0.2}]

file mkdir build/layout
gds write build/layout/cr_pnp8.gds
quit -noprompt
