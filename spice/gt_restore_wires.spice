* gt_restore_wires: estimated wire loads of gt_restore (estimates, not extraction).
* Basis: met1/li1 at about 0.1 fF/um to the substrate and neighbours, plus gate fringe; the block is about
* 15 um x 10 um. The loads of the pins' routes outside the block belong to the next stage's bench load.
.subckt gt_restore_wires vss vclk vclkb a b t m mb q qb ckn clk qd qbd nb
CVCLK vclk vss 1f  $ estimate: 10 um of met1 from the pin to the input gate
CVCLKB vclkb vss 1f  $ estimate: as vclk
CA a vss 1.5f  $ estimate: 15 um of li1/met1 over six gates
CB b vss 1.5f  $ estimate: as a
CT t vss 0.5f  $ estimate: 5 um, tail to the hold pair
CM m vss 1f  $ estimate: 10 um, latch to the qb NOR
CMB mb vss 1f  $ estimate: as m
CQ q vss 1.5f  $ estimate: 15 um inside the block to the pin
CQB qb vss 1.5f  $ estimate: as q
CCKN ckn vss 0.5f  $ estimate: 5 um between the clk inverters
CCLK clk vss 1f  $ estimate: 10 um to the pin
CQD qd vss 1f  $ estimate: 10 um back to the enables of a
CQBD qbd vss 1f  $ estimate: 10 um back to the enables of b
CNB nb vss 1f  $ estimate: 10 um, bias diode to the two footers
.ends gt_restore_wires
