* gt_fine: 7-bit binary fine-trim bias resistor R (res_high_po), f rises with the code
* R = R_fix + sum((1 - fine_i) * 2^i * R_u) + on switches; a bit at 1 shorts its segment.
* String: rtop -> R_fix (8 segments) -> segment 6 .. segment 0 -> vss; the NMOS switches sit at the
* low-voltage end (their sources within about 100 mV of vss), so each sees the full code level as gate
* drive. Every resistor body (b) goes to vss: its distributed capacitance to the substrate.
* Range: R(0)/R(127) is about 1.27 (127 R_u about 27 % of R_fix), twice the first cut's 1.13, so that the
* reach holds three sigma of mismatch at both ends: at ss devices with R and C low (2.0 V, 0 C) the kit's
* poly CD of the ss corner widens every res_high_po body by 11 nm (sw_polycd, +3.3 % of w = 0.35 um, -3.3 % at
* ff), so f at code (0,0) sat 6 % above the ff figure at the same R and C corner (Design notes, Review of
* the first cut). The LSB,
* about 0.17 to 0.21 % of R, stays far under the 0.4 % limit of the fine step.
* Sizes (res_high_po w=0.35, tt: weff 0.326 um, body 996.5 Ohm/um, one head of 718 Ohm an instance):
* each segment is ONE instance whose length gives 2^i R_u with its one head, L_i = (2^i R_u - R_head)/
* (body per um) - 0.247 um, R_u = 34.3 kOhm; the head's corner (+-12.5 %) follows the body's (+13.8/-14.8 %)
* within 2 %, so the carries stay within 0.1 LSB of one LSB (a string of 2^i unit instances, as in the
* first cut, cost 143 instances and a third of the macro's simulation time for the same accuracy).
* R_fix: 8 x l=2039.35 (about 16.3 MOhm).
.subckt gt_fine rtop vss vdd fine0 fine1 fine2 fine3 fine4 fine5 fine6
* vdd: unused by the string; kept in the port list of the plan (the switch gates come full swing from the
* code pins).
* R_fix: 8 equal segments so that the bias loop sees R's capacitance distributed along it
XRF0 rtop rf1 vss sky130_fd_pr__res_high_po w=0.35 l=2039.35
XRF1 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=2039.35
XRF2 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=2039.35
XRF3 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=2039.35
XRF4 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=2039.35
XRF5 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=2039.35
XRF6 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=2039.35
XRF7 rf7 s6t vss sky130_fd_pr__res_high_po w=0.35 l=2039.35
* binary segments: segment i (64 R_u down to R_u) between s<i>t and s<i>b = s<i-1>t; fine_i = 1 shorts it
* through an NMOS w=3 l=0.15 (Ron under 1 kOhm at 1.6 V gate drive: under 3 % of R_u)
XRU6 s6t s5t vss sky130_fd_pr__res_high_po w=0.35 l=2202.00
XMS6 s6t fine6 s5t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU5 s5t s4t vss sky130_fd_pr__res_high_po w=0.35 l=1100.52
XMS5 s5t fine5 s4t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU4 s4t s3t vss sky130_fd_pr__res_high_po w=0.35 l=549.78
XMS4 s4t fine4 s3t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU3 s3t s2t vss sky130_fd_pr__res_high_po w=0.35 l=274.40
XMS3 s3t fine3 s2t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU2 s2t s1t vss sky130_fd_pr__res_high_po w=0.35 l=136.72
XMS2 s2t fine2 s1t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU1 s1t s0t vss sky130_fd_pr__res_high_po w=0.35 l=67.88
XMS1 s1t fine1 s0t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU0 s0t vss vss sky130_fd_pr__res_high_po w=0.35 l=33.45
XMS0 s0t fine0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xw rtop vss fine0 fine1 fine2 fine3 fine4 fine5 fine6 gt_fine_wires
.ends gt_fine
