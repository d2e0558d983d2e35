* gt_coarse: coarse-trim charge current bank, ichg = k * I_R with k = (11 + c)/12, c = coarse code 0..15
* Ports: vdd vss pd vbp coarse0 coarse1 coarse2 coarse3 ichg
* Every current source is one unit of the bias mirror (pfet_01v8 w=0.5 l=4, gate vbp, I_R/12 at tt) as a
* separate instance (separate mismatch draws): 11 base units, on while pd = 0, plus 1, 2, 4, 8 units for
* coarse0..3. Each unit has its own PMOS switch in series at its drain (w=0.5 like the unit, so that in
* layout unit and switch are one stack with a merged middle diffusion); a branch is never cut by its gate.
* Switch gates: base units take pd itself (pd = 1 opens them); a code branch takes NAND(coarse_i, pdb),
* so a bit at 1 turns its branch on and pd opens every branch. All logic is static CMOS on full-swing
* inputs: no static current, in pd too (gt_bias also pulls vbp to vdd in pd).
* Off code units are steered, not stopped: each code unit has a second PMOS switch (gate h_i = NOT g_i)
* from its drain to a dump node dmp, which a copy of gt_tcap's steering switch holds at about V(ichg), so a
* unit carries its current all the time and only its destination changes with the bit.
* Why (code-step error, measured): with a plain drain switch the off unit's drain rose to vdd and the unit
* sat in triode at Vds = 0; when the bit turned on, the drain fell by about 1 V, its junction and the
* unit's gate-drain charge went into ichg and into vbp. coarse_tb, tt, (0,0) to (8,0): 5.1 fC beyond the
* settled current in the 2 us after coarse3 turned on, and a 4.8 mV dip of vbp (about 13 % more current
* in every vbp mirror for microseconds); in the macro the first period after (0,0) to (8,0) came 7.4
* counts short with the step 0.1 us after a rising edge of clk. Steered: vbp moves 0.02 to 0.03 mV, and
* -3.0 to -3.2 fC remain at tt, slow and fast: ichg itself rises about 30 mV with the larger current
* (the steering switch's Vsg) and its node charge comes out of the current; the macro's first period
* after the coarse step is now 1 count longer than a step of the current alone (Design notes, Review
* of the first cut). Cost: the
* off units' current, (15 - c) I_R/12 from vdd to vss (about 20 nA, 37 nW at the default code, tt).
* Every PMOS switch and gate has l >= 0.35 (pfet_01v8 at l=0.15 leaks nA at ff 70 C).
* Junctions: ad/as = w*0.29, pd/ps = 2*(w+0.29) (um).

.subckt gt_coarse vdd vss pd vbp coarse0 coarse1 coarse2 coarse3 ichg

* --- local pd inverter
XPDIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum; drives four NAND inputs
XPDIN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum

* --- switch drivers: g_i = NAND(coarse_i, pdb), low (branch on) when the bit is 1 and pd = 0
XG0PA g0 coarse0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND pull-up; minimum, drives 2^i switch gates
XG0PB g0 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND pull-up
XG0NA g0 coarse0 gn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND series pull-down
XG0NB gn0 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND series pull-down
XG1PA g1 coarse1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND pull-up; minimum, drives 2^i switch gates
XG1PB g1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND pull-up
XG1NA g1 coarse1 gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND series pull-down
XG1NB gn1 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND series pull-down
XG2PA g2 coarse2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND pull-up; minimum, drives 2^i switch gates
XG2PB g2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND pull-up
XG2NA g2 coarse2 gn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND series pull-down
XG2NB gn2 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND series pull-down
XG3PA g3 coarse3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND pull-up; minimum, drives 2^i switch gates
XG3PB g3 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND pull-up
XG3NA g3 coarse3 gn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND series pull-down
XG3NB gn3 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NAND series pull-down

* --- dump-switch drivers: h_i = NOT g_i
XH0P h0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ h0 = not g0: low (dump switches on) while the bit is 0 or pd = 1
XH0N h0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum
XH1P h1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ h1 = not g1: low (dump switches on) while the bit is 0 or pd = 1
XH1N h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum
XH2P h2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ h2 = not g2: low (dump switches on) while the bit is 0 or pd = 1
XH2N h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum
XH3P h3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ h3 = not g3: low (dump switches on) while the bit is 0 or pd = 1
XH3N h3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum

* --- base: 11 units, each with its own drain switch opened by pd
XUB01 nb01 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit: the bias mirror's unit, I_R/12
XSB01 ichg pd nb01 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch, same width as the unit (merged stack)
XUB02 nb02 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit: the bias mirror's unit, I_R/12
XSB02 ichg pd nb02 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch, same width as the unit (merged stack)
XUB03 nb03 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit: the bias mirror's unit, I_R/12
XSB03 ichg pd nb03 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch, same width as the unit (merged stack)
XUB04 nb04 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit: the bias mirror's unit, I_R/12
XSB04 ichg pd nb04 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch, same width as the unit (merged stack)
XUB05 nb05 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit: the bias mirror's unit, I_R/12
XSB05 ichg pd nb05 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch, same width as the unit (merged stack)
XUB06 nb06 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit: the bias mirror's unit, I_R/12
XSB06 ichg pd nb06 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch, same width as the unit (merged stack)
XUB07 nb07 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit: the bias mirror's unit, I_R/12
XSB07 ichg pd nb07 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch, same width as the unit (merged stack)
XUB08 nb08 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit: the bias mirror's unit, I_R/12
XSB08 ichg pd nb08 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch, same width as the unit (merged stack)
XUB09 nb09 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit: the bias mirror's unit, I_R/12
XSB09 ichg pd nb09 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch, same width as the unit (merged stack)
XUB10 nb10 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit: the bias mirror's unit, I_R/12
XSB10 ichg pd nb10 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch, same width as the unit (merged stack)
XUB11 nb11 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit: the bias mirror's unit, I_R/12
XSB11 ichg pd nb11 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch, same width as the unit (merged stack)

* --- coarse0: 1 unit(s), switched by g0
XU0_1 n0_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS0_1 ichg g0 n0_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD0_1 dmp h0 n0_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0

* --- coarse1: 2 unit(s), switched by g1
XU1_1 n1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS1_1 ichg g1 n1_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD1_1 dmp h1 n1_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0
XU1_2 n1_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS1_2 ichg g1 n1_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD1_2 dmp h1 n1_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0

* --- coarse2: 4 unit(s), switched by g2
XU2_1 n2_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS2_1 ichg g2 n2_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD2_1 dmp h2 n2_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0
XU2_2 n2_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS2_2 ichg g2 n2_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD2_2 dmp h2 n2_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0
XU2_3 n2_3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS2_3 ichg g2 n2_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD2_3 dmp h2 n2_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0
XU2_4 n2_4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS2_4 ichg g2 n2_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD2_4 dmp h2 n2_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0

* --- coarse3: 8 unit(s), switched by g3
XU3_1 n3_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_1 ichg g3 n3_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD3_1 dmp h3 n3_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0
XU3_2 n3_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_2 ichg g3 n3_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD3_2 dmp h3 n3_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0
XU3_3 n3_3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_3 ichg g3 n3_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD3_3 dmp h3 n3_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0
XU3_4 n3_4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_4 ichg g3 n3_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD3_4 dmp h3 n3_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0
XU3_5 n3_5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_5 ichg g3 n3_5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD3_5 dmp h3 n3_5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0
XU3_6 n3_6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_6 ichg g3 n3_6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD3_6 dmp h3 n3_6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0
XU3_7 n3_7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_7 ichg g3 n3_7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD3_7 dmp h3 n3_7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0
XU3_8 n3_8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_8 ichg g3 n3_8 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch: to ichg while the bit is 1
XD3_8 dmp h3 n3_8 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ dump switch: takes the unit's current to dmp while the bit is 0

* --- dump sink: the current of the off code units (15 - c units) goes to vss through a copy of gt_tcap's
* --- steering switch (PMOS w=1 l=0.5, gate at vss, source and n-well on dmp), so dmp sits where ichg sits
* --- (the Vsg that passes a few units' current: 0.8 to 0.9 V) and an off unit's drain stays within tens
* --- of mV of an on unit's: the unit stays saturated and nothing moves when its bit turns on.
XDS vss vss dmp dmp sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ copy of the steering switch MS1/MS2, own n-well on dmp

.ends gt_coarse
