# gt_bias layout: the self-biased current source (schematic: spice/gt_bias.spice).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gt_bias.tcl
# Writes build/layout/gt_bias.gds. As layout/gt_core.tcl: the kit's generators paint each device flat into
# the cell (they draw at the origin; each device is moved to its place); the wiring is drawn here by hand:
# met1 risers from each terminal to horizontal met2 straps, met3 trunks at the left join the straps of a
# net, port labels on the trunks (met3) and on the straps (met2).
#
# Floorplan, top to bottom (each strap stack listed top to bottom; _ = a wider gap):
#   S1     vdd nref vbp                          the mirror's drains; the dummies' drains on vdd
#   row M  MPD | D A B B A A B B A A B B A B A A B B A A B B A A B D | MN2 MND MC
#          the mirror PM1 (A, drain nref) and PM2 (B, diode on vbp), 12 + 12 unit PMOS upright as gt_core's
#          comparator references (drain up, source down, gate contact on the right), interleaved with
#          both centroids at the row's centre, a shorted dummy unit at each end, in one n-well with MPD;
#          the source follower MN2 beside them, MND (nref to vss in pd) and the compensation MC (gate on
#          nref) right of it, on the nref strap
#   S2     vdd _ vss vbp pdb rtop pd kick         mirror sources and gates; the start-up's gates
#   row B  C3 | MIN | MIP MRST (n-well) | NMS NM12 NM11 MCL      the start-up kick and the pd inverter,
#          apart from the mirror; gates up into S2, sources and drains down into S3
#   S3     vdd _ vss pdb ks vbp kick              C3's bottom plate on vdd, its top plate (met4) on kick
# The kick node reaches S2 (NM12's gate) by a met3 link from S3 at C3's left edge.

# --- device sizes (um): one edit each, as in spice/gt_bias.spice
set PU   {0.5 4}     ;# mirror unit PM1/PM2 (and the dummies), 12 + 12
set MN2  {2 1}       ;# source follower
set MC   {4 10}      ;# compensation at nref
set MND  {0.42 1}
set MPD  {0.42 1}
set MIN  {0.42 0.5}  ;# pd inverter, nmos
set MIP  {0.42 0.5}  ;# pd inverter, pmos
set MRST {0.42 1}
set NMS  {0.42 1}
set NM12 {0.42 8}
set NM11 {4 0.5}
set MCL  {0.42 1}
set C3   7           ;# MIM side

set P 0.7            ;# strap pitch (0.4 wide met2, 0.3 apart)
set TRUNKS {vss vdd pd pdb vbp}
set XM0 6.0          ;# left end of row M's devices
set OX 20            ;# the cell lies right of x = OX, clear of the generators' origin

proc u {v} { format %.3fum [expr {round($v*200)/200.0}] }
proc r {layer x0 y0 x1 y1} {
    global OX
    box values [u [expr {$x0+$OX}]] [u $y0] [u [expr {$x1+$OX}]] [u $y1]
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# move what the generator drew in the box (hw, hh) round the origin by (x, y): first up or down, where
# nothing else lies (x < OX), then east. (East first would set the device down for a moment on what the
# cell holds at its own height there, and the second move would take that paint with it.)
proc place {hw hh x y} {
    global OX
    box values [u -$hw] [u -$hh] [u $hw] [u $hh]
    select area
    if {$y < 0} { move s [u [expr {-$y}]] } else { move n [u $y] }
    move e [u [expr {$x+$OX}]]
    select clear
}
# a stack of straps: S(name) = {net y net y ...}, first strap at y0, going down; "_" widens a gap by
# half a pitch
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
# from its first riser to its last (LX, RX)
proc rise {st net x y} {
    global S RIS
    set best {}
    foreach {n ys} $S($st) {
        if {$n eq $net && ($best eq {} || abs($ys-$y) < abs($best-$y))} { set best $ys }
    }
    if {$best eq {}} { error "no $net in $st" }
    lappend RIS [list $x [expr {min($y, $best-0.2)}] [expr {max($y, $best+0.2)}] $net]
    reach $st $net $best $x
    r metal1 [expr {$x-0.115}] [expr {min($y, $best-0.2)}] [expr {$x+0.115}] [expr {max($y, $best+0.2)}]
    sq metal1 $x $best 0.18
    sq metal2 $x $best 0.2
    sq via1 $x $best 0.13
}
proc reach {st net ys x} {
    global RX LX PADS
    set k $st,$net,$ys
    if {![info exists RX($k)] || $RX($k) < $x} { set RX($k) $x }
    if {![info exists LX($k)] || $LX($k) > $x} { set LX($k) $x }
    lappend PADS($k) $x
}
# one device as drawn by the generator: channel centred at (x, yc), gate contact on side t (top) or b;
# g, s, d = {stack net} of each terminal
proc mos {t x yc wl side g s d} {
    lassign $wl w l
    set off [expr {$t eq "n" ? 0.155 : 0.18}]
    set top [expr {$side eq "t"}]
    set f sky130::sky130_fd_pr__${t}fet_01v8
    ${f}_draw [dict merge [${f}_defaults] [list w $w l $l guard 0 topc $top botc [expr {!$top}]]]
    place [expr {$l/2.0 + 1}] [expr {$w/2.0 + 1.5}] $x [expr {$top ? $yc+$off : $yc-$off}]
    set pg [expr {($t eq "n" ? 0.275 : 0.32) + $w/2.0}]
    rise {*}$g $x [expr {$top ? $yc+$pg : $yc-$pg}]
    rise {*}$s [expr {$x - $l/2.0 - 0.145}] $yc
    rise {*}$d [expr {$x + $l/2.0 + 0.145}] $yc
}
# a device turned upright (l vertical), as gt_core's comparator references: channel centred at (x, yc),
# drain strip on top (riser up into st), source strip below (riser down into sb), gate contact on the
# right, its riser to {stack net} gt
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
    rise $st $dnet $x [expr {$yc + $ys}]
    rise $sb $snet $x [expr {$yc - $ys}]
    rise {*}$gt [expr {$x + $w/2.0 + ($t eq "n" ? 0.275 : 0.32)}] $yc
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
# straps of a stack: vss and vdd from their trunk to x1, the others from their trunk (or their first
# riser) to their last riser; the gap between two pads of one strap is filled; via2 onto a trunk
proc straps {st x1} {
    global S TX TY RX LX PADS
    foreach {n ys} $S($st) {
        set k $st,$n,$ys
        if {![info exists RX($k)] && $n ni {vss vdd}} { continue }
        if {[info exists TX($n)]} {
            set xt $TX($n)
            set xa [expr {[info exists LX($k)] ? min($xt, $LX($k)) : $xt}]
            set xe [expr {$n in {vss vdd} ? $x1 : max($RX($k) + 0.4, $xt + 0.2)}]
            r metal2 [expr {$xa-0.2}] [expr {$ys-0.2}] $xe [expr {$ys+0.2}]
            sq via2 $xt $ys 0.14
            lappend TY($n) $ys
        } else {
            r metal2 [expr {$LX($k) - 0.4}] [expr {$ys-0.2}] [expr {$RX($k) + 0.4}] [expr {$ys+0.2}]
        }
    }
}

load gt_bias -silent
drc off

# --- vertical plan
set y [stack S1 0 {vdd nref vbp}]
set yDt [expr {$y - 0.6}]                    ;# drain contacts of row M
set ycM [expr {$yDt - [lindex $PU 1]/2.0 - 0.145}]
set y [stack S2 [expr {$ycM - [lindex $PU 1]/2.0 - 0.29 - 0.9}] {vdd _ vss vbp pdb rtop pd kick}]
set yBt [expr {$y - 0.6}]                    ;# gate contacts of row B
set y [stack S3 [expr {$yBt - 0.275 - [lindex $NM11 0] - 1.0}] {vdd _ vss pdb ks vbp kick}]

# --- row M: MPD, the dummies and the mirror units upright at gt_core's reference pitch, one n-well
set pitch 1.45
set xr0 [expr {$XM0 + 0.9}]
mosr p $xr0 [expr {$yDt - [lindex $MPD 1]/2.0 - 0.145}] $MPD S1 vbp S2 vdd {S2 pdb}
set j 1
foreach k {D A B B A A B B A A B B A B A A B B A A B B A A B D} {
    set xp [expr {$xr0 + $j*$pitch}]
    switch $k {
        A { mosr p $xp $ycM $PU S1 nref S2 vdd {S2 vbp} }
        B { mosr p $xp $ycM $PU S1 vbp S2 vdd {S2 vbp} }
        D { mosr p $xp $ycM $PU S1 vdd S2 vdd {S2 vdd} }
    }
    incr j
}
set xWM0 [expr {$xr0 - 0.9}]
set xWM1 [expr {$xp + [lindex $PU 0]/2.0 + 1.0}]
# MN2 and MND upright (drains up), MC lying (gate contact up to nref, sources and drains down to vss)
set x [expr {$xWM1 + 1.0 + [lindex $MN2 0]/2.0}]
mosr n $x [expr {$yDt - [lindex $MN2 1]/2.0 - 0.145}] $MN2 S1 vbp S2 rtop {S1 nref}
set x [expr {$x + [lindex $MN2 0]/2.0 + 1.25 + [lindex $MND 0]/2.0}]
mosr n $x [expr {$yDt - [lindex $MND 1]/2.0 - 0.145}] $MND S1 nref S2 vss {S2 pd}
set x [expr {$x + [lindex $MND 0]/2.0 + 1.3 + [lindex $MC 1]/2.0}]
mos n $x [expr {$yDt - 0.275 - [lindex $MC 0]/2.0}] $MC t {S1 nref} {S2 vss} {S2 vss}
set xMEnd [expr {$x + [lindex $MC 1]/2.0 + 0.8}]

# --- row B: C3 at the left, then the pd inverter and the kick; gates up (top-aligned), sources and
# --- drains down
set xm [expr {$XM0 + 1.5}]                   ;# left edge of C3's bottom plate
set xc [expr {$xm + $C3/2.0 + 0.93}]
set XB0 [expr {$xc + $C3/2.0 + 0.93 + 1.6}]
set xs [row [expr {$XB0 + 0.7}] [list [lindex $MIN 1]] 0.6]
set xW0 [expr {[lindex $xs 0] + [lindex $MIN 1]/2.0 + 0.85}]
set xs [concat $xs [row [expr {$xW0 + 0.6}] [list [lindex $MIP 1] [lindex $MRST 1]] 0.6]]
set xW1 [expr {[lindex $xs end] + [lindex $MRST 1]/2.0 + 0.6}]
set xs [concat $xs [row [expr {$xW1 + 0.7}] [list [lindex $NMS 1] [lindex $NM12 1] [lindex $NM11 1] [lindex $MCL 1]] 0.6]]
lassign $xs xMIN xMIP xMRST xNMS xNM12 xNM11 xMCL
proc mosB {t x wl g s d} {
    global yBt
    set pg [expr {$t eq "n" ? 0.275 : 0.32}]
    mos $t $x [expr {$yBt - $pg - [lindex $wl 0]/2.0}] $wl t $g $s $d
}
mosB n $xMIN  $MIN  {S2 pd}   {S3 vss}  {S3 pdb}
mosB p $xMIP  $MIP  {S2 pd}   {S3 vdd}  {S3 pdb}
mosB p $xMRST $MRST {S2 pdb}  {S3 vdd}  {S3 kick}
mosB n $xNMS  $NMS  {S2 pdb}  {S3 vss}  {S3 ks}
mosB n $xNM12 $NM12 {S2 kick} {S3 ks}   {S3 vbp}
mosB n $xNM11 $NM11 {S2 rtop} {S3 vss}  {S3 kick}
mosB n $xMCL  $MCL  {S2 vss}  {S3 kick} {S3 vdd}
set xBEnd [expr {$xMCL + [lindex $MCL 1]/2.0 + 0.8}]

# --- C3: top plate (kick) out on met4 to the kick link (met3) left of it, at S3's kick strap; bottom
# --- plate (met3, vdd) onto S3's vdd strap by a via2; the link keeps 1.34 um from the plates
set ykick [sy S3 kick]
set yvdd [sy S3 vdd]
set yc [expr {($ykick + $yvdd)/2.0}]
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $C3 l $C3]]
property FIXED_BBOX ""
place [expr {$C3/2.0 + 2}] [expr {$C3/2.0 + 1}] $xc $yc
r metal4 [expr {$xm-2.05}] [expr {$ykick-0.25}] [expr {$xm+0.48}] [expr {$ykick+0.25}]
sq via3 [expr {$xm-1.8}] $ykick 0.16
r metal3 [expr {$xm-2.7}] [expr {$ykick-0.2}] [expr {$xm-1.45}] [expr {$ykick+0.2}]
sq via2 [expr {$xc + $C3/2.0 - 0.13}] $yvdd 0.14
set TX(kick) [expr {$xm-2.4}]

# --- straps, trunks, taps, n-wells
set i 0
foreach n $TRUNKS { set TX($n) [expr {0.3 + 0.8*$i}]; incr i }
set xEnd [expr {max($xMEnd, $xBEnd)}]
straps S1 $xEnd
straps S2 $xEnd
straps S3 $xEnd
foreach n [concat $TRUNKS kick] {
    set ys [lsort -real $TY($n)]
    r metal3 [expr {$TX($n)-0.2}] [expr {[lindex $ys 0]-0.4}] [expr {$TX($n)+0.2}] [expr {[lindex $ys end]+0.4}]
}
tap ps S2 vss [expr {$TX(vbp) + 0.6}] $xEnd
tap ps S3 vss [expr {$TX(vbp) + 0.6}] $xEnd
tap ns S2 vdd [expr {$xWM0 + 0.4}] [expr {$xWM1 - 0.4}]
tap ns S3 vdd [expr {$xW0 + 0.4}] [expr {$xW1 - 0.4}]
r nwell $xWM0 [expr {[sy S2 vdd] - 0.45}] $xWM1 [expr {$yDt + 0.5}]
r nwell $xW0 [expr {[sy S3 vdd] - 0.45}] $xW1 [expr {$yBt + 0.5}]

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

# --- ports: labels on the trunks (met3) and on the straps (met2), at their left ends
set i 0
foreach {n st} {vdd - vss - pd - rtop S2 nref S1 vbp -} {
    incr i
    if {$st eq "-"} {
        set x $TX($n)
        set y [lindex [lsort -real $TY($n)] 0]
        set lay metal3
    } else { set y [sy $st $n]; set x [expr {$LX($st,$n,$y) - 0.3}]; set lay metal2 }
    r $lay [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $n c $lay
    port make $i
}

file mkdir build/layout
gds write build/layout/gt_bias.gds
quit -noprompt
