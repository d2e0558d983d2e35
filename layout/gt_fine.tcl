# gt_fine layout: the fine-trim resistor string R and its seven switches (schematic: spice/gt_fine.spice).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gt_fine.tcl
# Writes build/layout/gt_fine.gds. The kit's generators paint each device flat into the cell (they draw at
# the origin; each row of stripes or device is moved to its place); the wiring is drawn here by hand: met1
# links between the stripes' heads, met1 risers from each tap to horizontal met2 straps below the binary
# stripes, met2 stubs to the cell's edges. Coordinates in um.
#
# Floorplan: one row of 237 res_high_po stripes (w = 0.35) at the generator's pitch,
# 0.83 um, every stripe upright and every top head on one line; left to right:
#   k = 0          dummy, as long as R_fix's stripes (both heads on vss)
#   k = 1..171     R_fix: 171 long stripes in series, rtop at the top head of k = 1
#   k = 172..234   the binary part: 63 stripes of 2 R_u each, bit 6 = 32, bit 5 = 16, bit 4 = 8, bit 3 = 4,
#                  bit 2 = 2, bit 1 = 1 stripe
#   k = 235        one column of two: bit 0 (R_u) at the top, a dummy below it down to the binary line
#   k = 236        dummy, as long as the binary stripes
# The string is one serpentine, k = 1 to 235: stripe k joins k + 1 at the bottom for odd k and at the top
# for even k, so every tap of the binary part but s0t (top of bit 1) lands at the bottom of the binary
# stripes; s0t comes down by a met2 line over the array. R_fix's last stripe (k = 171) ends at its bottom,
# 27 um below the binary stripes' bottom: the link to k = 172 rises on met1 along k = 172's foot (s6t).
# Every binary stripe has binary stripes (or R_fix's, of the same surroundings over their length) on both
# sides at the same pitch; the dummies close the row at both ends.
# Below the binary stripes, in the height that R_fix's longer stripes leave free (top to bottom): straps
# (met2) vss s0t s1t s2t s3t s4t s5t s6t; the switches MS6 .. MS0 in a row, each NMOS as the generator
# draws it (w vertical, its two diffusion strips rising to the straps, gate contact below); the p-tap row
# under a met1 vss strap; met2 stubs down to the bottom edge: fine0..6. On the top edge (the side that
# faces the macro's channel): met2 stubs rtop and vss at the left end, vdd at the right end. met3 and above
# stay free over the whole cell.

# --- device sizes (um): one edit each, as in spice/gt_fine.spice (its header gives the arithmetic)
set W    0.35        ;# every res_high_po stripe
set LF   94.49       ;# R_fix stripe (171 of them)
set L2   67.87       ;# binary stripe, 2 R_u
set L1   33.45       ;# bit 0, R_u
set LD   29.74       ;# the column's dummy: fills the column to the binary stripes' bottom line
set NF   171         ;# R_fix stripes
set SW   {3 0.15}    ;# switch NMOS w l

set PS 0.83          ;# stripe pitch (the generator's: 0.35 poly + 0.48 apart)
set HE 4.16          ;# a stripe's poly is l + 4.16 long (two heads of 2.08)
set X0 1.2           ;# centre of stripe 0
set YA 1.5           ;# bottom of R_fix's stripes (poly)
set P  0.7           ;# strap pitch (0.4 wide met2, 0.3 apart)
set OX 80            ;# drawn right of x = OX, clear of the generators' origin; moved back at the end

proc u {v} { format %.3fum [expr {round($v*200)/200.0}] }
proc r {layer x0 y0 x1 y1} {
    global OX
    box values [u [expr {$x0+$OX}]] [u $y0] [u [expr {$x1+$OX}]] [u $y1]
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc xk {k} { global X0 PS; expr {$X0 + $k*$PS} }
# move what the generator drew in the box (hw, hh) round the origin by (x, y): first up, where nothing
# else lies (x < OX), then east
proc place {hw hh x y} {
    global OX
    box values [u -$hw] [u -$hh] [u $hw] [u $hh]
    select area
    if {$y < 0} { move s [u [expr {-$y}]] } else { move n [u $y] }
    move e [u [expr {$x+$OX}]]
    select clear
}
# nx stripes of length l at places k0 .. k0+nx-1, poly from y0 up
proc stripes {l nx k0 y0} {
    global W HE PS
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w $W l $l nx $nx guard 0]]
    set hh [expr {($l + $HE)/2.0}]
    place [expr {$nx*$PS/2.0 + 1}] [expr {$hh + 1}] [expr {[xk $k0] + ($nx-1)*$PS/2.0}] [expr {$y0 + $hh}]
}

# every met1 piece of a net outside the stripes' own heads, for the check at the end: {net x0 y0 x1 y1}
set M1 {}
proc m1 {net x0 y0 x1 y1} {
    global M1
    r metal1 $x0 $y0 $x1 $y1
    lappend M1 [list $net $x0 $y0 $x1 $y1]
}
# via1 with its met1 and met2 pads at (x, y)
proc v1 {net x y} {
    m1 $net [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
    sq metal2 $x $y 0.2
    sq via1 $x $y 0.13
}
# a vertical met2 line at x from y0 to y1 (0.14 wide)
proc m2v {x y0 y1} { r metal2 [expr {$x-0.07}] [expr {min($y0,$y1)}] [expr {$x+0.07}] [expr {max($y0,$y1)}] }
# the strap stack: S = {net y ...}, first strap at y0, going down
proc stack {y0 nets} {
    global S P
    set S {}
    foreach n $nets { lappend S $n $y0; set y0 [expr {$y0 - $P}] }
}
proc sy {net} { global S; lindex $S [expr {[lsearch $S $net] + 1}] }
# met1 riser at x from y to the strap of net, with its via1; the strap runs from its first riser to its last
proc rise {net x y} {
    global RX LX
    set ys [sy $net]
    if {![info exists RX($net)] || $RX($net) < $x} { set RX($net) $x }
    if {![info exists LX($net)] || $LX($net) > $x} { set LX($net) $x }
    m1 $net [expr {$x-0.115}] [expr {min($y,$ys)}] [expr {$x+0.115}] [expr {max($y,$ys)}]
    v1 $net $x $ys
}

load gt_fine -silent
drc off

# --- the row: its heights (every top head on one line, TT)
set TT [expr {$YA + $LF + $HE}]          ;# top of every stripe's poly
set YB [expr {$TT - $L2 - $HE}]          ;# bottom of the binary stripes
set B0 [expr {$TT - $L1 - $HE}]          ;# bottom of bit 0
set TD [expr {$B0 - 0.52}]               ;# top of the column's dummy (0.52: the generator's end-to-end space)
if {abs($TD - $HE - $LD - $YB) > 0.006} { error "the column's dummy is [expr {$TD - $HE - $YB}] long, LD = $LD" }
set K1 [expr {$NF + 1}]                  ;# first binary stripe
set KC [expr {$NF + 64}]                 ;# the column
set KE [expr {$NF + 65}]                 ;# the right dummy

stripes $LF [expr {$NF + 1}] 0 $YA       ;# dummy and R_fix
stripes $L2 63 $K1 $YB                   ;# binary stripes
stripes $L1 1 $KC $B0                    ;# bit 0
stripes $LD 1 $KC $YB                    ;# the column's dummy
stripes $L2 1 $KE $YB                    ;# dummy

# --- links between heads (met1 on the heads' met1, 0.25 wide at each stripe's centre)
# taps: the last stripe of each bit's group
set LN([expr {$K1 + 31}]) s5t
set LN([expr {$K1 + 47}]) s4t
set LN([expr {$K1 + 55}]) s3t
set LN([expr {$K1 + 59}]) s2t
set LN([expr {$K1 + 61}]) s1t
set LN([expr {$K1 + 62}]) s0t
proc link {k y0 y1} {
    global LN
    set n [expr {[info exists LN($k)] ? $LN($k) : "n$k"}]
    m1 $n [expr {[xk $k]-0.125}] $y0 [expr {[xk [expr {$k+1}]]+0.125}] $y1
}
for {set k 1} {$k < $KC} {incr k} {
    if {$k == $NF} continue
    if {$k % 2} {
        set yb [expr {$k < $NF ? $YA : $YB}]
        link $k [expr {$yb+0.03}] [expr {$yb+0.53}]
    } else {
        link $k [expr {$TT-0.53}] [expr {$TT-0.03}]
    }
}
# s6t: R_fix's last bottom head (k = NF, odd) to the first binary stripe's bottom head, up along its foot
set x [xk $K1]
m1 s6t [expr {[xk $NF]-0.125}] [expr {$YA+0.03}] [expr {$x+0.125}] [expr {$YA+0.53}]
m1 s6t [expr {$x-0.125}] [expr {$YA+0.03}] [expr {$x+0.125}] [expr {$YB+0.53}]
# the column: bit 0's bottom head to the dummy's top head (vss)
set xc [xk $KC]
m1 vss [expr {$xc-0.125}] [expr {$TD-0.5}] [expr {$xc+0.125}] [expr {$B0+0.5}]

# --- straps below the binary stripes, and the met2 lines down over them
stack [expr {$YB - 1.7}] {vss s0t s1t s2t s3t s4t s5t s6t}
set yP [expr {$YB - 0.8}]                ;# pads where the lines from the array turn to met1
# dummies: a met2 line from the top head to the bottom head, through the vss strap; the right dummy's and
# the left dummy's lines go on up to the top edge (the vss ports), the left dummy's down past the strap
foreach {k t b} [list 0 $TT $YA $KE $TT $YB $KC $TD $YB] {
    set x [xk $k]
    v1 vss $x [expr {$t-1.2}]
    v1 vss $x [expr {$b+1.2}]
    m2v $x [expr {$t-1.2}] [expr {min($b+1.2, [sy vss])}]
}
set LX(vss) [xk 0]
set RX(vss) [xk $KE]
# s0t: from the top link of bit 1 and bit 0, down over the array between the two
set x [expr {[xk [expr {$KC-1}]] + $PS/2.0}]
v1 s0t $x [expr {$TT-0.28}]
m2v $x [expr {$TT-0.28}] $yP
v1 s0t $x $yP
rise s0t $x $yP
# s6t: its met1 rises along the first binary stripe's foot; a via to its strap on the way
rise s6t [xk $K1] [expr {$YB+0.28}]
# taps from the bottom links: s5t .. s1t (between the groups)
foreach {net j} {s5t 31 s4t 47 s3t 55 s2t 59 s1t 61} {
    rise $net [expr {[xk [expr {$K1 + $j}]] + $PS/2.0}] [expr {$YB+0.28}]
}

# --- the switches: MS6 .. MS0 left to right, each as drawn (w vertical, gate contact below); its left
# --- strip on s<i>t, its right strip on s<i-1>t (vss for MS0)
lassign $SW ws ls
set yS [expr {[sy s6t] - 3.2}]           ;# the generator's origin of each switch
set XS [expr {[xk $K1] + 1.6}]           ;# MS6
set PX 1.8                               ;# switch pitch
set nets {s6t s5t s4t s3t s2t s1t s0t vss}
for {set i 6} {$i >= 0} {incr i -1} {
    set x [expr {$XS + (6-$i)*$PX}]
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $ws l $ls guard 0 topc 0 botc 1]]
    place 0.8 2.0 $x $yS
    set ytop [expr {$yS + $ws/2.0 + 0.155}]
    rise [lindex $nets [expr {6-$i}]] [expr {$x-0.22}] [expr {$ytop-0.2}]
    rise [lindex $nets [expr {7-$i}]] [expr {$x+0.22}] [expr {$ytop-0.2}]
    # gate: its contact's met1 down to a via1, a met2 stub to the bottom edge (the port fine<i>)
    set yg [expr {$yS - 1.9}]
    m1 fine$i [expr {$x-0.145}] [expr {$yg}] [expr {$x+0.145}] [expr {$yS-1.505}]
    v1 fine$i $x $yg
    r metal2 [expr {$x-0.15}] 0 [expr {$x+0.15}] $yg
    set PIN(fine$i) [list $x 0.15]
}
set xEnd [expr {[xk $KE] + 1.2}]

# --- straps (met2)
foreach {n ys} $S {
    r metal2 [expr {$LX($n) - 0.2}] [expr {$ys-0.2}] [expr {$RX($n) + 0.2}] [expr {$ys+0.2}]
}

# --- p-tap row under the switches, a met1 vss strap on it, joined to the vss strap (met2) at both ends
set yt [expr {$yS - 2.6}]
set xt0 [expr {[xk $K1] + 0.6}]
r psd $xt0 [expr {$yt-0.21}] [expr {$xEnd-0.3}] [expr {$yt+0.21}]
r psc [expr {$xt0+0.12}] [expr {$yt-0.085}] [expr {$xEnd-0.42}] [expr {$yt+0.085}]
r locali [expr {$xt0+0.04}] [expr {$yt-0.085}] [expr {$xEnd-0.34}] [expr {$yt+0.085}]
r mcon [expr {$xt0+0.12}] [expr {$yt-0.085}] [expr {$xEnd-0.42}] [expr {$yt+0.085}]
m1 vss $xt0 [expr {$yt-0.2}] [expr {$xEnd-0.3}] [expr {$yt+0.2}]
foreach x [list [expr {$xEnd - 1.0}] [expr {[xk $K1 ] + 25}]] {
    m1 vss [expr {$x-0.115}] $yt [expr {$x+0.115}] [sy vss]
    v1 vss $x [sy vss]
}

# --- the top edge: rtop (k = 1's top head) and vss (the left dummy's line) at the left end, vdd (a stub
# --- alone) at the right end: the macro's vss and vdd straps lie over the two ends
set YT [expr {$TT + 1.0}]
set x [xk 1]
v1 rtop $x [expr {$TT-0.28}]
r metal2 [expr {$x-0.15}] [expr {$TT-0.28}] [expr {$x+0.15}] $YT
set PIN(rtop) [list $x [expr {$YT-0.15}]]
set x [xk 0]
r metal2 [expr {$x-0.15}] [expr {$TT-1.2}] [expr {$x+0.15}] $YT
set PIN(vss) [list $x [expr {$YT-0.15}]]
set x [expr {[xk $KE] + 0.6}]
r metal2 [expr {$x-0.15}] [expr {$YT-1.0}] [expr {$x+0.15}] $YT
set PIN(vdd) [list $x [expr {$YT-0.15}]]

# --- no two met1 pieces of different nets closer than 0.14 (drawn blind to each other); heads of
# --- stripes not in a link are met1 at each stripe's centre, 0.25 wide, and are left to the DRC
foreach a $M1 {
    lassign $a na ax0 ay0 ax1 ay1
    foreach b $M1 {
        lassign $b nb bx0 by0 bx1 by1
        if {$na eq $nb} { continue }
        if {$ax0 < $bx1 + 0.14 && $bx0 < $ax1 + 0.14 && $ay0 < $by1 + 0.14 && $by0 < $ay1 + 0.14} {
            error "met1 of $na and $nb too close: $a / $b"
        }
    }
}

# --- ports: labels on the met2 stubs
set i 0
foreach n {rtop vss vdd fine0 fine1 fine2 fine3 fine4 fine5 fine6} {
    incr i
    lassign $PIN($n) x y
    r metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    label $n c metal2
    port make $i
}

# --- the cell back to x = 0
box values [u [expr {$OX - 5}]] [u -5] [u [expr {$OX + 300}]] [u 200]
select area
move w [u $OX]
select clear

file mkdir build/layout
gds write build/layout/gt_fine.gds
quit -noprompt
