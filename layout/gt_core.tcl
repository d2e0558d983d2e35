# gt_core layout: the matched trio, the comparator references, clamps, cross pair and presets.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gt_core.tcl
# Writes build/layout/gt_core.gds. The kit's generators paint each device flat into the cell; the
# wiring below is drawn by hand: met1 risers from each terminal to horizontal met2 straps, met3 trunks at
# the left edge join the straps of a net, met2/met3 port labels.
#
# Floorplan, top to bottom (each strap stack listed top to bottom):
#   Ttop   vss pre                                  gates of MRC1, MRC2
#   row T  MRC1 MRC2 (empty c1, c2 in pd)
#   T0     vss c2 vss c1 vss                        sense gates only: c1/c2 never run beside rtop or nref
#   trio   D A B C C B A A B C C B A D  (A = MN4, B = MN1, C = MN9, D = dummy), one w=2 l=2 finger each;
#          A, C, D gate contacts above, B (MN1) gate contact below, drains below
#   S1     vss rtop vss nref vss vclk vss vclkb vss pre pd   vss between every two signals
#   row L  MC1 MX2 MX1 MC2 MPR MNR MCLP MIN (gates up into S1)
#   S2a    vss vclk vss vclkb vss pre pdb vdd       CPO (MIM) right of row L, over its pre and vdd straps
#   S2b    pre pdb vclk vdd vclkb vdd
#   row Pa PR1/PR2 units A B B A A B B A A B B A, then MIP, MPC (gates down), n-well from here down
#   SG     pd pdb vbp
#   row Pb PR1/PR2 units B A A B B A A B B A A B (gates up): both references have their centroid at
#          the array's centre and two row ends each
#   S3     vdd vclk vdd vclkb
# vclk and vclkb cross the rtop and nref straps four times each, in opposite phase, so their kicks cancel.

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
set TRUNKS {vss vdd vclk vclkb pre pd pdb}
set XD0 6.8          ;# left end of the device rows (the trunks and tap vias lie to its left)

set OX 20            ;# the cell lies right of x = OX: the kit's generators draw at the origin, and each
                     ;# device drawn there is moved to its place
proc u {v} { format %.3fum [expr {round($v*200)/200.0}] }
proc r {layer x0 y0 x1 y1} {
    global OX
    box values [u [expr {$x0+$OX}]] [u $y0] [u [expr {$x1+$OX}]] [u $y1]
    paint $layer
}
# move what the generator drew in the box (hw, hh) round the origin by (x, y)
proc place {hw hh x y} {
    global OX
    box values [u -$hw] [u -$hh] [u $hw] [u $hh]
    select area
    move e [u [expr {$x+$OX}]]
    if {$y < 0} { move s [u [expr {-$y}]] } else { move n [u $y] }
    select clear
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# a stack of straps: S(name) = {net y net y ...}, first strap at y0, going down
proc stack {name y0 nets} {
    global S P
    set S($name) {}
    foreach n $nets { lappend S($name) $n $y0; set y0 [expr {$y0 - $P}] }
    return [expr {$y0 + $P}]
}
# riser of met1 from (x, y) to the nearest strap of net in stack st, with its via1
proc rise {st net x y} {
    global S
    set best {}
    foreach {n ys} $S($st) {
        if {$n eq $net && ($best eq {} || abs($ys-$y) < abs($best-$y))} { set best $ys }
    }
    if {$best eq {}} { error "no $net in $st" }
    global RIS
    lappend RIS [list $x [expr {min($y, $best-0.2)}] [expr {max($y, $best+0.2)}] $net]
    if {$best < $y} { r metal1 [expr {$x-0.18}] [expr {$best-0.2}] [expr {$x+0.18}] $y
    } else { r metal1 [expr {$x-0.18}] $y [expr {$x+0.18}] [expr {$best+0.2}] }
    sq via1 $x $best 0.13
}
# one device: kit generator, channel centred at (x, yc), gate contact on side t or b;
# g, s, d = {stack net} of each terminal; a drain stack "jog:ST" leaves the strip on met2 first
# (past the gate contact on the same side)
proc mos {t x yc wl side g s d} {
    lassign $wl w l
    set off [expr {$t eq "n" ? 0.155 : 0.18}]
    set top [expr {$side eq "t"}]
    set f sky130::sky130_fd_pr__${t}fet_01v8
    ${f}_draw [dict merge [${f}_defaults] [list w $w l $l guard 0 topc $top botc [expr {!$top}]]]
    place [expr {$l/2.0 + 1}] [expr {$w/2.0 + 1.5}] $x [expr {$top ? $yc+$off : $yc-$off}]
    set pg [expr {($t eq "n" ? 0.275 : 0.32) + $w/2.0}]
    rise {*}$g $x [expr {$top ? $yc+$pg : $yc-$pg}]
    set xs [expr {$x - $l/2.0 - 0.145}]
    set xd [expr {$x + $l/2.0 + 0.145}]
    rise {*}$s $xs $yc
    lassign $d st net
    if {[string match jog:* $st]} {
        set yj [expr {$yc - $w/2.0 - 0.75}]
        r metal1 [expr {$xd-0.18}] [expr {$yc-0.2}] [expr {$xd+0.18}] [expr {$yc+0.2}]
        sq via1 $xd $yc 0.13
        r metal2 [expr {$xd-0.2}] [expr {$yj-0.2}] [expr {$xd+0.2}] [expr {$yc+0.2}]
        r metal1 [expr {$xd-0.18}] [expr {$yj-0.2}] [expr {$xd+0.18}] [expr {$yj+0.2}]
        global RIS
        lappend RIS [list $xd [expr {$yc-0.2}] [expr {$yc+0.2}] $net]
        sq via1 $xd $yj 0.13
        rise [string range $st 4 end] $net $xd [expr {$yj+0.2}]
    } else { rise $st $net $xd $yc }
}
# x centres of a row of devices of lengths ls, gap between neighbours' risers
proc row {x ls gap} {
    set xs {}
    foreach l $ls { set x [expr {$x + $l/2.0}]; lappend xs $x; set x [expr {$x + $l/2.0 + $gap + 0.65}] }
    return $xs
}
# tap strip (psd/psc or nsd/nsc, li) under the strap of net in stack st, joined to it at its left end
proc tap {kind st net x1} {
    global S XD0
    set ys [lindex $S($st) [expr {[lsearch $S($st) $net] + 1}]]
    set x0 [expr {$XD0 - 1.0}]
    r ${kind}d $x0 [expr {$ys-0.21}] $x1 [expr {$ys+0.21}]
    r ${kind}c [expr {$x0+0.12}] [expr {$ys-0.085}] [expr {$x1-0.12}] [expr {$ys+0.085}]
    r locali [expr {$x0+0.04}] [expr {$ys-0.085}] [expr {$x1-0.04}] [expr {$ys+0.085}]
    sq mcon [expr {$x0+0.4}] $ys 0.085
    sq metal1 [expr {$x0+0.4}] $ys 0.18
    sq via1 [expr {$x0+0.4}] $ys 0.13
}
# straps of a stack from the net's trunk (or from xl) to x1; via2 onto the trunk
proc straps {st xl x1 {longer {}} {x2 0}} {
    global S TRUNKS TY
    foreach {n ys} $S($st) {
        set xe [expr {$n in $longer ? $x2 : $x1}]
        set i [lsearch $TRUNKS $n]
        if {$i < 0} { r metal2 $xl [expr {$ys-0.2}] $xe [expr {$ys+0.2}]; continue }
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
set y [stack S1 [expr {$ycTrio - [lindex $T 0]/2.0 - 1.35}] {vss rtop vss nref vss vclk vss vclkb vss pre pd}]
set topL [expr {$y - 0.9}]
set wL 0
foreach d [list $MC $MX $MPR $MNR $MCLP $MIN] { set wL [expr {max($wL, [lindex $d 0])}] }
set y [stack S2a [expr {$topL - $wL - 0.9}] {vss vclk vss vclkb vss pre pdb vdd}]
set y [stack S2b [expr {$y - $P}] {pre pdb vclk vdd vclkb vdd}]
set topPa [expr {$y - 0.9}]
set wP [expr {max([lindex $PR 0], [lindex $MIP 0], [lindex $MPC 0])}]
set y [stack SG [expr {$topPa - $wP - 0.9}] {pd pdb vbp}]
set topPb [expr {$y - 0.9}]
set yS3 [stack S3 [expr {$topPb - [lindex $PR 0] - 0.9}] {vdd vclk vdd vclkb}]

# --- trio row
set lT [lindex $T 1]
set xT [row [expr {$XD0 + 0.3}] [lrepeat 14 $lT] 0.55]
foreach k {D A B C C B A A B C C B A D} x $xT {
    switch $k {
        A { mos n $x $ycTrio $T t {T0 c1} {S1 vss} {S1 vclk} }
        C { mos n $x $ycTrio $T t {T0 c2} {S1 vss} {S1 vclkb} }
        B { mos n $x $ycTrio $T b {S1 rtop} {T0 vss} {jog:S1 nref} }
        D { mos n $x $ycTrio $T t {T0 vss} {S1 vss} {S1 vss} }
    }
}
set xTrioEnd [expr {[lindex $xT end] + $lT/2.0 + 0.6}]

# --- row T: MRC1 above the left half, MRC2 above the right half (over C fingers, clear of their risers)
mos n [lindex $xT 3] $ycT $MRC t {Ttop pre} {T0 vss} {T0 c1}
mos n [lindex $xT 10] $ycT $MRC t {Ttop pre} {T0 vss} {T0 c2}

# --- row L: gates up into S1, each on the centre line of a trio finger whose own risers there leave room
# --- (MNR under a B finger: both risers are rtop); sources and drains down into S2a
set slot 0
foreach {k wl g s d} [list \
    1 $MC {S1 vclk} {S2a vss} {S2a vclk}     3 $MX {S1 vclk} {S2a vss} {S2a vclkb} \
    4 $MX {S1 vclkb} {S2a vss} {S2a vclk}    6 $MC {S1 vclkb} {S2a vss} {S2a vclkb} \
    7 $MPR {S1 pre} {S2a vss} {S2a vclkb}    8 $MNR {S1 rtop} {S2a vss} {S2a pre} \
    9 $MCLP {S1 vss} {S2a pre} {S2a vdd}     10 $MIN {S1 pd} {S2a vss} {S2a pdb}] {
    mos n [lindex $xT $k] [expr {$topL - [lindex $wl 0]/2.0}] $wl t $g $s $d
    set xLEnd [expr {[lindex $xT $k] + [lindex $wl 1]/2.0 + 0.6}]
}

# --- rows Pa and Pb: the 24 reference units, then MIP and MPC at the end of Pa
set lR [lindex $PR 1]
set xs [row [expr {$XD0 + 0.3}] [concat [lrepeat 12 $lR] [lindex $MIP 1] [lindex $MPC 1]] 0.35]
foreach k {A B B A A B B A A B B A} x [lrange $xs 0 11] {
    set dn [expr {$k eq "A" ? "vclk" : "vclkb"}]
    set dm [expr {$k eq "A" ? "vclkb" : "vclk"}]
    mos p $x [expr {$topPa - [lindex $PR 0]/2.0}] $PR b {SG vbp} {S2b vdd} [list S2b $dn]
    mos p $x [expr {$topPb - [lindex $PR 0]/2.0}] $PR t {SG vbp} {S3 vdd} [list S3 $dm]
}
mos p [lindex $xs 12] [expr {$topPa - [lindex $MIP 0]/2.0}] $MIP b {SG pd} {S2b vdd} {S2b pdb}
mos p [lindex $xs 13] [expr {$topPa - [lindex $MPC 0]/2.0}] $MPC b {SG pdb} {S2b vdd} {S2b pre}
set xPEnd [expr {[lindex $xs end] + [lindex $MPC 1]/2.0 + 0.6}]
set xP12 [expr {[lindex $xs 11] + $lR/2.0 + 0.6}]

# --- CPO right of row L: top plate (pre) out on met4 to a met3 island on the pre strap of S2a,
# --- bottom plate (met3, vdd) onto the vdd strap of S2a
proc sy {st net} { global S; lindex $S($st) [expr {[lsearch $S($st) $net] + 1}] }
set ypre [sy S2a pre]
set yvdd [sy S2a vdd]
set xc [expr {$xLEnd + 4.5}]
set yc [expr {($ypre + $yvdd)/2.0}]
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $CPO l $CPO]]
property FIXED_BBOX ""
place [expr {$CPO/2.0 + 2}] [expr {$CPO/2.0 + 1}] $xc $yc
set xm [expr {$xc - $CPO/2.0 - 0.93}]   ;# left edge of the bottom plate; the met3 island keeps 1.34 um from it
r metal4 [expr {$xm-2.05}] [expr {$ypre-0.25}] [expr {$xm+0.48}] [expr {$ypre+0.25}]
sq via3 [expr {$xm-1.8}] $ypre 0.16
r metal3 [expr {$xm-2.7}] [expr {$ypre-0.2}] [expr {$xm-1.45}] [expr {$ypre+0.2}]
sq via2 [expr {$xm-2.4}] $ypre 0.14
sq via2 [expr {$xc + $CPO/2.0 - 0.13}] $yvdd 0.14

# --- straps, trunks, taps, n-well
set xS [expr {$XD0 - 1.2}]
straps Ttop $xS [expr {[lindex $xT 10] + 1.2}]
straps T0 $xS $xTrioEnd
straps S1 $xS $xTrioEnd
straps S2a $xS $xLEnd {pre vdd} [expr {$xc + $CPO/2.0 + 0.2}]
straps S2b $xS $xPEnd
straps SG $xS $xPEnd
straps S3 $xS $xP12
foreach n $TRUNKS {
    set ys [lsort -real $TY($n)]
    set xt [expr {0.3 + 0.8*[lsearch $TRUNKS $n]}]
    r metal3 [expr {$xt-0.2}] [expr {[lindex $ys 0]-0.2}] [expr {$xt+0.2}] [expr {[lindex $ys end]+0.2}]
}
tap ps Ttop vss [expr {[lindex $xT 10] + 1.0}]
tap ps T0 vss $xTrioEnd
tap ps S1 vss $xTrioEnd
tap ps S2a vss $xLEnd
tap ns S2b vdd $xPEnd
tap ns S3 vdd $xP12
r nwell [expr {$XD0 - 1.3}] [expr {$yS3 - 0.5}] [expr {$xPEnd + 0.3}] [expr {[sy S2b pre] + 0.5}]

# --- no two risers of different nets may overlap (they are drawn blind to each other)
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
foreach {n st} {vdd - vss - pd - vbp SG rtop S1 nref S1 c1 T0 c2 T0 vclk - vclkb -} {
    incr i
    if {$st eq "-"} {
        set x [expr {0.3 + 0.8*[lsearch $TRUNKS $n]}]
        set y [lindex [lsort -real $TY($n)] 0]
        set lay metal3
    } else { set x [expr {$xS + 0.2}]; set y [sy $st $n]; set lay metal2 }
    r $lay [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $n c $lay
    port make $i
}

file mkdir build/layout
gds write build/layout/gt_core.gds
quit -noprompt
