# gt_tcap: the two MIM timing capacitors C1, C2 with their steering and discharge switches
# (schematic: spice/gt_tcap.spice). Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gt_tcap.tcl
# Writes build/layout/gt_tcap.gds. Coordinates in um.
#
# Floorplan, mirror-symmetric about x = 0 (C1 and its switches left, C2 and its switches right):
#   C1 | C2            the MIMs side by side; C2 is C1 flipped, so each plate has the same neighbours
#   ptap guard ring    (vss) around the switch row, under the gap between the plates
#     MD1 MS1 | MS2 MD2   steering PMOS in one n-well on ichg with its tap at x = 0
#   vdd rail           (no device here uses vdd; the rail carries it past the cell)
# The generator contacts the top plate (capm) by a met4 strip along its east edge (ccov -2: a strip 0.44
# um wide, not the whole plate; see below) and brings the bottom plate (met3) up to a met4 strip beyond it.
# Each strip ends in a met4 tongue on a via stack just below the plate: the top-plate strip's stack runs
# down on met2 to the drains of its switches (the timing node), the bottom-plate strip's to the guard
# ring (vss).
# Why a strip: Magic's sky130A extraction counts met4 over met3 under the MIM (84 aF/um2 and 71 aF/um of
# edge) as wiring capacitance on top of the kit's MIM model, although the capm between them is the top
# plate itself: 47 fF on each timing node with the plate covered (4.7% of C), about 4 fF with the strip.
# At 31 kHz the plate's series resistance through a strip does not matter. Everything but the generated devices is painted by `m`, which paints a rectangle and its
# mirror image, so the two halves are drawn alike.

set out build/layout
file mkdir $out
load gt_tcap

# one rectangle of layer at x1 y1 x2 y2 (um)
proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# the rectangle on the left (x < 0) and its mirror image on the right
proc m {layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    r $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
# a kit device as a subcell, centred on cx cy; flip = 1 mirrors it left to right
proc dev {gen name cx cy params {flip 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$params
    if {$flip} { sideways }
    # box values reads in internal units (200 a um)
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 400.0}]
    set dy [expr {$cy - ($y1 + $y2) / 400.0}]
    move e ${dx}um
    move n ${dy}um
    select clear
}
# a port label on layer at the centre of x1 y1 x2 y2
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# --- devices (sizes as in the schematic)
set mim {w 22.35 l 22.35 ccov -2}
set ps  {w 1 l 0.5 nf 1 guard 0}
set nd  {w 0.42 l 1 nf 1 guard 0}
# C1, C2: top plate (capm under met4) on the timing node, bottom plate (met3) on vss; the generator puts
# the bottom plate's contact on the east, so C2 is flipped and both contacts face the gap between them
set xm 12.605
set ym 14.5
dev sky130_fd_pr__cap_mim_m3_1 xc1 -$xm $ym $mim
dev sky130_fd_pr__cap_mim_m3_1 xc2  $xm $ym $mim 1
# steering PMOS (source on the inner side, to the n-tap) and discharge NMOS (source on the outer side)
dev sky130_fd_pr__pfet_01v8 xms1 -1.6 0 $ps
dev sky130_fd_pr__pfet_01v8 xms2  1.6 0 $ps
dev sky130_fd_pr__nfet_01v8 xmd1 -3.6 0 $nd
dev sky130_fd_pr__nfet_01v8 xmd2  3.6 0 $nd

# --- steering pair's n-well, tied to ichg by a tap at x = 0
r nwell -2.32 -1.0 2.32 1.0
r nsubdiff -0.35 -0.5 0.35 0.5
r nsc -0.085 -0.3 0.085 0.3
r li -0.17 -0.38 0.17 0.38
r mcon -0.085 -0.3 0.085 0.3
# ichg: both sources and the tap
r m1 -1.32 -0.3 1.32 0.3

# --- timing nodes: drains of MD1 and MS1, via1, met2 up to the stack under C1's top-plate strip, whose
# met4 tongue joins the strip (met4 over mimcc at the plate's east edge)
m m1 -3.07 -0.21 -1.88 0.21
m m1 -2.74 -0.2 -2.37 0.2
m via1 -2.705 -0.145 -2.405 0.145
m m2 -2.74 -0.2 -2.37 1.7
m m3 -3.3 1.1 -2.31 1.95
m via2 -2.705 1.25 -2.405 1.6
m via3 -3.25 1.2 -2.9 1.85
m m4 -3.3 1.15 -2.355 3.7

# --- gates: q to MD1 and MS1 by their bottom gate contacts, below the row, away from c1's via stack
# (qb mirrored)
m m1 -3.8 -1.3 -3.5 -0.37
m m1 -3.8 -1.3 -1.37 -1.0
m m1 -1.83 -1.3 -1.37 -0.705

# --- vss: guard ring of substrate taps around the switch row
set gx 6.2
foreach {x1 y1 x2 y2} [list -$gx 1.6 $gx 2.2  -$gx -2.4 $gx -1.8  -$gx -2.4 [expr {-$gx + 0.6}] 2.2 \
                           [expr {$gx - 0.6}] -2.4 $gx 2.2] {
    r psubdiff $x1 $y1 $x2 $y2
    r li [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    r psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    r mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    r m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}
# MD1's source to the ring
m m1 -5.7 -0.15 -4.13 0.15
# bottom plates: from the generator's contact strip (met4, at the plate's east edge beyond the top-plate
# strip) down a stack to the ring's top side
m m4 -1.1 1.15 -0.45 3.4
m m3 -1.15 0.8 -0.4 1.95
m via3 -0.96 1.5 -0.59 1.87
m via2 -0.93 0.9 -0.63 1.2
m m2 -1.0 0.8 -0.55 2.15
m via1 -0.93 1.75 -0.63 2.05

# --- vdd rail
r m1 -24.71 -3.4 24.71 -2.9

# --- ports
pin vdd  m1 -1 -3.4 1 -2.9
pin vss  m1 -1 1.65 1 2.15
pin ichg m1 -0.3 -0.3 0.3 0.3
pin q    m1 -3.0 -1.3 -2.0 -1.0
pin qb   m1 2.0 -1.3 3.0 -1.0
pin c1   m2 -2.74 0.2 -2.37 0.5
pin c2   m2 2.37 0.2 2.74 0.5

gds write $out/gt_tcap.gds
quit -noprompt
