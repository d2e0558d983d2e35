# gt_restore layout: the regenerative level restorer (schematic: spice/gt_restore.spice).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gt_restore.tcl
# Writes build/layout/gt_restore.gds. The kit's generators paint each device flat at the origin; each is
# turned upright (l vertical) and moved to its place. Wiring by hand: met1 risers from each terminal to
# horizontal met2 straps in one channel between the two rows, met1 rails with their taps.
#
# Floorplan, top to bottom: vdd rail (n-tap) | PMOS row | channel of straps | NMOS row | vss rail (p-tap).
# Every device is a column: its rail-side terminal rises to the rail, its channel-side terminal to its
# strap; two devices in series are one column (rail-side device above the other in the PMOS row, below it
# in the NMOS row) joined by a met1 link, their gates on opposite sides, each gate riser going towards the
# channel. Left to right:
#   core        symmetric about x = 0, a side left, b side right:
#                 PMOS  XUAE/XUA  XTAIL/XPA | XTAIL/XPB  XUBE/XUB  (XPDB)
#                 NMOS        XDAE/XDA  XNA | XNB  XDBE/XDB
#               the input pair innermost, so that vclk and vclkb are two straps of one length from the
#               cell's left edge to the input gates, on the channel's lowest tracks next to the NMOS row;
#               the pd devices on a and b (XPDA, XPDB) lie outside the matched part
#   latch       XPDA; m/mb set-reset latch; NOR pair; clk buffer
#   delays      the nb diode, the two starved inverters (four header and four footer units each, one
#               column a unit, gates joined at mid-height), the pd overrides, the pd inverter
# The gates of the long (l = 4) units lie along the whole device; the parallel units' drains are joined
# by a met1 link at their channel-side ends and their gates by one at mid-height, one riser each group.

# --- device sizes (type w l), one edit each as in spice/gt_restore.spice
array set D {
    XPDIP {p 0.42 0.35}  XPDIN {n 0.42 0.15}
    XTAIL {p 0.5 4}      XPA {p 0.42 0.5}   XPB {p 0.42 0.5}
    XNA {l 1 0.5}        XNB {l 1 0.5}
    XUAE {p 0.42 0.35}   XUA {p 0.42 0.35}  XDA {n 0.42 0.15}  XDAE {n 0.42 0.15}
    XUBE {p 0.42 0.35}   XUB {p 0.42 0.35}  XDB {n 0.42 0.15}  XDBE {n 0.42 0.15}
    XPDA {n 0.42 0.15}   XPDB {p 0.42 0.35}
    XSET {n 0.42 0.5}    XRST {n 0.42 0.5}
    XLMP {p 1 0.35}      XLMC {p 1 0.35}    XLMN {n 0.42 0.15}
    XLBP {p 1 0.35}      XLBC {p 1 0.35}    XLBN {n 0.42 0.15}
    XQP1 {p 0.84 0.35}   XQP2 {p 0.84 0.35} XQN1 {n 0.42 0.15} XQN2 {n 0.42 0.15}
    XBP1 {p 0.84 0.35}   XBP2 {p 0.84 0.35} XBN1 {n 0.42 0.15} XBN2 {n 0.42 0.15}
    XC1P {p 0.42 0.35}   XC1N {n 0.42 0.15} XC2P {p 0.84 0.35} XC2N {n 0.42 0.15}
    XNBP {p 0.5 4}       XNBN {n 0.5 4}
    XE1H {p 0.5 4}       XE1P {p 0.42 0.35} XE1N {n 0.42 0.35} XE1F {n 0.5 4}
    XE2H {p 0.5 4}       XE2P {p 0.42 0.35} XE2N {n 0.42 0.35} XE2F {n 0.5 4}
    XPQB {p 0.42 0.35}   XPQD {n 0.42 0.15}
}

# --- channel tracks, top to bottom (0.7 um pitch); nets on one track lie apart along x
# vclk and vclkb: the lowest tracks, one track apart (the one between holds m only right of the core,
# and clk above vclk starts right of the core), so that the core's latch outputs carry little wiring and
# nearly alike surroundings. The starved enables qd and qbd (7.5 nA) between static nets (vbp, pd,
# pdb): beside q they took 0.2 V spikes at its edges. a and b one track apart.
set TRACKS {vbp qbd pd qd pdb {b ckn} q {a nb} qb clk vclk m {vclkb mb}}
set P 0.7
set GAP 0.4          ;# between the drawn extents of neighbouring columns
set OX 20            ;# the cell lies right of x = OX, clear of the generators' origin
set YVSS 0.0         ;# vss rail centre; the rest follows from the rows' heights
set RAIL 0.3         ;# rail half-width

proc u {v} { format %.3fum [expr {round($v*200)/200.0}] }
proc r {layer x0 y0 x1 y1} {
    global OX
    box values [u [expr {min($x0,$x1)+$OX}]] [u [expr {min($y0,$y1)}]] [u [expr {max($x0,$x1)+$OX}]] [u [expr {max($y0,$y1)}]]
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# vertical met1 of net from y0 to y1 at x, recorded for the collision check
proc vm1 {net x y0 y1 {w 0.23}} {
    global VS
    r metal1 [expr {$x-$w/2}] $y0 [expr {$x+$w/2}] $y1
    lappend VS [list $x [expr {min($y0,$y1)}] [expr {max($y0,$y1)}] $net $w]
}
# horizontal met1 link of net at y from x0 to x1
proc hm1 {net y x0 x1} {
    global HS
    r metal1 $x0 [expr {$y-0.115}] $x1 [expr {$y+0.115}]
    lappend HS [list $y [expr {min($x0,$x1)}] [expr {max($x0,$x1)}] $net]
}
proc nn {n} { expr {[string match L:* $n] ? [string range $n 2 end] : $n} }
proc base {name} { regsub {_[0-9]+$} $name {} }
# signal risers at met1's least width (less fringe and coupling), the rails' risers wider
proc wr {net} { expr {$net in {vdd vss} ? 0.23 : 0.14} }
# riser from (x, y) to the strap of net in the channel, with via1 and pads
proc rise {net x y} {
    global TY SX ROW PR
    if {$ROW eq "p"} { lappend PR [list $x $net $TY($net)] }
    if {![info exists TY($net)]} { error "no track for $net" }
    set ys $TY($net)
    vm1 $net $x $y [expr {$y < $ys ? $ys+0.18 : $ys-0.18}] [wr $net]
    sq metal1 $x $ys 0.18
    sq via1 $x $ys 0.13
    sq metal2 $x $ys 0.2
    # a neighbouring via of the same net: one pad and one via area over both (no notch between them)
    if {[info exists SX($net)]} {
        foreach xo $SX($net) {
            if {abs($xo - $x) < 0.6 && $xo != $x} {
                r metal1 $xo [expr {$ys-0.18}] $x [expr {$ys+0.18}]
                r via1 $xo [expr {$ys-0.13}] $x [expr {$ys+0.13}]
                r metal2 $xo [expr {$ys-0.2}] $x [expr {$ys+0.2}]
            }
        }
    }
    lappend SX($net) $x
}

# one device upright, channel centred at (x, yc); gate contact on side s (r or l)
proc dev {name x yc s} {
    global D OX
    lassign $D([base $name]) t w l
    set kind [expr {$t eq "l" ? "nfet_01v8_lvt" : "${t}fet_01v8"}]
    set f sky130::sky130_fd_pr__$kind
    set top [expr {$s eq "r"}]
    ${f}_draw [dict merge [${f}_defaults] [list w $w l $l guard 0 topc $top botc [expr {!$top}]]]
    box values [u -3] [u -3] [u 3] [u 3]
    select area
    clockwise 90 -origin
    set off [expr {$t eq "p" ? 0.18 : 0.155}]
    set dx [expr {$top ? $x + $off : $x - $off}]
    # north first, then east: a move erases what the selection covers where it leaves from, so its
    # intermediate place must be clear of the cell
    if {$yc < 0} { move s [u [expr {-$yc}]] } else { move n [u $yc] }
    move e [u [expr {$dx + $OX}]]
    select clear
}
proc size {name} { global D; lrange $D([base $name]) 1 2 }
proc pgo {name} { global D; expr {[lindex $D([base $name]) 0] eq "p" ? 0.32 : 0.275} }

# a column at x in row (p or n): devices from the rail side to the channel side, each {name gate side};
# nodes: the rail-side net, the net between two devices, the channel-side net. A node "L:net" is joined
# to the other columns' ends of that net by a met1 link at its height; a gate "J:net" is joined at
# mid-height to the gate of its neighbours (the group's last device carries the riser). align: "ch"
# puts the channel-side end on the row's channel edge, "rail" the rail-side end on the row's rail edge.
proc col {row x devs nodes {align ch}} {
    global YP0 YP1 YN0 YN1 YVDD YVSS LINK GJ ROW
    set ROW $row
    set dir [expr {$row eq "p" ? -1 : 1}]                 ;# towards the channel
    # lengths along y of each device's diffusion, with 0.35 um between stacked devices
    set h 0
    foreach dv $devs { set h [expr {$h + [lindex [size [lindex $dv 0]] 1] + 0.58}] }
    set h [expr {$h + 0.35*([llength $devs]-1)}]
    if {$row eq "p"} {
        set ytop [expr {$align eq "ch" ? $YP0 + $h : $YP1}]
        set e0 $ytop                                      ;# rail-side edge of the first device
    } else {
        set ybot [expr {$align eq "ch" ? $YN1 - $h : $YN0}]
        set e0 $ybot
    }
    set i 0
    foreach dv $devs {
        lassign $dv name g s
        lassign [size $name] w l
        set yc [expr {$e0 + $dir*(0.29 + $l/2.0)}]
        dev $name $x $yc $s
        set yr [expr {$yc - $dir*($l/2.0 + 0.145)}]       ;# rail-side contact
        set yk [expr {$yc + $dir*($l/2.0 + 0.145)}]       ;# channel-side contact
        # rail-side node
        set nr [lindex $nodes $i]
        if {$i == 0} {
            if {$nr in {vdd vss}} {
                vm1 $nr $x $yr [expr {$nr eq "vdd" ? $YVDD : $YVSS}]
            } elseif {[string match L:* $nr]} { lappend LINK([string range $nr 2 end]) [list $x $yr] }
        } else {
            vm1 [nn $nr] $x $ykp $yr
            if {[string match L:* $nr]} { lappend LINK([string range $nr 2 end]) [list $x [expr {$ykp + $dir*0.1}]] }
        }
        # gate: pad at (xg, yc); the riser runs beside the devices further on in the column
        set xg [expr {$x + ($s eq "r" ? 1 : -1)*($w/2.0 + [pgo $name])}]
        if {[string match J:* $g]} {
            lappend GJ([string range $g 2 end]) [list $xg $yc]
        } elseif {[string match R:* $g]} {
            lassign [split $g :] - grp net
            lappend GJ($grp) [list $xg $yc]
            rise $net $xg $yc
        } else { rise $g $xg $yc }
        set ykp $yk
        set e0 [expr {$yc + $dir*($l/2.0 + 0.29 + 0.35)}]
        incr i
    }
    set nk [lindex $nodes end]
    if {[string match L:* $nk]} { lappend LINK([string range $nk 2 end]) [list $x [expr {$ykp + $dir*0.1}]] } else { rise $nk $x $ykp }
}
# extents of a column from x (left, right): the gate side reaches past the gate contact
proc ext {devs} {
    set le 0; set ri 0
    foreach dv $devs {
        lassign $dv name g s
        lassign [size $name] w l
        set gs [expr {$w/2.0 + [pgo $name] + 0.25}]
        set os [expr {$w/2.0 + 0.05}]
        if {$s eq "r"} { set ri [expr {max($ri,$gs)}]; set le [expr {max($le,$os)}] } \
        else { set le [expr {max($le,$gs)}]; set ri [expr {max($ri,$os)}] }
    }
    list $le $ri
}
# a row of columns from x0 (left edge), each {devs nodes ?align?}; returns the right edge
# channel risers of a column at x = 0: {dx net}
proc crisers {devs nodes} {
    set rs {}
    foreach dv $devs {
        lassign $dv name g s
        lassign [size $name] w l
        set dx [expr {($s eq "r" ? 1 : -1)*($w/2.0 + [pgo $name])}]
        if {[string match R:* $g]} { set g [lindex [split $g :] 2] }
        if {![string match J:* $g]} { lappend rs [list $dx $g] }
    }
    set nk [lindex $nodes end]
    if {![string match L:* $nk]} { lappend rs [list 0 $nk] }
    return $rs
}
# does an NMOS column at x meet a PMOS riser that reaches lower than its own riser's strap?
proc clash {x devs nodes} {
    global PR TY
    foreach rn [crisers $devs $nodes] {
        lassign $rn dx net
        foreach p $PR {
            lassign $p xp np yp
            if {$np ne $net && abs($x + $dx - $xp) < 0.4 && $yp < $TY($net) + 0.55} { return 1 }
        }
    }
    return 0
}
# a row of columns from x0 (left edge), each {devs nodes ?align?}; NMOS columns move right until their
# risers clear those of the PMOS row; returns the right edge
proc cols {row x0 specs} {
    global GAP
    set x $x0
    foreach sp $specs {
        lassign [ext [lindex $sp 0]] le ri
        set xc [expr {$x + $le}]
        if {$row eq "n"} {
            while {[clash $xc [lindex $sp 0] [lindex $sp 1]]} { set xc [expr {$xc + 0.05}] }
        }
        col $row $xc {*}$sp
        set x [expr {$xc + $ri + $GAP}]
    }
    return [expr {$x - $GAP}]
}
# a column and its mirror image about x = 0 (sides swapped, a/b nets exchanged)
proc mt {sw n} {
    set p [expr {[string match L:* $n] ? "L:" : ""}]
    set n [nn $n]
    expr {[dict exists $sw $n] ? "$p[dict get $sw $n]" : "$p$n"}
}
proc mir {row x devs nodes sw} {
    col $row $x $devs $nodes
    set md {}
    foreach dv $devs {
        lassign $dv name g s
        lappend md [list [mt $sw $name] [mt $sw $g] [expr {$s eq "r" ? "l" : "r"}]]
    }
    set mn {}
    foreach n $nodes { lappend mn [mt $sw $n] }
    col $row [expr {-$x}] $md $mn
}
# width of a row of columns
proc cwidth {specs} {
    global GAP
    set x [expr {-$GAP}]
    foreach sp $specs { lassign [ext [lindex $sp 0]] le ri; set x [expr {$x + $le + $ri + $GAP}] }
    return $x
}

set PR {}
load gt_restore -silent
drc off

# --- vertical plan: row heights from the tallest columns (XTAIL over XPA; XE1F under XE1N)
set hP [expr {4 + 0.58 + 0.35 + 0.5 + 0.58}]
set hN [expr {4 + 0.58 + 0.35 + 0.35 + 0.58}]
set YN0 [expr {$YVSS + $RAIL + 0.45}]
set YN1 [expr {$YN0 + $hN}]
set y [expr {$YN1 + 0.75}]
foreach tr [lreverse $TRACKS] {
    foreach n $tr { set TY($n) $y }
    set y [expr {$y + $P}]
}
set YP0 [expr {$y - $P + 0.75}]
set YP1 [expr {$YP0 + $hP}]
set YVDD [expr {$YP1 + 0.45 + $RAIL}]

# --- core, symmetric about x = 0 (a side left; the mirror takes a <-> b, qd <-> qbd, XxA <-> XxB)
set SW {XPA XPB XNA XNB XUAE XUBE XUA XUB XDAE XDBE XDA XDB qbd qd qd qbd vclkb vclk vclk vclkb a b b a ua ub da db}
# PMOS first: hold pair over the tail (two separate units, their drains joined at t), boosts
set xPA [expr {-0.95}]
mir p $xPA {{XTAIL_1 vbp l} {XPA b r}} {vdd L:t a} $SW
set xUA [expr {$xPA - [lindex [ext {{XTAIL vbp l} {XPA b r}}] 0] - $GAP - [lindex [ext {{XUAE qd r} {XUA b l}}] 1]}]
mir p $xUA {{XUAE qd r} {XUA b l}} {vdd ua a} $SW
# pd: b high (PMOS, b side); a low by XPDA right of the core (keeps vclk and vclkb short)
set xPDB [expr {-$xUA + [lindex [ext {{XUAE qd r} {XUA b l}}] 0] + $GAP + [lindex [ext {{XPDB pdb l}}] 0]}]
col p $xPDB {{XPDB pdb l}} {vdd b}
# NMOS: the input pair innermost, the enabled pull-downs outward until their risers and their mirror's
# clear the PMOS risers
lassign [ext {{XNA vclk r}}] le ri
set xNA [expr {-(0.6 + $ri)}]
mir n $xNA {{XNA vclk r}} {vss a} $SW
set dDA {{XDAE qd r} {XDA b l}}
set xDA [expr {$xNA - $le - $GAP - [lindex [ext $dDA] 1]}]
set mDA {}
foreach dv $dDA { lassign $dv nm g sd; lappend mDA [list [mt $SW $nm] [mt $SW $g] [expr {$sd eq "r" ? "l" : "r"}]] }
while {[clash $xDA $dDA {vss da a}] || [clash [expr {-$xDA}] $mDA {vss db b}]} { set xDA [expr {$xDA - 0.05}] }
mir n $xDA $dDA {vss da a} $SW
set xCoreL [expr {min($xDA - [lindex [ext {{XDAE qd r} {XDA b l}}] 0], $xUA - [lindex [ext {{XUAE qd r} {XUA b l}}] 0])}]
set xCoreR [expr {max($xPDB + [lindex [ext {{XPDB pdb l}}] 1], -$xDA + [lindex [ext {{XDAE qd r} {XDA b l}}] 0])}]

set xL [expr {$xCoreL - 0.4}]

# --- set/reset latch, NOR pair, clk buffer
set x0 [expr {$xCoreR + $GAP}]
set xp [cols p $x0 {
    {{{XLBP m r} {XLBC a l}} {vdd lb mb}}
    {{{XLMP mb r} {XLMC b l}} {vdd lm m}}
}]
set xn [cols n $x0 {
    {{{XPDA pd r}} {vss a}}
    {{{XSET a r}} {vss mb}}
    {{{XLBN m r}} {vss mb}}
    {{{XLMN mb r}} {vss m}}
    {{{XRST b r}} {vss m}}
}]
set x0 [expr {max($xp, $xn) + $GAP}]
set xp [cols p $x0 {
    {{{XQP1 mb r} {XQP2 qb l}} {vdd q1 q}}
    {{{XBP1 m r} {XBP2 q l}} {vdd qb1 qb}}
}]
set xn [cols n $x0 {
    {{{XQN1 mb r}} {vss q}}
    {{{XQN2 qb r}} {vss q}}
    {{{XBN1 m r}} {vss qb}}
    {{{XBN2 q r}} {vss qb}}
}]
set x0 [expr {max($xp, $xn) + $GAP}]
set xp [cols p $x0 {
    {{{XC1P q r}} {vdd ckn}}
    {{{XC2P ckn r}} {vdd clk}}
}]
set xn [cols n $x0 {
    {{{XC1N q r}} {vss ckn}}
    {{{XC2N ckn r}} {vss clk}}
}]

# --- delayed enables: nb diode, two starved inverters (units joined), pd overrides, pd inverter
set x0 [expr {max($xp, $xn) + $GAP}]
set xp [cols p $x0 {
    {{{XNBP vbp r}} {vdd nb}}
    {{{XE1H_1 J:e1g r}} {vdd L:e1h} rail}
    {{{XE1H_2 J:e1g r}} {vdd L:e1h} rail}
    {{{XE1H_3 J:e1g r}} {vdd L:e1h} rail}
    {{{XE1H_4 R:e1g:vbp r} {XE1P clk l}} {vdd L:e1h qbd} rail}
    {{{XE2H_1 J:e2g r}} {vdd L:e2h} rail}
    {{{XE2H_2 J:e2g r}} {vdd L:e2h} rail}
    {{{XE2H_3 J:e2g r}} {vdd L:e2h} rail}
    {{{XE2H_4 R:e2g:vbp r} {XE2P qbd l}} {vdd L:e2h qd} rail}
    {{{XPQB pdb r}} {vdd qbd}}
    {{{XPDIP pd r}} {vdd pdb}}
}]
set xn [cols n $x0 {
    {{{XNBN nb r}} {vss nb}}
    {{{XE1F_1 J:e1n r}} {vss L:e1f} rail}
    {{{XE1F_2 J:e1n r}} {vss L:e1f} rail}
    {{{XE1F_3 J:e1n r}} {vss L:e1f} rail}
    {{{XE1F_4 R:e1n:nb r} {XE1N clk l}} {vss L:e1f qbd} rail}
    {{{XE2F_1 J:e2n r}} {vss L:e2f} rail}
    {{{XE2F_2 J:e2n r}} {vss L:e2f} rail}
    {{{XE2F_3 J:e2n r}} {vss L:e2f} rail}
    {{{XE2F_4 R:e2n:nb r} {XE2N qbd l}} {vss L:e2f qd} rail}
    {{{XPQD pd r}} {vss qd}}
    {{{XPDIN pd r}} {vss pdb}}
}]
set xR [expr {max($xp, $xn) + 0.4}]

# --- joined gates of the unit groups: a met1 link at mid-height (the riser is the R: unit's)
foreach {gn net} {e1g vbp e2g vbp e1n nb e2n nb} {
    set pts [lsort -real -index 0 $GJ($gn)]
    hm1 $net [lindex $pts 0 1] [lindex $pts 0 0] [lindex $pts end 0]
}
# --- local links (t, e1h, e2h, e1f, e2f): met1 across the columns' ends at one height, 0.1 um off the
# --- contacts towards the channel (clear of the ends of the long units' gate strips)
foreach n [array names LINK] {
    set pts [lsort -real -index 0 $LINK($n)]
    foreach p $pts { if {abs([lindex $p 1] - [lindex $pts 0 1]) > 0.001} { error "link $n not level" } }
    hm1 $n [lindex $pts 0 1] [lindex $pts 0 0] [lindex $pts end 0]
}

# --- straps: vclk and vclkb over one length (the inputs' wiring alike); the others from their first
# --- riser to their last
set xs [concat $SX(vclk) $SX(vclkb)]
set SX(vclk) $xs
set SX(vclkb) $xs
foreach n [array names SX] {
    set xs [lsort -real $SX($n)]
    set X0($n) [expr {[lindex $xs 0] - 0.2}]
    set X1($n) [expr {[lindex $xs end] + 0.2}]
    set h 0.1                                             ;# 0.2 um straps, 0.5 um apart
    r metal2 $X0($n) [expr {$TY($n)-$h}] $X1($n) [expr {$TY($n)+$h}]
}
foreach tr $TRACKS {
    foreach a $tr { foreach b $tr {
        if {$a ne $b && [info exists X0($a)] && [info exists X0($b)] && $X0($a) < $X1($b) + 0.3 && $X0($b) < $X1($a) + 0.3} {
            error "straps $a and $b overlap on one track"
        }
    } }
}

# --- rails with their taps, n-well over the PMOS row
foreach {n y kind} [list vss $YVSS ps vdd $YVDD ns] {
    r metal1 $xL [expr {$y-$RAIL}] $xR [expr {$y+$RAIL}]
    r ${kind}d [expr {$xL+0.3}] [expr {$y-0.21}] [expr {$xR-0.3}] [expr {$y+0.21}]
    r ${kind}c [expr {$xL+0.42}] [expr {$y-0.085}] [expr {$xR-0.42}] [expr {$y+0.085}]
    r locali [expr {$xL+0.34}] [expr {$y-0.085}] [expr {$xR-0.34}] [expr {$y+0.085}]
    r mcon [expr {$xL+0.42}] [expr {$y-0.085}] [expr {$xR-0.42}] [expr {$y+0.085}]
}
r nwell $xL [expr {$YP0 - 0.4}] $xR [expr {$YVDD + 0.5}]

# --- no two met1 pieces of different nets may touch (they are drawn blind to each other)
# (a riser beside another's via pad: 0.18 + half its width + 0.14 between centres)
foreach a $VS {
    lassign $a xa a0 a1 na wa
    foreach b $VS {
        lassign $b xb b0 b1 nb wb
        if {$na ne $nb && abs($xa-$xb) < 0.32 + max($wa,$wb)/2 && $a0 < $b1 + 0.14 && $b0 < $a1 + 0.14} {
            lappend BAD "risers of $na and $nb collide at x = $xa, $xb (y $a0..$a1, $b0..$b1)"
        }
    }
    foreach h $HS {
        lassign $h y x0 x1 nh
        if {$na ne $nh && $xa > $x0 - 0.4 && $xa < $x1 + 0.4 && $y > $a0 - 0.4 && $y < $a1 + 0.4} {
            lappend BAD "link of $nh crosses the riser of $na at x = $xa, y = $y"
        }
    }
}
if {[info exists BAD]} { foreach b [lsort -unique $BAD] { puts $b }; error "met1 collisions" }

# --- ports: vdd, vss on the rails (met1); the others on their straps (met2), at their left ends
set i 0
foreach n {vdd vss pd vbp vclk vclkb q qb clk} {
    incr i
    if {$n in {vdd vss}} {
        set y [expr {$n eq "vdd" ? $YVDD : $YVSS}]
        set x [expr {$xL + 0.5}]
        set lay metal1
    } else { set y $TY($n); set x [expr {$X0($n) + 0.2}]; set lay metal2 }
    r $lay [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    label $n c $lay
    port make $i
}
puts "gt_restore: [format %.2f [expr {$xR - $xL}]] x [format %.2f [expr {$YVDD - $YVSS + 2*$RAIL}]] um"

file mkdir build/layout
gds write build/layout/gt_restore.gds
quit -noprompt
