Gartick power: the whole macro's analog power at its default code, the restorer's apart
* The macro's blocks are wired as in spice/gartick.spice (a test holds the two wirings equal), except that
* the restorer's supply pin is sensed by its own 0 V ammeter. Figures (benches/figures.py power): analog_nw =
* mean of vdd * i(vdd) over whole periods from the end of the first one (five at 31 kHz), start-up circuit included; restore_nw likewise.
.include $ROOT/benches/lib/drive.spice

Vsup vs 0 {vdd}
Rsup vs vdd 10
Vimac vdd vddm 0
Virest vddm vddr 0
Xpd pd vdd 0 gt_pin v0=1 v1=0 t1=2u
Xcode c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 vdd 0 gt_code ca={coarse_def} fa={fine_def} cb={coarse_def} fb={fine_def}
* --- the top's wiring (gartick.spice), the restorer on vddr ---
xbias  vddm 0 pd rtop nref vbp gt_bias
xfine  rtop 0 vddm f0 f1 f2 f3 f4 f5 f6 gt_fine
xcoarse vddm 0 pd vbp c0 c1 c2 c3 ichg gt_coarse
xtcap  vddm 0 ichg q qb n_c1 n_c2 gt_tcap
xcore  vddm 0 pd vbp rtop nref n_c1 n_c2 vclk vclkb gt_core
xrest  vddr 0 pd vbp vclk vclkb q qb clk gt_restore
xwires 0 n_c1 n_c2 rtop nref vbp vclk vclkb ichg q qb f0 f1 f2 f3 f4 f5 f6 gartick_wires
Xload clk vdd 0 gt_clkload

.control
save v(clk) v(vddm) i(vimac) i(virest)
tran 20n 205u
wrdata power.txt v(clk) v(vddm) i(vimac) i(virest)
.endc
.end
