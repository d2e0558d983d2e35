* gt_coarse: coarse-trim charge current bank, ichg = k * I_R with k = (11 + c)/12, c = coarse code 0..15
* Ports: vdd vss pd vbp coarse0 coarse1 coarse2 coarse3 ichg
* Every current source is one unit of the bias mirror (pfet_01v8 w=0.5 l=4, gate vbp, I_R/12 at tt) as a
* separate instance (separate mismatch draws): 11 base units, on while pd = 0, plus 1, 2, 4, 8 units for
* coarse0..3. Each unit has its own PMOS switch in series at its drain (w=0.5 like the unit, so that in
* layout unit and switch are one stack with a merged middle diffusion); a branch is never cut by its gate.
* Switch gates: base units take pd itself (pd = 1 opens them); a code branch takes NAND(coarse_i, pdb),
* so a bit at 1 turns its branch on and pd opens every branch. All logic is static CMOS on full-swing
* inputs: no static current, in pd too (gt_bias also pulls vbp to vdd in pd).
* Off branch drain: an open switch leaves the unit's drain to rise to vdd (the unit then carries no current).
* Precaution: the node is one merged diffusion between two w=0.5 devices per unit (about 0.3 fF), not a
* shared branch wire, so the charge that it dumps into ichg when the bit turns on is about
* 0.3 fF x (vdd - V(ichg)) per unit, a few fC for the 8-unit branch, against 1.3 pF x 0.6 V on a timing
* capacitor; coarse_tb measures it (inj_fc). A drain pulled to ground while off would burn the unit's
* current; one clamped at ichg would need a buffer: neither is worth a few fC at a code change.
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
+ $ drain switch

* --- coarse1: 2 unit(s), switched by g1
XU1_1 n1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS1_1 ichg g1 n1_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch
XU1_2 n1_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS1_2 ichg g1 n1_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch

* --- coarse2: 4 unit(s), switched by g2
XU2_1 n2_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS2_1 ichg g2 n2_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch
XU2_2 n2_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS2_2 ichg g2 n2_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch
XU2_3 n2_3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS2_3 ichg g2 n2_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch
XU2_4 n2_4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS2_4 ichg g2 n2_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch

* --- coarse3: 8 unit(s), switched by g3
XU3_1 n3_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_1 ichg g3 n3_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch
XU3_2 n3_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_2 ichg g3 n3_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch
XU3_3 n3_3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_3 ichg g3 n3_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch
XU3_4 n3_4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_4 ichg g3 n3_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch
XU3_5 n3_5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_5 ichg g3 n3_5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch
XU3_6 n3_6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_6 ichg g3 n3_6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch
XU3_7 n3_7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_7 ichg g3 n3_7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch
XU3_8 n3_8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ unit
XS3_8 ichg g3 n3_8 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ drain switch

* estimated wire loads (replaced by extraction when the block is drawn)
XW vss vbp ichg pdb g0 g1 g2 g3 gt_coarse_wires

.ends gt_coarse
