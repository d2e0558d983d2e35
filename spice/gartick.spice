* Gartick wake-up timer macro: the top, wiring only.
* Drawn whole by layout/gartick.tcl (the blocks' own layouts placed and routed): a listed cell with its layout
* in every configuration that simulates the macro, so the benches instantiate its extraction, the routes
* between the blocks included (under --schematic, this wiring with no route loads).
* Ports: vdd vss pd coarse0..3 fine0..6 clk
*   pd = 1: power-down. coarse/fine: trim code, f rises with both. clk: 31.25 kHz at the trimmed code.
.subckt gartick vdd vss pd coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 clk
* self-biased current source: I_R = Vgs(MN1)/R; MN1 sits in gt_core (common-centroid with MN4/MN9)
xbias  vdd vss pd rtop nref vbp gt_bias
* fine trim: R of the bias loop, f rises with the code
xfine  rtop vss vdd fine0 fine1 fine2 fine3 fine4 fine5 fine6 gt_fine
* coarse trim: charge current ichg = k * I_R, k = (11 + code)/12
xcoarse vdd vss pd vbp coarse0 coarse1 coarse2 coarse3 ichg gt_coarse
* timing capacitors C1/C2 with steering (q = 0: C1 charges) and discharge
xtcap  vdd vss ichg q qb c1 c2 gt_tcap
* matched trio, current comparators and clamped latch
xcore  vdd vss pd vbp rtop nref c1 c2 vclk vclkb gt_core
* level restorer: low-swing latch outputs to full-swing q, qb and clk
xrest  vdd vss pd vbp vclk vclkb q qb clk gt_restore
.ends gartick
