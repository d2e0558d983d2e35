# gt_coarse layout: the coarse-trim bank of unit PMOS branches, their switches, the switch drivers and
# the dump sink (schematic: spice/gt_coarse.spice). Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gt_coarse.tcl
# Writes build/layout/gt_coarse.gds. The kit's generators paint each device flat into the cell (they draw
# at the origin; each device is turned upright and moved to its place); the wiring is drawn here by hand:
# met1 risers from each terminal to horizontal straps (met2), met2 port labels. Coordinates in um.
#
# Floorplan, left to right, every device upright (l vertical), gate contact beside it:
#   XDS (own n-well on dmp, n-tap at its left) | NMOS drivers: XPDIN, NB/NA of the four NANDs, XH0N..XH3N |
#   PMOS drivers (n-well on vdd): XPDIP, XG0PA XG0PB .. XG3PA XG3PB, XH0P..XH3P |
#   the array: 26 unit stacks and a dummy unit at each end, one n-well on vdd
# Top to bottom:
#   T      coarse3 coarse2 coarse1 coarse0 h3 h2 h1 h0 g3 g2 g1 g0 pdb dmp pd ichg   (met2 straps)
#   row    the switches (drain switch S, dump switch D) and every driver, channels on one line
#   units  the unit PMOS w=0.5 l=4 (array only)
#   B      vbp vdd + vss   (met2 straps; n-tap under vdd, p-tap under vss)
#
# Each unit stack is one strip of diffusion: vdd | unit (gate vbp, contact right) | n | S | ichg; the
# unit's drain and the switch's source are one contacted diffusion (the two generators' strips drawn on
# top of each other). The units are turned upright as gt_core turns its comparator references (same size
# w=0.5 l=4, drain up, source down, gate contact right), so that the charge current's unit and the
# references' unit are drawn alike. S has its gate contact on its left, away from the unit's on the
# right: with both on the right, 0.29 um apart, each S gate coupled 64 aF into vbp and a coarse3 step
# kicked vbp by 2.1 mV (coarse_tb at tt on the extraction, against 0.02 mV on the schematic); on the left,
# 15 aF and 0.7 mV. A code unit's dump switch D stands right of S on the same line (clear of the unit's
# gate contact below it), gate contact on its right, its source joined to n by met2.
# Straps: ichg lowest, under pd (static in use); dmp between pd and pdb (both static in use), never beside
# a switching g or h strap: dmp carries only the off units' current and moves slowly, so a strap edge
# beside it (g0 beside dmp: 6.8 fF) kicked it by 0.3 V, and its slow return coupled into ichg (coarse_tb,
# odd codes: the current settled only after 4 us).
#
# Matching: the 26 units at one pitch, 2.9 um, in the order (B = base, 0..3 = code branch)
#   B 3 2 B 3 1 B 3 B 2 3 B 0 | B B 3 2 B 3 B 1 3 B 2 3 B
# mirror-symmetric about the centre for every group of an even count; the base's 11th unit and the
# code0 unit take the two middle places (a count of 11 and of 1 can't both be centred on 26 places:
# their centroids lie 0.5/11 pitch and 0.5 pitch off the centre). The spread of each group's places
# about the centre is near that of the whole row (mean square distance, in pitches: base 56.6, code3
# 60.3, code2 61.3, code1 56.3, the row 56.3), so a bow across the row moves the groups alike too. A
# dummy unit (gate, source and drain on vdd) at each end gives the end units the same neighbours.

# --- device sizes (um): one edit each, as in spice/gt_coarse.spice
set U   {0.5 4}      ;# unit PMOS, the bias mirror's and gt_core's reference unit
set SW  {0.5 0.35}   ;# drain switch S and dump switch D
set DN  {0.42 0.15}  ;# NMOS of the drivers
set DP  {0.42 0.35}  ;# PMOS of the drivers
set DS  {1 0.5}      ;# dump sink XDS
# the array's order of the 26 units (B base, 0..3 code branch), a dummy (X) at each end
set ORDER {X B 3 2 B 3 1 B 3 B 2 3 B 0 B B 3 2 B 3 B 1 3 B 2 3 B X}

set P 0.7            ;# strap pitch (0.4 wide met2, 0.3 apart)
set PX 2.9           ;# unit pitch
set XD 1.1           ;# dump switch D right of the drain switch S
set OX 20            ;# the cell lies right of x = OX, clear of the generators' origin

proc u {v} { format %.3fum [expr {round($v*200)/200.0}] }
proc r {layer x0 y0 x1 y1} {
    global OX
    box values [u [expr {$x0+$OX}]] [u $y0] [u [expr {$x1+$OX}]] [u $y1]
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# move what the generator drew in the box (hw, hh) round the origin by (x, y)
proc place {hw hh x y} {
    global OX
    box values [u -$hw] [u -$hh] [u $hw] [u $hh]
    select area
    move e [u [expr {$x+$OX}]]
    if {$y < 0} { move s [u [expr {-$y}]] } else { move n [u $y] }
    select clear
}
# a stack of straps: S(name) = {net y net y ...}, first strap at y0, going down; "+d" widens a gap by d
proc stack {name y0 nets} {
    global S P
    set S($name) {}
    foreach n $nets {
        if {[string index $n 0] eq "+"} { set y0 [expr {$y0 - [string range $n 1 end]}]; continue }
        lappend S($name) $n $y0
        set y0 [expr {$y0 - $P}]
    }
    return [expr {$y0 + $P}]
}
proc sy {st net} { global S; lindex $S($st) [expr {[lsearch $S($st) $net] + 1}] }
# riser of met1 from (x, y) to the strap of net in stack st, with its via1; the strap is drawn from its
# first riser to its last (LX, RX)
proc rise {st net x y} {
    global RIS RX LX
    set ys [sy $st $net]
    set k $st,$net
    if {![info exists RX($k)] || $RX($k) < $x} { set RX($k) $x }
    if {![info exists LX($k)] || $LX($k) > $x} { set LX($k) $x }
    set y0 [expr {min($y, $ys-0.2)}]
    set y1 [expr {max($y, $ys+0.2)}]
    lappend RIS [list $x $y0 $y1 $net]
    r metal1 [expr {$x-0.115}] $y0 [expr {$x+0.115}] $y1
    sq metal1 $x $ys 0.18
    sq metal2 $x $ys 0.2
    sq via1 $x $ys 0.13
}
# one device upright (l vertical), channel centred at (x, yc), gate contact on side r or l; top, bot,
# gate = {stack net} of the top strip, the bottom strip and the gate contact, or - (joined here by hand)
proc up {t x yc wl side top bot gate} {
    lassign $wl w l
    set off [expr {$t eq "n" ? 0.155 : 0.18}]
    set pg [expr {$t eq "n" ? 0.275 : 0.32}]
    set right [expr {$side eq "r"}]
    set f sky130::sky130_fd_pr__${t}fet_01v8
    ${f}_draw [dict merge [${f}_defaults] [list w $w l $l guard 0 topc $right botc [expr {!$right}]]]
    box values [u [expr {-$l/2.0 - 1}]] [u [expr {-$w/2.0 - 1.5}]] [u [expr {$l/2.0 + 1}]] [u [expr {$w/2.0 + 1.5}]]
    select area
    clockwise 90 -origin
    select clear
    place [expr {$w/2.0 + 1.5}] [expr {$l/2.0 + 1}] [expr {$right ? $x + $off : $x - $off}] $yc
    set ys [expr {$l/2.0 + 0.145}]
    if {$top ne "-"} { rise {*}$top $x [expr {$yc + $ys}] }
    if {$bot ne "-"} { rise {*}$bot $x [expr {$yc - $ys}] }
    set xg [expr {$right ? $x + $w/2.0 + $pg : $x - $w/2.0 - $pg}]
    if {$gate ne "-"} { rise {*}$gate $xg $yc }
}

load gt_coarse -silent
drc off

# --- vertical plan
set yT [stack T 0 {coarse3 coarse2 coarse1 coarse0 h3 h2 h1 h0 g3 g2 g1 g0 pdb dmp pd ichg}]
set yc [expr {$yT - 0.9}]                                   ;# channels of the switches and drivers
set lu [lindex $U 1]
set ls [lindex $SW 1]
set ycU [expr {$yc - $ls/2.0 - 0.29 - $lu/2.0}]              ;# unit channel: its drain strip is S's source
set yB [expr {$ycU - $lu/2.0 - 0.29 - 0.6}]
stack B $yB {vbp vdd +0.4 vss}

# --- dump sink XDS: source (top) and n-well on dmp, drain and gate on vss; its n-tap left of it
set x 1.0
up p [expr {$x + 1.0}] $yc $DS r {T dmp} {B vss} {B vss}
set xds [expr {$x + 1.0}]
r nsd [expr {$x-0.21}] [expr {$yc-0.3}] [expr {$x+0.21}] [expr {$yc+0.3}]
sq nsc $x $yc 0.085
r locali [expr {$x-0.085}] [expr {$yc-0.2}] [expr {$x+0.085}] [expr {$yc+0.2}]
sq mcon $x $yc 0.085
sq metal1 $x $yc 0.18
rise T dmp $x $yc
r nwell [expr {$x-0.5}] [expr {$yc-0.75}] [expr {$xds + 0.5 + 0.8}] [expr {$yc+0.75}]

# --- NMOS drivers: pd inverter, the NANDs' series pairs (NB left, gate contact left; NA right), the
# --- dump-switch drivers; outputs up into T, sources down to vss
set wn [lindex $DN 0]
set ln [lindex $DN 1]
set x [expr {$xds + 0.5 + 0.8 + 1.6}]
set xN0 [expr {$x - 0.6}]
up n $x $yc $DN r {T pdb} {B vss} {T pd}
foreach i {0 1 2 3} {
    set xb [expr {$x + 1.6}]
    set xa [expr {$xb + 1.02}]
    up n $xb $yc $DN l - {B vss} {T pdb}
    up n $xa $yc $DN r [list T g$i] - [list T coarse$i]
    # gn_i: NB's top strip to NA's bottom strip by met1 in the gap between them
    set xm [expr {($xa + $xb)/2.0}]
    set yt [expr {$yc + $ln/2.0 + 0.145}]
    set yb [expr {$yc - $ln/2.0 - 0.145}]
    r metal1 [expr {$xb-0.21}] [expr {$yt-0.115}] [expr {$xm+0.115}] [expr {$yt+0.115}]
    r metal1 [expr {$xm-0.115}] [expr {$yb-0.115}] [expr {$xm+0.115}] [expr {$yt+0.115}]
    r metal1 [expr {$xm-0.115}] [expr {$yb-0.115}] [expr {$xa+0.21}] [expr {$yb+0.115}]
    set x $xa
}
foreach i {0 1 2 3} {
    set x [expr {$x + 1.6}]
    up n $x $yc $DN r [list T h$i] {B vss} [list T g$i]
}
set xN1 [expr {$x + 1.0}]

# --- PMOS drivers in the n-well of the array
set x [expr {$xN1 + 0.34 + 0.18 + 0.6}]
set xW0 [expr {$x - 0.21 - 0.5}]
up p $x $yc $DP r {T pdb} {B vdd} {T pd}
foreach i {0 1 2 3} {
    set x [expr {$x + 1.6}]
    up p $x $yc $DP r [list T g$i] {B vdd} [list T coarse$i]
    set x [expr {$x + 1.6}]
    up p $x $yc $DP r [list T g$i] {B vdd} {T pdb}
}
foreach i {0 1 2 3} {
    set x [expr {$x + 1.6}]
    up p $x $yc $DP r [list T h$i] {B vdd} [list T g$i]
}

# --- the array: unit stacks at pitch PX; code units with their dump switch XD right of S
set xA0 [expr {$x + 3.0}]
set col 0
foreach k $ORDER {
    set x [expr {$xA0 + $col*$PX}]
    if {$k eq "X"} {
        # dummy unit: gate, source and drain on vdd (drain strip to source strip by met1 on its left)
        up p $x $ycU $U r - {B vdd} {B vdd}
        set yt [expr {$ycU + $lu/2.0 + 0.145}]
        set yb [expr {$ycU - $lu/2.0 - 0.145}]
        r metal1 [expr {$x-0.6}] [expr {$yb-0.115}] [expr {$x-0.37}] [expr {$yt+0.115}]
        r metal1 [expr {$x-0.6}] [expr {$yt-0.115}] $x [expr {$yt+0.115}]
        r metal1 [expr {$x-0.6}] [expr {$yb-0.115}] $x [expr {$yb+0.115}]
    } else {
        up p $x $ycU $U r - {B vdd} {B vbp}
        if {$k eq "B"} {
            up p $x $yc $SW l {T ichg} - {T pd}
        } else {
            up p $x $yc $SW l {T ichg} - [list T g$k]
            up p [expr {$x + $XD}] $yc $SW r {T dmp} - [list T h$k]
            # n: S's source strip (the unit's drain) to D's source strip by met2
            set yn [expr {$yc - $ls/2.0 - 0.145}]
            foreach xv [list $x [expr {$x + $XD}]] { sq metal1 $xv $yn 0.18; sq via1 $xv $yn 0.13 }
            r metal2 [expr {$x-0.2}] [expr {$yn-0.2}] [expr {$x+$XD+0.2}] [expr {$yn+0.2}]
        }
    }
    incr col
}
set xEnd [expr {$x + 1.5}]

# --- straps: vdd and vss across the cell, the others from their first riser to their last
foreach st {T B} {
    foreach {n ys} $S($st) {
        set k $st,$n
        if {$n in {vdd vss}} { set LX($k) 0.4; set RX($k) [expr {$xEnd - 0.4}] }
        if {![info exists RX($k)]} { continue }
        r metal2 [expr {$LX($k) - 0.4}] [expr {$ys-0.2}] [expr {$RX($k) + 0.4}] [expr {$ys+0.2}]
    }
}

# --- taps and wells: p-tap under vss across the cell, n-tap under vdd along the n-well (PMOS drivers
# --- and array), each joined to its strap at several points between risers
proc tap {kind ys x0 x1} {
    global RIS
    r ${kind}d $x0 [expr {$ys-0.21}] $x1 [expr {$ys+0.21}]
    r ${kind}c [expr {$x0+0.12}] [expr {$ys-0.085}] [expr {$x1-0.12}] [expr {$ys+0.085}]
    r locali [expr {$x0+0.04}] [expr {$ys-0.085}] [expr {$x1-0.04}] [expr {$ys+0.085}]
    # contacts to the strap where no riser of another net passes
    for {set xc [expr {$x0 + 0.4}]} {$xc < $x1 - 0.3} {set xc [expr {$xc + 0.1}]} {
        set free 1
        foreach a $RIS {
            lassign $a xa a0 a1
            if {abs($xa - $xc) < 0.5 && $a0 < $ys + 0.35 && $a1 > $ys - 0.35} { set free 0; break }
        }
        if {!$free} { continue }
        sq mcon $xc $ys 0.085
        sq metal1 $xc $ys 0.18
        sq via1 $xc $ys 0.13
        set xc [expr {$xc + 4.0}]
    }
}
set yvdd [sy B vdd]
set yvss [sy B vss]
set xW1 [expr {$xEnd - 0.3}]
tap ps $yvss 0.3 [expr {$xEnd - 0.3}]
tap ns $yvdd [expr {$xW0 + 0.4}] [expr {$xW1 - 0.4}]
r nwell $xW0 [expr {$yvdd - 0.45}] $xW1 [expr {$yc + 1.0}]

# --- no two risers of different nets may touch (they are drawn blind to each other)
foreach a $RIS {
    foreach b $RIS {
        lassign $a xa a0 a1 na
        lassign $b xb b0 b1 nb
        if {$na ne $nb && abs($xa-$xb) < 0.45 && $a0 < $b1 + 0.14 && $b0 < $a1 + 0.14} {
            error "risers of $na and $nb collide at x = $xa, $xb"
        }
    }
}

# --- ports: labels on the straps (met2) at their left ends
set i 0
foreach {n st} {vdd B vss B pd T vbp B coarse0 T coarse1 T coarse2 T coarse3 T ichg T} {
    incr i
    set y [sy $st $n]
    set x [expr {$LX($st,$n) - 0.2}]
    r metal2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $n c metal2
    port make $i
}

file mkdir build/layout
gds write build/layout/gt_coarse.gds
quit -noprompt
