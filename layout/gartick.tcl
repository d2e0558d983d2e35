# gartick layout: the whole macro, the six drawn blocks placed and wired by hand (schematic:
# spice/gartick.spice). Run from the project's root, after the blocks' own scripts (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gartick.tcl
# Reads build/layout/gt_*.gds (read-only: the blocks are written back as their own scripts drew them) and
# writes build/layout/gartick.gds. Coordinates in um, origin at the macro's lower left corner.
#
# Floorplan (y up):
#   top edge     pins pd, coarse0..3 (met3)
#   row B        gt_coarse | gt_bias                          the bias and its mirror copies
#   channel M    lanes (met3), bottom to top: ichg vss q qb vdd vbp pd nref rtop
#   row A        gt_tcap (upside down) | gt_core | gt_restore   the timing path, left to right
#   channel F    rtop, vss
#   gt_fine      the fine-trim string, pins fine0..6 on the bottom edge
#   vss on a met4 strap along the left edge, vdd along the right edge (pins; a chip's met5 rails reach
#   them), each block's supply trunks joined to the vss and vdd lanes.
# Routes: lanes run along the channels on met3, each drop to a block's port runs on met4 (so a drop crosses
# the lanes and the blocks' own met1 to met3 freely) and ends on a via stack at a point of the port's strap
# where the levels above it are clear (points read from each block's layout, in its own coordinates).
# The timing nodes stay apart from the clock: c1 and c2 run on met4 from gt_tcap's ports along the top of
# gt_core to its sense straps, never beside q, qb or clk; ichg comes down from gt_coarse in the lowest lane;
# q and qb leave gt_restore upward and meet gt_tcap from the channel, a vss lane between them and ichg;
# vclk and vclkb cross the 2 um gap from gt_core to gt_restore straight, on their own levels.

gds readonly true
foreach c {gt_fine gt_bias gt_coarse gt_core gt_tcap gt_restore} { gds read build/layout/$c.gds }

proc u {v} { format %.3fum [expr {round($v*200)/200.0}] }
proc r {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# --- the blocks: bounding box (um) and port label centres, in each block's own coordinates
proc um {v} { expr {$v / 200.0} }
foreach c {gt_fine gt_bias gt_coarse gt_core gt_tcap gt_restore} {
    load $c
    select top cell
    set BB($c) [lmap v [box values] {um $v}]
    select clear
}
load gartick -silent

# place block c with its bounding box's lower left corner at (x, y); o = "" or "v" (upside down)
proc put {c x y {o ""}} {
    global BB T
    box values [u $x] [u $y] [u $x] [u $y]
    if {$o eq ""} { getcell $c } else { getcell $c $o }
    select clear
    set T($c) [list $x $y $o]
}
# a point of block c, given in its own coordinates, in the macro's
proc at {c px py} {
    global BB T
    lassign $BB($c) x0 y0 x1 y1
    lassign $T($c) x y o
    if {$o eq "v"} { return [list [expr {$x + $px - $x0}] [expr {$y + $y1 - $py}]] }
    return [list [expr {$x + $px - $x0}] [expr {$y + $py - $y0}]]
}
proc W {c} { global BB; lassign $BB($c) x0 y0 x1 y1; expr {$x1 - $x0} }
# x of a point dx left of block c's right edge, in its own coordinates (ports at a block's right end)
proc XR {c dx} { global BB; expr {[lindex $BB($c) 2] - $dx} }
proc H {c} { global BB; lassign $BB($c) x0 y0 x1 y1; expr {$y1 - $y0} }

# --- wiring primitives: metal level n (1..5), lane width 0.4 (met5 1.6)
set WD {0 0.23 0.23 0.4 0.4 1.6}
proc wire {n x0 y0 x1 y1 {w 0}} {
    global WD
    if {$w == 0} { set w [lindex $WD $n] }
    set h [expr {$w / 2.0}]
    r metal$n [expr {min($x0,$x1)-$h}] [expr {min($y0,$y1)-$h}] [expr {max($x0,$x1)+$h}] [expr {max($y0,$y1)+$h}]
}
# a path through points {x y x y ...}: horizontal and vertical legs only
proc path {n pts {w 0}} {
    foreach {x0 y0} [lrange $pts 0 end-2] {x1 y1} [lrange $pts 2 end] {
        if {$x1 eq ""} break
        if {$x0 != $x1 && $y0 != $y1} { error "path leg ($x0,$y0)-($x1,$y1) is not straight" }
        wire $n $x0 $y0 $x1 $y1 $w
    }
}
# via stack at (x, y) from metal level a up to level b, with a pad of the sizes the rules ask on each
set PAD {0 0.18 0.23 0.25 0.25 1.0}
set CUT {0 0.13 0.14 0.16 0.59}
proc stack {x y a b} {
    global PAD CUT
    for {set n $a} {$n <= $b} {incr n} { sq metal$n $x $y [lindex $PAD $n] }
    for {set n $a} {$n < $b} {incr n} { sq via$n $x $y [lindex $CUT $n] }
}
# a drop: from the port's strap (level a) at block point (px, py) up to met4, then on met4 to (x, y)
# (a straight leg), then down to lane level b there
proc drop {c px py a x y {b 3}} {
    lassign [at $c $px $py] xp yp
    stack $xp $yp $a 4
    path 4 [list $xp $yp $x $y]
    stack $x $y $b 4
}

# --- floorplan
set XL  3.0                                  ;# left of the blocks: the vss strap (x 0 to 2)
set G   3.0                                  ;# gap between neighbours in a row
set P   1.0                                  ;# lane pitch (met3 0.4 wide, 0.6 apart)
# gt_fine at the bottom, its pins on the macro's bottom edge
set YF  0.0
set FH  [H gt_fine]
# channel F: lanes just under row A, top to bottom
set YA  [expr {$YF + $FH + 6.5}]
# (1.34 um or more from gt_tcap's plates, whose edge lies 0.2 um above row A's floor: capm.11)
foreach {n k} {vss 1 vdd 2 vbp 3 pd 4 rtop 5} { set LF($n) [expr {$YA - 0.5 - $k*$P}] }
# row A: gt_tcap upside down (its ports face the channel above), gt_core, gt_restore at gt_core's
# output end, raised so that its vclk stub is level with gt_core's vclk strap
set XT  $XL
set XC  [expr {$XT + [W gt_tcap] + $G}]
set XR  [expr {$XC + [W gt_core] + 2.0}]
put gt_tcap $XT $YA v
put gt_core $XC $YA
set yclk [lindex [at gt_core 0 -15.77] 1]
put gt_restore $XR [expr {$YA + ($yclk - $YA) - (8.76 - [lindex $BB(gt_restore) 1])}]
# channel M: lanes over row A, bottom to top
set YAT [expr {$YA + max([H gt_tcap], [H gt_core])}]
set k 0
foreach n {ichg vss q qb vdd vbp pd nref rtop} { incr k; set LM($n) [expr {$YAT + $k*$P}] }
# row B: gt_coarse, gt_bias
set YB  [expr {$LM(rtop) + $P + 0.5}]   ;# gt_bias's MIM 1.34 um or more above the top lane (capm.11)
put gt_coarse $XL $YB
put gt_bias [expr {$XL + [W gt_coarse] + $G}] $YB
set YT  [expr {$YB + max([H gt_coarse], [H gt_bias]) + 1.0}]
set XE  [expr {$XR + [W gt_restore] + 1.0}]  ;# the vdd strap, XE to XE + 2
set WM  [expr {$XE + 2.0}]
put gt_fine [expr {($WM - [W gt_fine]) / 2.0}] $YF

# --- routes. A lane is drawn from its leftmost to its rightmost drop (xs: the drops' x).
proc lane {y xs} { wire 3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y }
proc X {c px py} { lindex [at $c $px $py] 0 }
proc Y {c px py} { lindex [at $c $px $py] 1 }

# supply straps on met4, full height: vss on the left edge, vdd on the right
r metal4 0 0 2 $YT
r metal4 $XE 0 $WM $YT
# a lane joins its strap by a via beside the strap and a met4 bridge, so that each strap stays one
# unbroken piece of met4 (the pin that the LEF gives)
proc tovss {y} { stack 2.6 $y 3 4; r metal4 1.9 [expr {$y-0.25}] 2.6 [expr {$y+0.25}] }
proc tovdd {y} { global XE; stack [expr {$XE - 0.6}] $y 3 4; r metal4 [expr {$XE - 0.6}] [expr {$y-0.25}] [expr {$XE + 0.1}] [expr {$y+0.25}] }

# c1, c2: gt_tcap's ports (met2 stubs; met3 and met4 clear over them) to gt_core's sense straps, on met4
# along the top of gt_tcap (clear of its plates' met4 strips) and of gt_core, c2 level with its strap
lassign [at gt_tcap 2.56 0.0] x2 y2
lassign [at gt_core 59.84 -4.02] x2c y2c
stack $x2 $y2 2 4
path 4 [list $x2 $y2 $x2 $y2c $x2c $y2c]
stack $x2c $y2c 2 4
lassign [at gt_tcap -2.56 0.0] x1 y1
lassign [at gt_core 63.43 -6.22] x1c y1c
set yc1 [expr {$y1 + 1.3}]
stack $x1 $y1 2 4
path 4 [list $x1 $y1 $x1 $yc1 $x1c $yc1 $x1c $y1c]
stack $x1c $y1c 2 4

# ichg: gt_coarse's switch drains (met2 strap) down to the lowest lane, to gt_tcap's steering pair
# (met1) by a met3 riser through gt_tcap's port band
lassign [at gt_tcap 0 0] xi yi
stack $xi $yi 1 3
wire 3 $xi $yi $xi $LM(ichg)
set xic [X gt_coarse 68.8 -10.5]
drop gt_coarse 68.8 -10.5 2 $xic $LM(ichg)
lane $LM(ichg) [list $xi $xic]

# q, qb: gt_tcap's switch gates (met1) up on met3 through its port band, on met4 across the lanes below
# theirs; from gt_restore's output straps (met2) up on met4
set ytop [expr {$YAT - 0.4}]
foreach {n px} {q -1.6 qb 1.6} {
    lassign [at gt_tcap $px -1.0] xq yq
    stack $xq $yq 1 3
    wire 3 $xq $yq $xq $ytop
    stack $xq $ytop 3 4
    wire 4 $xq $ytop $xq $LM($n)
    stack $xq $LM($n) 3 4
    set XQ($n) $xq
}
foreach {n px py} {q 42.12 11.56 qb 40.19 10.16} {
    set xr [X gt_restore $px $py]
    drop gt_restore $px $py 2 $xr $LM($n)
    lane $LM($n) [list $XQ($n) $xr]
}

# vclk (met2) and vclkb (met3 in gt_core, met2 in gt_restore) straight across the gap
lassign [at gt_core 109.6 -15.77] xa ya
lassign [at gt_restore 19.15 8.76] xb yb
wire 2 $xa $ya $xb $yb 0.4
lassign [at gt_core 110.12 -16.77] xa ya
lassign [at gt_restore 19.15 7.36] xb yb
stack $xb $yb 2 3
r metal3 [expr {$xa-0.2}] [expr {min($ya,$yb)-0.2}] [expr {$xb+0.2}] [expr {max($ya,$yb)+0.2}]

# rtop: gt_bias (MN2's source strap) down to its lane; from the lane down over gt_core's right end to its
# rtop strap (MN1's gate) and on to channel F and gt_fine
set xrb [X gt_bias 68.05 -10.48]
drop gt_bias 68.05 -10.48 2 $xrb $LM(rtop)
lassign [at gt_core 92.8 -12.27] xrc yrc
stack $xrc $LM(rtop) 3 4
wire 4 $xrc $LM(rtop) $xrc $LF(rtop)
stack $xrc $yrc 2 4
stack $xrc $LF(rtop) 3 4
lane $LM(rtop) [list $xrc $xrb]

# nref: gt_bias (PM1's drain strap) to gt_core (MN1's drains)
set xnb [X gt_bias 77.02 -0.70]
drop gt_bias 77.02 -0.70 2 $xnb $LM(nref)
lassign [at gt_core 93.94 -13.67] xnc ync
stack $xnc $LM(nref) 3 4
wire 4 $xnc $LM(nref) $xnc $ync
stack $xnc $ync 2 4
lane $LM(nref) [list $xnc $xnb]

# vbp and pd: gt_bias, gt_coarse and gt_restore on channel M; gt_core on channel F; the two joined by
# met4 links through the gap between gt_core and gt_restore
set xg(vbp) [expr {$XR - 1.4}]
set xg(pd)  [expr {$XR - 0.6}]
foreach n {vbp pd} {
    stack $xg($n) $LF($n) 3 4
    wire 4 $xg($n) $LF($n) $xg($n) $LM($n)
    stack $xg($n) $LM($n) 3 4
}
set xs [list $xg(vbp)]
# (gt_coarse's vbp and pd straps end at its right end: their points follow that edge)
foreach {c px py a} [list gt_bias 23.5 -20.9 3  gt_coarse [XR gt_coarse 3.63] -16.75 2  gt_restore 18.48 15.76 2] {
    set x [X $c $px $py]; lappend xs $x
    drop $c $px $py $a $x $LM(vbp)
}
lane $LM(vbp) $xs
set xs [list $xg(pd)]
foreach {c px py a} [list gt_bias 21.9 -11.2 3  gt_coarse [XR gt_coarse 4.77] -9.8 2  gt_restore 61.49 14.36 2] {
    set x [X $c $px $py]; lappend xs $x
    drop $c $px $py $a $x $LM(pd)
}
lane $LM(pd) $xs
foreach {n px py} {vbp 23.5 -27.3 pd 21.9 -15.77} {
    set x [X gt_core $px $py]
    drop gt_core $px $py 3 $x $LF($n)
    lane $LF($n) [list $x $xg($n)]
}
# the pd pin: gt_bias's pd riser on to the top edge
set xpd [X gt_bias 21.9 -11.2]
wire 4 $xpd [Y gt_bias 21.9 -11.2] $xpd $YT

# vss: lanes from the left strap; vdd: lanes from the right strap
set xs {2.6}
foreach {c px py a} {gt_bias 20.3 -18.8 3  gt_coarse 22.71 -18.55 2} {
    set x [X $c $px $py]; lappend xs $x
    drop $c $px $py $a $x $LM(vss)
}
lassign [at gt_tcap -5.0 -2.1] x y
stack $x $y 1 3
wire 3 $x $y $x $LM(vss)
lappend xs $x
lane $LM(vss) $xs
tovss $LM(vss)
set xs [list [expr {$XE - 0.6}]]
foreach {c px py a} {gt_bias 21.1 -17.6 3  gt_coarse 26.48 -17.45 2  gt_restore 57.22 23.27 1  gt_tcap -15 -3.15 1} {
    set x [X $c $px $py]; lappend xs $x
    drop $c $px $py $a $x $LM(vdd)
}
lane $LM(vdd) $xs
tovdd $LM(vdd)
set xs {2.6}
foreach {c px py a} {gt_core 20.3 -23.8 3  gt_restore 57.22 0.0 1} {
    set x [X $c $px $py]; lappend xs $x
    drop $c $px $py $a $x $LF(vss)
}
lane $LF(vss) $xs
tovss $LF(vss)
set x [X gt_core 21.1 -28.0]
drop gt_core 21.1 -28.0 3 $x $LF(vdd)
lane $LF(vdd) [list $x [expr {$XE - 0.6}]]
tovdd $LF(vdd)

# coarse0..3: from gt_coarse's code straps (met2, their left ends) up to the top edge on met3
foreach {i px py} {0 27.80 -2.10 1 30.43 -1.40 2 33.05 -0.70 3 35.66 0.00} {
    lassign [at gt_coarse $px $py] x y
    stack $x $y 2 3
    wire 3 $x $y $x $YT
    set PIN(coarse$i) [list metal3 $x [expr {$YT - 0.2}]]
}
# clk: gt_restore's output strap (met2) to the right edge on met3, under the vdd strap
lassign [at gt_restore 50.95 9.46] x y
stack $x $y 2 3
wire 3 $x $y $WM $y
set PIN(clk) [list metal3 [expr {$WM - 0.2}] $y]
set PIN(pd)  [list metal4 $xpd [expr {$YT - 0.2}]]
set PIN(vss) [list metal4 1.0 [expr {$YT - 0.5}]]
set PIN(vdd) [list metal4 [expr {$XE + 1.0}] [expr {$YT - 0.5}]]

# --- gt_fine: its ports rtop and vss at its top left end, vdd at its top right end (met2 stubs on its top
# --- edge), fine0..6 on its bottom edge, the macro's pins there
set yft [expr {$YF + $FH - 0.15}]
lassign [at gt_fine 2.03 [expr {$FH - 0.15}]] xfr yfr
wire 2 $xfr $yfr $xfr $LF(rtop) 0.3
stack $xfr $LF(rtop) 2 3
lane $LF(rtop) [list $xfr $xrc]
# vss and vdd straight up into the straps over the two ends
foreach {n px x0 x1} [list vss 1.2 0 2 vdd 197.68 $XE $WM] {
    lassign [at gt_fine $px [expr {$FH - 0.15}]] x y
    if {$x - 0.25 < $x0 || $x + 0.25 > $x1} { error "gt_fine's $n port at x = $x is not under its strap ($x0 to $x1)" }
    stack $x $y 2 4
}
foreach i {0 1 2 3 4 5 6} {
    set PIN(fine$i) [list metal2 [X gt_fine [expr {145.56 + (6 - $i)*1.8}] 0.2] 0.2]
}

# --- pins: labels on metal in the top cell, in the schematic's port order
set i 0
foreach n {vdd vss pd coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 clk} {
    incr i
    if {![info exists PIN($n)]} { puts "no pin $n"; continue }
    lassign $PIN($n) layer x y
    sq $layer $x $y 0.2
    label $n c $layer
    port make $i
    if {$n eq "vdd"} {
        port use power; port class bidirectional
    } elseif {$n eq "vss"} {
        port use ground; port class bidirectional
    } else {
        port use signal; port class [expr {$n eq "clk" ? "output" : "input"}]
    }
}

file mkdir build/layout
gds write build/layout/gartick.gds
# the macro's LEF: its size, pins on their metal, the rest of its metal as obstruction (-hide)
lef write build/layout/gartick -hide
quit -noprompt
