# gt_core layout: the matched trio, the comparator references, clamps, cross pair and presets.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gt_core.tcl
# Writes build/layout/gt_core.gds. The kit's generators paint each device flat into the cell (they draw at
# the origin; each device is moved to its place); the wiring is drawn here by hand: met1 risers from each
# terminal to horizontal straps (met2; vclkb on met3), met3 trunks join the straps of a net, met2/met3
# port labels.
#
# Floorplan, top to bottom (each strap stack listed top to bottom; _ and + = wider gaps):
#   Ttop   vss pre                                  gates of MRC1, MRC2
#   row T  MRC1 MRC2 above the trio's left end
#   T0     vss + c2 + vss + c1 + vss                 sense gates only: c1/c2 never run beside rtop or nref
#   trio   D A B C C B A A B C C B A D   (A = MN4, B = MN1, C = MN9, D = dummy), one w=2 l=2 finger each;
#          A, C, D gate contacts above, their sources up into T0's vss on met2; B (MN1) gate and drain below
#   S1     rtop vss nref vss +  vclk (met2)  +  vclkb (met3)
#          only the trio's and the comparators' own nets: the presets' straps (pd, prb) lie left of the
#          latch outputs at their heights
#   row P  CPB CPO | MIP MPU MPC (n-well) MIN MCLP MNR | MPR | the 24 reference units | MX2 MX2 MC1 MX2 MX1 MC2 MX1 MX1
#          reference units and latch devices turned upright (drains up into S1, sources down into S2);
#          PR1/PR2 as A B B A A B B A A B B A B A A B B A A B B A A B (centroids at the centre)
#   S2     vdd _ vss + pre + prb pu vbp vdd         CPB (MIM) on its prb and vss straps, CPO on pre and vdd
# The latch outputs are the comparator's speed (their charge moved by I_R): vclk and vclkb are one strap
# each, right above the reference drains, with no other strap between them and the references; vclkb on
# met3 so that the 12 PR1 risers cross it where the coupling is smallest, and no strap of their own
# layer lies within 1.1 um of either (Magic's sky130A extraction of two parallel 40 um strips: a met2
# neighbour 0.3 um away adds 83 aF/um, a met3 strip 0.7 um aside from a met2 one 9 aF/um).
# The preset node pre reaches the MRC gates by one met3 link at the left end of the reference row.

# --- device sizes (um): one edit each, as in spice/gt_core.spice
set T   {2 2}        ;# trio unit MN1/MN4/MN9 and dummies (w l)
set PR  {0.5 4}      ;# comparator reference unit, 12 per comparator
set NOFF 3           ;# reference units at each end of the row that are off (gate at vdd)
set LU  {0.5 1}      ;# latch unit: clamps MC1, MC2 (one each), cross pair MX1, MX2 (three each)
set MIN {0.42 0.5}   ;# pd inverter, nmos
set MIP {0.42 0.5}   ;# pd inverter, pmos
set MPC {0.42 0.5}
set MNR {0.75 2}
set MPU {0.5 1}      ;# PMOS from vbp that lifts prb
set CPO 4.2          ;# MIM side of CPO (pre to vdd)
set CPB 3.5          ;# MIM side of CPB (prb to vss)
set MCLP {0.42 1}
set MPR {0.42 0.5}
set MRC {0.42 1}     ;# MRC1, MRC2

set P 0.7            ;# strap pitch (0.4 wide met2, 0.3 apart)
set TRUNKS {vss vdd pd prb vbp}
set XD0 24.6         ;# left end of row P's devices (the trunks, CPB and CPO lie to its left)
set OX 20            ;# the cell lies right of x = OX, clear of the generators' origin
set LAY(vclkb) metal3

proc u {v} { format %.3fum [expr {round($v*200)/200.0}] }
proc r {layer x0 y0 x1 y1} {
    global OX
    box values [u [expr {$x0+$OX}]] [u $y0] [u [expr {$x1+$OX}]] [u $y1]
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc lay {net} { global LAY; expr {[info exists LAY($net)] ? $LAY($net) : "metal2"} }
# move what the generator drew in the box (hw, hh) round the origin by (x, y)
proc place {hw hh x y} {
    global OX
    box values [u -$hw] [u -$hh] [u $hw] [u $hh]
    select area
    move e [u [expr {$x+$OX}]]
    if {$y < 0} { move s [u [expr {-$y}]] } else { move n [u $y] }
    select clear
}
# a stack of straps: S(name) = {net y net y ...}, first strap at y0, going down; "_" widens a gap by
# half a pitch, "+d" by d um
proc stack {name y0 nets} {
    global S P
    set S($name) {}
    foreach n $nets {
        if {$n eq "_"} { set y0 [expr {$y0 - $P/2.0}]; continue }
        if {[string index $n 0] eq "+"} { set y0 [expr {$y0 - [string range $n 1 end]}]; continue }
        lappend S($name) $n $y0
        set y0 [expr {$y0 - $P}]
    }
    return [expr {$y0 + $P}]
}
proc sy {st net} { global S; lindex $S($st) [expr {[lsearch $S($st) $net] + 1}] }
# riser of met1 from (x, y) to the nearest strap of net in stack st, with its via1 (and via2 onto a
# met3 strap); the strap is drawn from its first riser to its last (LX, RX)
proc rise {st net x y {wr 0.23}} {
    global S RIS
    set best {}
    foreach {n ys} $S($st) {
        if {$n eq $net && ($best eq {} || abs($ys-$y) < abs($best-$y))} { set best $ys }
    }
    if {$best eq {}} { error "no $net in $st" }
    lappend RIS [list $x [expr {min($y, $best-0.2)}] [expr {max($y, $best+0.2)}] $net]
    reach $st $net $best $x
    r metal1 [expr {$x-$wr/2}] [expr {min($y, $best-0.2)}] [expr {$x+$wr/2}] [expr {max($y, $best+0.2)}]
    sq metal1 $x $best 0.18
    sq metal2 $x $best 0.2
    sq via1 $x $best 0.13
    if {[lay $net] eq "metal3"} { sq via2 $x $best 0.14; sq metal3 $x $best 0.2 }
}
proc reach {st net ys x} {
    global RX LX PADS
    set k $st,$net,$ys
    if {![info exists RX($k)] || $RX($k) < $x} { set RX($k) $x }
    if {![info exists LX($k)] || $LX($k) > $x} { set LX($k) $x }
    lappend PADS($k) $x
}
# a terminal on met2 straight to its strap (met2): via1 at (x, y), met2 up or down to the strap
proc m2to {st net x y} {
    global S
    set ys {}
    foreach {n yn} $S($st) {
        if {$n eq $net && ($ys eq {} || abs($yn-$y) < abs($ys-$y))} { set ys $yn }
    }
    sq metal1 $x $y 0.18
    sq via1 $x $y 0.13
    r metal2 [expr {$x-0.2}] [expr {min($y, $ys)-0.2}] [expr {$x+0.2}] [expr {max($y, $ys)+0.2}]
    reach $st $net $ys $x
}
# latch-output nets get narrow risers (less crossing and fringe capacitance)
proc wr {net} { expr {$net in {vclk vclkb} ? 0.14 : 0.23} }
# one device: kit generator, channel centred at (x, yc), gate contact on side t or b;
# g, s, d = {stack net} of each terminal; a stack "m2:ST" joins the terminal to its strap on met2;
# a drain stack "jog:ST" leaves the strip on met2 first, past the gate contact on the same side
proc mos {t x yc wl side g s d} {
    global RIS
    lassign $wl w l
    set off [expr {$t eq "n" ? 0.155 : 0.18}]
    set top [expr {$side eq "t"}]
    set f sky130::sky130_fd_pr__${t}fet_01v8
    ${f}_draw [dict merge [${f}_defaults] [list w $w l $l guard 0 topc $top botc [expr {!$top}]]]
    place [expr {$l/2.0 + 1}] [expr {$w/2.0 + 1.5}] $x [expr {$top ? $yc+$off : $yc-$off}]
    set pg [expr {($t eq "n" ? 0.275 : 0.32) + $w/2.0}]
    rise {*}$g $x [expr {$top ? $yc+$pg : $yc-$pg}] [wr [lindex $g 1]]
    set xd [expr {$x + $l/2.0 + 0.145}]
    set xs [expr {$x - $l/2.0 - 0.145}]
    foreach {xt term} [list $xs $s $xd $d] {
        lassign $term st net
        if {[string match m2:* $st]} {
            m2to [string range $st 3 end] $net $xt $yc
        } elseif {[string match jog:* $st]} {
            set yj [expr {$yc - $w/2.0 - 0.75}]
            set xj [expr {max($xt, $x + 0.5)}]
            r metal1 [expr {$xt-0.18}] [expr {$yc-0.2}] [expr {$xt+0.18}] [expr {$yc+0.2}]
            sq via1 $xt $yc 0.13
            r metal2 [expr {$xt-0.2}] [expr {$yj-0.2}] [expr {$xj+0.2}] [expr {$yc+0.2}]
            r metal1 [expr {$xj-0.18}] [expr {$yj-0.2}] [expr {$xj+0.18}] [expr {$yj+0.2}]
            sq via1 $xj $yj 0.13
            lappend RIS [list $xt [expr {$yc-0.2}] [expr {$yc+0.2}] $net]
            rise [string range $st 4 end] $net $xj [expr {$yj+0.2}] [wr $net]
        } else { rise $st $net $xt $yc [wr $net] }
    }
}
# a device turned upright (l vertical): channel centred at (x, yc), drain strip on top (riser up into
# st), source strip below (riser down into sb), gate contact on the right, its riser to {stack net} gt
proc mosr {t x yc wl st dnet sb snet gt} {
    lassign $wl w l
    set off [expr {$t eq "n" ? 0.155 : 0.18}]
    set f sky130::sky130_fd_pr__${t}fet_01v8
    ${f}_draw [dict merge [${f}_defaults] [list w $w l $l guard 0 topc 1 botc 0]]
    box values [u [expr {-$l/2.0 - 1}]] [u [expr {-$w/2.0 - 1.5}]] [u [expr {$l/2.0 + 1}]] [u [expr {$w/2.0 + 1.5}]]
    select area
    clockwise 90 -origin
    select clear
    place [expr {$w/2.0 + 1.5}] [expr {$l/2.0 + 1}] [expr {$x + $off}] $yc
    set ys [expr {$l/2.0 + 0.145}]
    rise $st $dnet $x [expr {$yc + $ys}] [wr $dnet]
    rise $sb $snet $x [expr {$yc - $ys}] [wr $snet]
    rise {*}$gt [expr {$x + $w/2.0 + ($t eq "n" ? 0.275 : 0.32)}] $yc [wr [lindex $gt 1]]
}
# x centres of a row of devices of lengths ls, gap between neighbours' risers
proc row {x ls gap} {
    set xs {}
    foreach l $ls { set x [expr {$x + $l/2.0}]; lappend xs $x; set x [expr {$x + $l/2.0 + $gap + 0.65}] }
    return $xs
}
# tap strip (psd/psc or nsd/nsc, li) under the strap of net in stack st from x0 to x1, joined to it at
# its left end
proc tap {kind st net x0 x1} {
    set ys [sy $st $net]
    r ${kind}d $x0 [expr {$ys-0.21}] $x1 [expr {$ys+0.21}]
    r ${kind}c [expr {$x0+0.12}] [expr {$ys-0.085}] [expr {$x1-0.12}] [expr {$ys+0.085}]
    r locali [expr {$x0+0.04}] [expr {$ys-0.085}] [expr {$x1-0.04}] [expr {$ys+0.085}]
    sq mcon [expr {$x0+0.4}] $ys 0.085
    sq metal1 [expr {$x0+0.4}] $ys 0.18
    sq via1 [expr {$x0+0.4}] $ys 0.13
}
# straps of a stack: vss and vdd (shields) from their trunk to x1, the others from their trunk (or their
# first riser) to their last riser; the latch outputs narrow (their vias have pads, and the gap between
# two pads of one strap is filled); via2 onto a trunk
proc straps {st x1} {
    global S TX TY RX LX PADS
    foreach {n ys} $S($st) {
        set k $st,$n,$ys
        if {![info exists RX($k)] && $n ni {vss vdd}} { continue }
        set lay [lay $n]
        set h [expr {$n in {vclk c1 c2} ? 0.1 : ($lay eq "metal3" ? 0.15 : 0.2)}]
        if {[info exists TX($n)]} {
            set xt $TX($n)
            set xa [expr {[info exists LX($k)] ? min($xt, $LX($k)) : $xt}]
            set xe [expr {$n in {vss vdd} ? $x1 : max($RX($k) + 0.4, $xt + 0.2)}]
            r $lay [expr {$xa-0.2}] [expr {$ys-0.2}] $xe [expr {$ys+0.2}]
            sq via2 $xt $ys 0.14
            lappend TY($n) $ys
        } else {
            r $lay [expr {$LX($k) - 0.4}] [expr {$ys-$h}] [expr {$RX($k) + 0.4}] [expr {$ys+$h}]
        }
        if {[info exists PADS($k)]} {
            set xs [lsort -real -unique $PADS($k)]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a < 0.9} {
                    r metal2 $a [expr {$ys-0.2}] $b [expr {$ys+0.2}]
                    if {$lay eq "metal3"} { r metal3 $a [expr {$ys-0.2}] $b [expr {$ys+0.2}] }
                }
            }
        }
    }
}

load gt_core -silent
drc off

# --- vertical plan
set y [stack Ttop 0 {vss pre}]
set ycT [expr {$y - 0.9 - [lindex $MRC 0]/2.0}]
set y [stack T0 [expr {$ycT - [lindex $MRC 0]/2.0 - 0.9}] {vss +0.4 c2 +0.4 vss +0.4 c1 +0.4 vss}]
set ycTrio [expr {$y - 0.9 - [lindex $T 0]/2.0}]
set y [stack S1 [expr {$ycTrio - [lindex $T 0]/2.0 - 1.35}] {vss rtop vss nref vss +0.7 vclk +0.3 vclkb}]
lappend S(S1) pd [sy S1 vclk] prb [sy S1 vclkb]
# the left part's vbp (MPU's gate) at the height of nref, whose strap starts at the trio, right of it
lappend S(S1) vbp [sy S1 nref]
set yDt [expr {$y - 0.6}]                    ;# drain contacts of row P
set ycP [expr {$yDt - [lindex $PR 1]/2.0 - 0.145}]
set y [stack S2 [expr {$ycP - [lindex $PR 1]/2.0 - 0.29 - 0.9}] {vdd _ vss +0.4 pre +0.4 prb pu vbp vdd}]

# --- row P, left part: in the n-well MIP, MPU and MPC; then MIN, MCLP and MNR: gates up, sources and drains
# --- down; gates at the drain contacts' height
set devL [list p $MIP {S1 pd} {S2 vdd} {S2 pu}    p $MPC {S1 prb} {S2 vdd} {S2 pre} \
               n $MIN {S1 pd} {S2 vss} {S2 prb}   n $MCLP {S1 vss} {S2 pre} {S2 vdd} \
               n $MNR {S1 rtop} {S2 vss} {S2 pre}]
set xW0 [expr {$XD0 - 0.6}]                                  ;# n-well of MIP, MPU, MPC
# MIP first: its left terminal (vdd) lies under the n-well tap's contact at the row's left end
set xs [row [expr {$XD0 + 0.3}] [list [lindex $MIP 1] [lindex $MPU 1] [lindex $MPC 1]] 0.6]
set xMPU [lindex $xs 1]
set xs [lreplace $xs 1 1]
set xW1 [expr {[lindex $xs 1] + [lindex $MPC 1]/2.0 + 0.6}]
set xs [concat $xs [row [expr {$xW1 + 0.7}] [list [lindex $MIN 1] [lindex $MCLP 1] [lindex $MNR 1]] 0.6]]
foreach {t wl g s d} $devL x $xs {
    set pg [expr {$t eq "n" ? 0.275 : 0.32}]
    mos $t $x [expr {$yDt - $pg - [lindex $wl 0]/2.0}] $wl t $g $s $d
}
# MPU: gate up to the left part's vbp strap; pu (shared with MIP) on its left, prb on its right
mos p $xMPU [expr {$yDt - 0.32 - [lindex $MPU 0]/2.0}] $MPU t {S1 vbp} {S2 pu} {S2 prb}
set xMNR [lindex $xs end]
# MPR upright: drain up to vclkb, gate down to pre; the pre link (met3) between MNR and MPR
set xMPR [expr {$xMNR + [lindex $MNR 1]/2.0 + 2.6}]
set TX(pre) [expr {$xMPR - 1.2}]
mosr n $xMPR [expr {$yDt - [lindex $MPR 1]/2.0 - 0.145}] $MPR S1 vclkb S2 vss {S2 pre}

# --- references: upright units at half the trio's pitch, 0.6 um right of its finger centres (each
# --- drain riser then keeps 0.5 um from the trio's drain risers, which lie 1.145 um right of them)
set xr0 [expr {$xMPR + 2.0}]
set lT [lindex $T 1]
set pitchT [expr {$lT + 0.25 + 0.65}]
set xT0 [expr {$xr0 - 0.6}]
set j 0
foreach k {A B B A A B B A A B B A B A A B B A A B B A A B} {
    set xp [expr {$xr0 + $j*$pitchT/2.0}]
    # the NOFF units at each end are off (gate at vdd): dummies that keep their drain on its output
    set gate [expr {($j < $NOFF || $j >= 24 - $NOFF) ? "vdd" : "vbp"}]
    mosr p $xp $ycP $PR S1 [expr {$k eq "A" ? "vclk" : "vclkb"}] S2 vdd [list S2 $gate]
    incr j
}
set xWR0 [expr {$xr0 - 0.9}]
set xWR1 [expr {$xp + [lindex $PR 0]/2.0 + 1.0}]

# --- latch devices right of the references, upright, one unit each: each clamp interdigitated with the
# --- three cross units that share its gate (MC1 with MX2, gate vclk; MC2 with MX1, gate vclkb), the two
# --- groups mirrored: MX2 MX2 MC1 MX2 | MX1 MC2 MX1 MX1
set x [expr {$xWR1 + 1.0}]
foreach {dn gn} {vclkb vclk  vclkb vclk  vclk vclk  vclkb vclk  vclk vclkb  vclkb vclkb  vclk vclkb  vclk vclkb} {
    set w [lindex $LU 0]
    set x [expr {$x + $w/2.0}]
    mosr n $x [expr {$yDt - [lindex $LU 1]/2.0 - 0.145}] $LU S1 $dn S2 vss [list S1 $gn]
    set x [expr {$x + $w/2.0 + 1.25}]
}
set xLatchEnd $x

# --- trio row over the references
set xT [row [expr {$xT0 - $lT/2.0}] [lrepeat 14 $lT] 0.25]
foreach k {D A B C C B A A B C C B A D} x $xT {
    switch $k {
        A { mos n $x $ycTrio $T t {T0 c1} {m2:T0 vss} {S1 vclk} }
        C { mos n $x $ycTrio $T t {T0 c2} {m2:T0 vss} {S1 vclkb} }
        B { mos n $x $ycTrio $T b {S1 rtop} {T0 vss} {jog:S1 nref} }
        D { mos n $x $ycTrio $T t {T0 vss} {m2:T0 vss} {m2:T0 vss} }
    }
}
set xTrioEnd [expr {[lindex $xT end] + $lT/2.0 + 0.6}]

# --- row T: MRC1, MRC2 above the trio's left end, right of the pre link
set xs [row [expr {$TX(pre) + 0.8}] [list [lindex $MRC 1] [lindex $MRC 1]] 0.3]
mos n [lindex $xs 0] $ycT $MRC t {Ttop pre} {T0 vss} {T0 c1}
mos n [lindex $xs 1] $ycT $MRC t {Ttop pre} {T0 vss} {T0 c2}

# --- the c1 and c2 straps run over the same length, so that the two timing nodes carry the same wiring
set k1 T0,c1,[sy T0 c1]
set k2 T0,c2,[sy T0 c2]
foreach k [list $k1 $k2] {
    set LX($k) [expr {min($LX($k1), $LX($k2))}]
    set RX($k) [expr {max($RX($k1), $RX($k2))}]
}

# --- the preset's MIMs left of row P, each top plate out on met4 to a met3 island on its strap of S2 left
# --- of the plate (the island keeps 1.34 um from the plates): CPO (pre to vdd), its bottom plate (met3)
# --- onto the lower vdd strap of S2; CPB (prb to vss) further left, its bottom plate onto the vss strap
proc mim {side xm yc ytop ybot net} {
    set xc [expr {$xm + $side/2.0 + 0.93}]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    property FIXED_BBOX ""
    place [expr {$side/2.0 + 2}] [expr {$side/2.0 + 1}] $xc $yc
    r metal4 [expr {$xm-2.05}] [expr {$ytop-0.25}] [expr {$xm+0.48}] [expr {$ytop+0.25}]
    sq via3 [expr {$xm-1.8}] $ytop 0.16
    r metal3 [expr {$xm-2.7}] [expr {$ytop-0.2}] [expr {$xm-1.45}] [expr {$ytop+0.2}]
    sq via2 [expr {$xm-2.4}] $ytop 0.14
    reach S2 $net $ytop [expr {$xm-2.4}]
    sq via2 [expr {$xc + $side/2.0 - 0.13}] $ybot 0.14
}
set ypre [sy S2 pre]
set yprb [sy S2 prb]
set yvss [sy S2 vss]
set yvdd [lindex $S(S2) end]
mim $CPO [expr {$XD0 - 7.0}] [expr {($ypre + $yvdd)/2.0 + 0.25}] $ypre $yvdd pre
mim $CPB [expr {$XD0 - 17.0}] [expr {$yvss - $CPB/2.0 + 0.6}] $yprb $yvss prb

# --- straps, trunks, taps, n-wells
set i 0
foreach n $TRUNKS { set TX($n) [expr {0.3 + 0.8*$i}]; incr i }
set xEnd [expr {max($xTrioEnd, $xLatchEnd)}]
straps Ttop $xEnd
straps T0 $xEnd
straps S1 $xEnd
straps S2 $xEnd
foreach n [concat $TRUNKS pre] {
    set ys [lsort -real $TY($n)]
    r metal3 [expr {$TX($n)-0.2}] [expr {[lindex $ys 0]-0.4}] [expr {$TX($n)+0.2}] [expr {[lindex $ys end]+0.4}]
}
tap ps Ttop vss [expr {$XD0 - 8.4}] $xEnd
tap ps T0 vss [expr {$XD0 - 8.4}] $xEnd
tap ps S1 vss [expr {$XD0 - 8.4}] $xEnd
tap ns S2 vdd [expr {$xW0 + 0.4}] [expr {$xW1 - 0.4}]
tap ns S2 vdd [expr {$xWR0 + 0.4}] [expr {$xWR1 - 0.4}]
tap ps S2 vss [expr {$XD0 - 8.4}] $xEnd
foreach {a b} [list $xW0 $xW1 $xWR0 $xWR1] {
    r nwell $a [expr {[sy S2 vdd] - 0.45}] $b [expr {$yDt + 0.5}]
}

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

# --- ports: labels on the trunks (met3) and on the straps (met2, vclkb met3), at their left ends
set i 0
foreach {n st} {vdd - vss - pd - vbp - rtop S1 nref S1 c1 T0 c2 T0 vclk S1 vclkb S1} {
    incr i
    if {$st eq "-"} {
        set x $TX($n)
        set y [lindex [lsort -real $TY($n)] 0]
        set lay metal3
    } else { set y [sy $st $n]; set x [expr {$LX($st,$n,$y) - 0.3}]; set lay [lay $n] }
    r $lay [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $n c $lay
    port make $i
}

file mkdir build/layout
gds write build/layout/gt_core.gds
quit -noprompt
