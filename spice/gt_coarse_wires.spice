* gt_coarse_wires: estimated wire loads of gt_coarse (estimates, not extraction).
* Basis: met1 at about 0.1 fF/um plus fringe; 26 unit stacks of about 6 um x 2 um in two rows, 40 um long.
.subckt gt_coarse_wires vss vbp ichg pdb g0 g1 g2 g3
CVBP vbp vss 4f  $ estimate: 40 um of met1 along the unit gates
CICHG ichg vss 4f  $ estimate: 40 um of met1 joining the 26 switch drains
CPDB pdb vss 1f  $ estimate: 10 um to the four NANDs
CG0 g0 vss 0.5f  $ estimate: 5 um to one switch
CG1 g1 vss 0.5f  $ estimate: 5 um to two switches
CG2 g2 vss 1f  $ estimate: 10 um to four switches
CG3 g3 vss 2f  $ estimate: 20 um to eight switches
.ends gt_coarse_wires
