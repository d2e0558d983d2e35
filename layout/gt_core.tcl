# gt_core layout: the matched trio, the comparator references, clamps, cross pair and presets.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gt_core.tcl
# Writes build/layout/gt_core.gds. The kit's generators paint each device flat into the cell (they draw at
# the origin; each device is moved to its place); the wiring is drawn here by hand: met1 risers from each
# terminal to horizontal met2 straps, met3 trunks at the left edge join the straps of a net, met2/met3 port
# labels.
#
# Floorplan, top to bottom (each strap stack listed top to bottom; _ = a wider gap):
#   Ttop   vss pre                                  gates of MRC1, MRC2
#   row T  MRC1 MRC2 (empty c1, c2 in pd), near the trunks: a short pre strap
#   T0     vss c2 vss c1 vss                        sense gates only: c1/c2 never run beside rtop or nref
#   trio   MPR MC2 MX1 MX2 MC1 | D A B C C B A A B C C B A D   (A = MN4, B = MN1, C = MN9, D = dummy),
#          one w=2 l=2 finger each; A, C, D gate contacts above, B (MN1) and the latch devices' gate
#          contacts below, every drain below
#   S1     vss rtop vss nref vss pre pd pdb vss _ vclk _ vss _ vclkb _ vss   shields between the signals;
#          vclk and vclkb nearest the reference row, whose 24 drain risers are then short
#   row P  the 24 reference units turned upright (l vertical, 1.45 um apart), drains up into S1:
#          PR1/PR2 as A B B A A B B A A B B A B A A B B A A B B A A B (centroids at the centre, one
#          row end each), each drain riser clear of the trio's drain risers
#   row L  MIP MPC (in the n-well) MIN MCLP MNR right of row P, gates up into S1
#   S2     vdd vbp vss pre pdb vdd                  CPO (MIM) right of row L, over its pre and vdd straps
# The latch outputs' wiring is kept short (the comparator delay is their charge moved by I_R): the latch
# devices sit in the trio row and the references right under it, so vclk and vclkb are one strap each.
# vclk and vclkb risers cross the rtop and nref straps about equally often (8 and 9 times), in opposite
# phase, so their kicks on the bias reference mostly cancel.

# --- device sizes (um): one edit each, as in spice/gt_core.spice
set T   {2 2}        ;# trio unit MN1/MN4/MN9 and dummies (w l)
set PR  {0.5 4}      ;# comparator reference unit, 12 per comparator
set MC  {0.5 2}      ;# clamps MC1, MC2
set MX  {1.5 0.5}    ;# cross pair MX1, MX2
set MIN {0.42 0.5}   ;# pd inverter, nmos
set MIP {0.42 0.5}   ;# pd inverter, pmos
set MPC {0.42 0.5}
set MNR {1 2}
set MCLP {0.42 1}
set MPR {0.42 0.5}
set MRC {0.42 1}     ;# MRC1, MRC2
set CPO 3.5          ;# MIM side

set P 0.7            ;# strap pitch (0.4 wide met2, 0.3 apart)
set TRUNKS {vss vdd pre pd pdb vbp}
set XD0 7.6          ;# left end of the device rows (the trunks and tap vias lie to its left)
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
# a stack of straps: S(name) = {net y net y ...}, first strap at y0, going down; "_" widens a gap
proc stack {name y0 nets} {
    global S P
    set S($name) {}
    foreach n $nets {
        if {$n eq "_"} { set y0 [expr {$y0 - $P/2.0}]; continue }
        lappend S($name) $n $y0
        set y0 [expr {$y0 - $P}]
    }
    return [expr {$y0 + $P}]
}
proc sy {st net} { global S; lindex $S($st) [expr {[lsearch $S($st) $net] + 1}] }
# riser of met1 from (x, y) to the nearest strap of net in stack st, with its via1; the strap is drawn
# as far as its furthest riser (RX)
proc rise {st net x y {wr 0.23}} {
    global S RIS RX
    set best {}
    foreach {n ys} $S($st) {
        if {$n eq $net && ($best eq {} || abs($ys-$y) < abs($best-$y))} { set best $ys }
    }
    if {$best eq {}} { error "no $net in $st" }
    lappend RIS [list $x [expr {min($y, $best-0.2)}] [expr {max($y, $best+0.2)}] $net]
    reach $st $best $x
    r metal1 [expr {$x-$wr/2}] [expr {min($y, $best-0.2)}] [expr {$x+$wr/2}] [expr {max($y, $best+0.2)}]
    sq metal1 $x $best 0.18
    sq metal2 $x $best 0.2
    sq via1 $x $best 0.13
}
proc reach {st ys x} {
    global RX LX
    if {![info exists RX($st,$ys)] || $RX($st,$ys) < $x} { set RX($st,$ys) $x }
    if {![info exists LX($st,$ys)] || $LX($st,$ys) > $x} { set LX($st,$ys) $x }
}
# one device: kit generator, channel centred at (x, yc), gate contact on side t or b;
# g, s, d = {stack net} of each terminal; a drain stack "jog:ST" leaves the strip on met2 first, past
# the gate contact on the same side
proc mos {t x yc wl side g s d} {
    global RIS
    lassign $wl w l
    set off [expr {$t eq "n" ? 0.155 : 0.18}]
    set top [expr {$side eq "t"}]
    set f sky130::sky130_fd_pr__${t}fet_01v8
    ${f}_draw [dict merge [${f}_defaults] [list w $w l $l guard 0 topc $top botc [expr {!$top}]]]
    place [expr {$l/2.0 + 1}] [expr {$w/2.0 + 1.5}] $x [expr {$top ? $yc+$off : $yc-$off}]
    set pg [expr {($t eq "n" ? 0.275 : 0.32) + $w/2.0}]
    rise {*}$g $x [expr {$top ? $yc+$pg : $yc-$pg}]
    set xd [expr {$x + $l/2.0 + 0.145}]
    rise {*}$s [expr {$x - $l/2.0 - 0.145}] $yc
    lassign $d st net
    if {[string match jog:* $st]} {
        set yj [expr {$yc - $w/2.0 - 0.75}]
        set xj [expr {max($xd, $x + 0.5)}]
        r metal1 [expr {$xd-0.18}] [expr {$yc-0.2}] [expr {$xd+0.18}] [expr {$yc+0.2}]
        sq via1 $xd $yc 0.13
        r metal2 [expr {$xd-0.2}] [expr {$yj-0.2}] [expr {$xj+0.2}] [expr {$yc+0.2}]
        r metal1 [expr {$xj-0.18}] [expr {$yj-0.2}] [expr {$xj+0.18}] [expr {$yj+0.2}]
        sq via1 $xj $yj 0.13
        lappend RIS [list $xd [expr {$yc-0.2}] [expr {$yc+0.2}] $net]
        rise [string range $st 4 end] $net $xj [expr {$yj+0.2}]
    } else { rise $st $net $xd $yc }
}
# a reference unit turned upright: channel centred at (x, yc), drain strip on top (riser up into st),
# source strip below (riser down to vdd in sb), gate contact on the right (riser down to vbp in sb)
proc pmosr {x yc wl st net sb} {
    global RIS
    lassign $wl w l
    sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
        [list w $w l $l guard 0 topc 1 botc 0]]
    box values [u [expr {-$l/2.0 - 1}]] [u [expr {-$w/2.0 - 1.5}]] [u [expr {$l/2.0 + 1}]] [u [expr {$w/2.0 + 1.5}]]
    select area
    clockwise 90 -origin
    select clear
    place [expr {$w/2.0 + 1.5}] [expr {$l/2.0 + 1}] [expr {$x + 0.18}] $yc
    set ys [expr {$l/2.0 + 0.145}]
    rise $st $net $x [expr {$yc + $ys}]
    rise $sb vdd $x [expr {$yc - $ys}]
    rise $sb vbp [expr {$x + $w/2.0 + 0.32}] $yc 0.23
}
# x centres of a row of devices of lengths ls, gap between neighbours' risers
proc row {x ls gap} {
    set xs {}
    foreach l $ls { set x [expr {$x + $l/2.0}]; lappend xs $x; set x [expr {$x + $l/2.0 + $gap + 0.65}] }
    return $xs
}
# tap strip (psd/psc or nsd/nsc, li) under the strap of net in stack st, joined to it at its left end
proc tap {kind st net x1 {x0 {}}} {
    global XD0
    set ys [sy $st $net]
    if {$x0 eq {}} { set x0 [expr {$XD0 - 1.0}] }
    r ${kind}d $x0 [expr {$ys-0.21}] $x1 [expr {$ys+0.21}]
    r ${kind}c [expr {$x0+0.12}] [expr {$ys-0.085}] [expr {$x1-0.12}] [expr {$ys+0.085}]
    r locali [expr {$x0+0.04}] [expr {$ys-0.085}] [expr {$x1-0.04}] [expr {$ys+0.085}]
    sq mcon [expr {$x0+0.4}] $ys 0.085
    sq metal1 [expr {$x0+0.4}] $ys 0.18
    sq via1 [expr {$x0+0.4}] $ys 0.13
}
# straps of a stack: vss and vdd (shields) from their trunk to x1, the others from their trunk (or their
# first riser) to their last riser; the latch outputs 0.2 um wide (their vias have pads); via2 onto a trunk
proc straps {st xl x1} {
    global S TRUNKS TY RX LX
    foreach {n ys} $S($st) {
        set xe $x1
        if {$n ni {vss vdd} && [info exists RX($st,$ys)]} { set xe [expr {$RX($st,$ys) + 0.4}] }
        set h [expr {$n in {vclk vclkb} ? 0.1 : 0.2}]
        set i [lsearch $TRUNKS $n]
        if {$i < 0} { r metal2 [expr {$LX($st,$ys) - 0.4}] [expr {$ys-$h}] $xe [expr {$ys+$h}]; continue }
        set xt [expr {0.3 + 0.8*$i}]
        r metal2 [expr {$xt-0.2}] [expr {$ys-0.2}] $xe [expr {$ys+0.2}]
        sq via2 $xt $ys 0.14
        lappend TY($n) $ys
    }
}

load gt_core -silent
drc off

# --- vertical plan
set y [stack Ttop 0 {vss pre}]
set ycT [expr {$y - 0.9 - [lindex $MRC 0]/2.0}]
set y [stack T0 [expr {$ycT - [lindex $MRC 0]/2.0 - 0.9}] {vss c2 vss c1 vss}]
set ycTrio [expr {$y - 0.9 - [lindex $T 0]/2.0}]
set y [stack S1 [expr {$ycTrio - [lindex $T 0]/2.0 - 1.35}] \
    {vss rtop vss nref vss pre pd pdb vss _ vclk _ vss _ vclkb _ vss}]
set topL [expr {$y - 0.9}]
set ycP [expr {$topL - [lindex $PR 1]/2.0 - 0.29}]
set y [stack S2 [expr {$ycP - [lindex $PR 1]/2.0 - 0.29 - 0.9}] {vdd vbp vss pre pdb vdd}]

# --- trio row, the latch devices at its left end (gate contacts below, drains jog past them)
set latch [list \
    $MPR {S1 pre} {jog:S1 vclkb}     $MC {S1 vclkb} {jog:S1 vclkb}    $MX {S1 vclkb} {jog:S1 vclk} \
    $MX {S1 vclk} {jog:S1 vclkb}     $MC {S1 vclk} {jog:S1 vclk}]
set ls {}
foreach {wl g d} $latch { lappend ls [lindex $wl 1] }
set xs [row [expr {$XD0 + 0.3}] $ls 0.45]
foreach {wl g d} $latch x $xs { mos n $x $ycTrio $wl b $g {T0 vss} $d }
set lT [lindex $T 1]
set xT [row [expr {[lindex $xs end] + [lindex $ls end]/2.0 + 1.2}] [lrepeat 14 $lT] 0.25]
foreach k {D A B C C B A A B C C B A D} x $xT {
    switch $k {
        A { mos n $x $ycTrio $T t {T0 c1} {S1 vss} {S1 vclk} }
        C { mos n $x $ycTrio $T t {T0 c2} {S1 vss} {S1 vclkb} }
        B { mos n $x $ycTrio $T b {S1 rtop} {T0 vss} {jog:S1 nref} }
        D { mos n $x $ycTrio $T t {T0 vss} {S1 vss} {S1 vss} }
    }
}
set xTrioEnd [expr {[lindex $xT end] + $lT/2.0 + 0.6}]

# --- row T: MRC1, MRC2 above the latch devices, near the pre trunk
set xs [row [expr {$XD0 + 0.3}] [list [lindex $MRC 1] [lindex $MRC 1]] 0.3]
mos n [lindex $xs 0] $ycT $MRC t {Ttop pre} {T0 vss} {T0 c1}
mos n [lindex $xs 1] $ycT $MRC t {Ttop pre} {T0 vss} {T0 c2}

# --- row P: the reference units at half the trio's pitch, 0.6 um right of its finger centres (their
# --- drain risers then keep 0.5 um from the trio's, which lie 1.145 um right of the centres)
set pitchP [expr {([lindex $xT 1] - [lindex $xT 0])/2.0}]
set j 0
foreach k {A B B A A B B A A B B A B A A B B A A B B A A B} {
    set xp [expr {[lindex $xT 0] + 0.6 + $j*$pitchP}]
    pmosr $xp $ycP $PR S1 [expr {$k eq "A" ? "vclk" : "vclkb"}] S2
    incr j
}
set xPEnd [expr {$xp + [lindex $PR 0]/2.0 + 0.9}]

# --- row L right of row P, from the trio's last finger centre on (clear of the trio's risers): gates up
# --- into S1, sources and drains down into S2; MIP, MPC in the n-well
set devL [list p $MIP {S1 pd} {S2 vdd} {S2 pdb}    p $MPC {S1 pdb} {S2 vdd} {S2 pre} \
               n $MIN {S1 pd} {S2 vss} {S2 pdb}    n $MCLP {S1 vss} {S2 pre} {S2 vdd} \
               n $MNR {S1 rtop} {S2 vss} {S2 pre}]
set xs [row [expr {max($xPEnd + 0.3, [lindex $xT end] - [lindex $MIP 1]/2.0)}] [list [lindex $MIP 1] [lindex $MPC 1]] 0.6]
set xW1 [expr {[lindex $xs 1] + [lindex $MPC 1]/2.0 + 0.6}]   ;# right edge of the n-well
set xNL0 [expr {$xW1 + 0.4}]
set xs [concat $xs [row [expr {$xNL0 + 0.3}] [list [lindex $MIN 1] [lindex $MCLP 1] [lindex $MNR 1]] 0.6]]
foreach {t wl g s d} $devL x $xs { mos $t $x [expr {$topL - [lindex $wl 0]/2.0}] $wl t $g $s $d }
set xLEnd [expr {[lindex $xs end] + [lindex $MNR 1]/2.0 + 0.6}]

# --- CPO right of row L: top plate (pre) out on met4 to a met3 island on the pre strap of S2, bottom
# --- plate (met3, vdd) onto the lower vdd strap of S2; the island keeps 1.34 um from the plates
set ypre [sy S2 pre]
set yvdd [lindex $S(S2) end]
set xc [expr {$xLEnd + $CPO/2.0 + 3.5}]
set yc [expr {($ypre + $yvdd)/2.0}]
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $CPO l $CPO]]
property FIXED_BBOX ""
place [expr {$CPO/2.0 + 2}] [expr {$CPO/2.0 + 1}] $xc $yc
set xm [expr {$xc - $CPO/2.0 - 0.93}]   ;# left edge of the bottom plate
r metal4 [expr {$xm-2.05}] [expr {$ypre-0.25}] [expr {$xm+0.48}] [expr {$ypre+0.25}]
sq via3 [expr {$xm-1.8}] $ypre 0.16
r metal3 [expr {$xm-2.7}] [expr {$ypre-0.2}] [expr {$xm-1.45}] [expr {$ypre+0.2}]
sq via2 [expr {$xm-2.4}] $ypre 0.14
reach S2 $ypre [expr {$xm-2.4}]
sq via2 [expr {$xc + $CPO/2.0 - 0.13}] $yvdd 0.14
set xCEnd [expr {$xc + $CPO/2.0 + 0.2}]

# --- straps, trunks, taps, n-well
set xS [expr {$XD0 - 1.2}]
straps Ttop $xS [expr {$XD0 + 4}]
straps T0 $xS $xTrioEnd
straps S1 $xS [expr {max($xTrioEnd, $xLEnd)}]
straps S2 $xS $xCEnd
foreach n $TRUNKS {
    set ys [lsort -real $TY($n)]
    set xt [expr {0.3 + 0.8*[lsearch $TRUNKS $n]}]
    r metal3 [expr {$xt-0.2}] [expr {[lindex $ys 0]-0.4}] [expr {$xt+0.2}] [expr {[lindex $ys end]+0.4}]
}
tap ps Ttop vss [expr {$XD0 + 3.8}]
tap ps T0 vss $xTrioEnd
tap ps S1 vss [expr {max($xTrioEnd, $xLEnd)}]
tap ns S2 vdd [expr {$xW1 - 0.3}]
tap ps S2 vss $xLEnd $xNL0
r nwell [expr {$XD0 - 1.3}] [expr {[sy S2 vdd] - 0.5}] $xW1 [expr {$topL + 0.9}]

# --- no two risers of different nets may touch (they are drawn blind to each other)
foreach a $RIS {
    foreach b $RIS {
        lassign $a xa a0 a1 na
        lassign $b xb b0 b1 nb
        if {$na ne $nb && abs($xa-$xb) < 0.5 && $a0 < $b1 + 0.14 && $b0 < $a1 + 0.14} {
            error "risers of $na and $nb collide at x = $xa, $xb"
        }
    }
}

# --- ports: labels on the trunks (met3) and on the straps (met2), at their left ends
set i 0
foreach {n st} {vdd - vss - pd - vbp - rtop S1 nref S1 c1 T0 c2 T0 vclk S1 vclkb S1} {
    incr i
    if {$st eq "-"} {
        set x [expr {0.3 + 0.8*[lsearch $TRUNKS $n]}]
        set y [lindex [lsort -real $TY($n)] 0]
        set lay metal3
    } else { set y [sy $st $n]; set x [expr {$LX($st,$y) - 0.3}]; set lay metal2 }
    r $lay [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $n c $lay
    port make $i
}

file mkdir build/layout
gds write build/layout/gt_core.gds
quit -noprompt
