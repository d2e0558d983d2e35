* gt_fine: 7-bit binary fine-trim bias resistor R (res_high_po), f rises with the code
* R = R_fix + sum((1 - fine_i) * 2^i * R_u) + on switches; a bit at 1 shorts its segment.
* String: rtop -> R_fix -> segment 6 .. segment 0 -> vss; the NMOS switches sit at the low-voltage end
* (their sources within about 100 mV of vss), so each sees the full code level as gate drive. Every
* resistor body (b) goes to vss: its distributed capacitance to the substrate.
* Drawn (layout/gt_fine.tcl): one device here is one drawn stripe, in the layout's order, so that the
* macro's simulations and this schematic hold the same heads and the same distributed capacitance. Magic's
* extraction names a w = 0.35 stripe sky130_fd_pr__res_high_po_0p35; in the kit's model set that signoff
* simulates it is sky130_fd_pr__res_high_po at w = 0.35, the model of the earlier schematic. (The kit's
* separate ngspice library, libs.tech/ngspice, models the 0p35 device apart, 13 % higher at the same l; it
* is not what the benches run.)
* Range: R(0)/R(127) is about 1.27 (127 R_u about 27 % of R_fix), so that the reach holds three sigma of
* mismatch at both ends: at ss the kit's poly CD widens every res_high_po body by 11 nm (sw_polycd, +3.3 %
* of w = 0.35 um, -3.3 % at ff; design notes, review of the first cut). The LSB, about 0.17 to 0.21 % of
* R, stays far under the 0.4 % limit of the fine step.
* Sizes (w = 0.35, tt: weff = 0.35 - 0.001 - 0.0672 * 0.34 = 0.32615 um, body 325 / weff = 996.47 Ohm/um of
* leff = l + 0.247, one head of 345.83 / (weff + 0.1558) = 717.56 Ohm an instance, from the kit's model):
* R(l) = 717.56 + 996.47 (l + 0.247). Each stripe carries its own head, so a length is solved for its
* count of heads:
*   R_u = R(33.45) = 34.296 kOhm: bit 0, one stripe; bits 1 to 6: 1, 2, 4, 8, 16, 32 stripes of 2 R_u,
*   l = (2 R_u - 717.56) / 996.47 - 0.247 = 67.87 (the weights are whole stripes: the carry 63 to 64
*   compares 32 stripes with 31 stripes + R_u).
*   R_fix = 171 stripes of l = 94.49 (95.120 kOhm each): 16.2656 MOhm against 8 x R(2039.35) = 16.2649
*   MOhm before. 171 + 66 stripes fill the macro's width (237 at 0.83 um: 197.5 um); R_fix's stripes are
*   the ones that R_fix needs at that count, 27 um longer than the binary stripes, and the binary part's
*   switches and straps sit in that height under them: the block is 197.5 x 101 um.
*   Body length 22,700 um at 0.83 um pitch: about 18,800 um2 of stripes.
.subckt gt_fine rtop vss vdd fine0 fine1 fine2 fine3 fine4 fine5 fine6
* vdd: unused by the string; kept in the port list of the plan (the switch gates come full swing from the
* code pins); drawn as a port stub alone.
* switches: fine_i = 1 shorts segment i through an NMOS w=3 l=0.15 (Ron under 1 kOhm at 1.6 V gate
* drive: under 3 % of R_u)
* R_fix: 171 stripes, rtop at the first one's top head, s6t at the last one's bottom head
XRF1 rtop rf1 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF4 rf3 rf4 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF5 rf4 rf5 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF6 rf5 rf6 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF7 rf6 rf7 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF8 rf7 rf8 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF9 rf8 rf9 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF10 rf9 rf10 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF11 rf10 rf11 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF12 rf11 rf12 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF13 rf12 rf13 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF14 rf13 rf14 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF15 rf14 rf15 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF16 rf15 rf16 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF17 rf16 rf17 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF18 rf17 rf18 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF19 rf18 rf19 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF20 rf19 rf20 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF21 rf20 rf21 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF22 rf21 rf22 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF23 rf22 rf23 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF24 rf23 rf24 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF25 rf24 rf25 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF26 rf25 rf26 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF27 rf26 rf27 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF28 rf27 rf28 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF29 rf28 rf29 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF30 rf29 rf30 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF31 rf30 rf31 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF32 rf31 rf32 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF33 rf32 rf33 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF34 rf33 rf34 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF35 rf34 rf35 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF36 rf35 rf36 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF37 rf36 rf37 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF38 rf37 rf38 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF39 rf38 rf39 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF40 rf39 rf40 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF41 rf40 rf41 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF42 rf41 rf42 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF43 rf42 rf43 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF44 rf43 rf44 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF45 rf44 rf45 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF46 rf45 rf46 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF47 rf46 rf47 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF48 rf47 rf48 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF49 rf48 rf49 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF50 rf49 rf50 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF51 rf50 rf51 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF52 rf51 rf52 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF53 rf52 rf53 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF54 rf53 rf54 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF55 rf54 rf55 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF56 rf55 rf56 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF57 rf56 rf57 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF58 rf57 rf58 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF59 rf58 rf59 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF60 rf59 rf60 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF61 rf60 rf61 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF62 rf61 rf62 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF63 rf62 rf63 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF64 rf63 rf64 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF65 rf64 rf65 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF66 rf65 rf66 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF67 rf66 rf67 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF68 rf67 rf68 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF69 rf68 rf69 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF70 rf69 rf70 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF71 rf70 rf71 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF72 rf71 rf72 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF73 rf72 rf73 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF74 rf73 rf74 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF75 rf74 rf75 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF76 rf75 rf76 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF77 rf76 rf77 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF78 rf77 rf78 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF79 rf78 rf79 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF80 rf79 rf80 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF81 rf80 rf81 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF82 rf81 rf82 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF83 rf82 rf83 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF84 rf83 rf84 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF85 rf84 rf85 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF86 rf85 rf86 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF87 rf86 rf87 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF88 rf87 rf88 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF89 rf88 rf89 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF90 rf89 rf90 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF91 rf90 rf91 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF92 rf91 rf92 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF93 rf92 rf93 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF94 rf93 rf94 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF95 rf94 rf95 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF96 rf95 rf96 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF97 rf96 rf97 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF98 rf97 rf98 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF99 rf98 rf99 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF100 rf99 rf100 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF101 rf100 rf101 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF102 rf101 rf102 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF103 rf102 rf103 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF104 rf103 rf104 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF105 rf104 rf105 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF106 rf105 rf106 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF107 rf106 rf107 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF108 rf107 rf108 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF109 rf108 rf109 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF110 rf109 rf110 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF111 rf110 rf111 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF112 rf111 rf112 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF113 rf112 rf113 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF114 rf113 rf114 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF115 rf114 rf115 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF116 rf115 rf116 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF117 rf116 rf117 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF118 rf117 rf118 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF119 rf118 rf119 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF120 rf119 rf120 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF121 rf120 rf121 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF122 rf121 rf122 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF123 rf122 rf123 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF124 rf123 rf124 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF125 rf124 rf125 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF126 rf125 rf126 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF127 rf126 rf127 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF128 rf127 rf128 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF129 rf128 rf129 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF130 rf129 rf130 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF131 rf130 rf131 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF132 rf131 rf132 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF133 rf132 rf133 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF134 rf133 rf134 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF135 rf134 rf135 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF136 rf135 rf136 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF137 rf136 rf137 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF138 rf137 rf138 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF139 rf138 rf139 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF140 rf139 rf140 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF141 rf140 rf141 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF142 rf141 rf142 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF143 rf142 rf143 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF144 rf143 rf144 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF145 rf144 rf145 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF146 rf145 rf146 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF147 rf146 rf147 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF148 rf147 rf148 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF149 rf148 rf149 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF150 rf149 rf150 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF151 rf150 rf151 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF152 rf151 rf152 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF153 rf152 rf153 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF154 rf153 rf154 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF155 rf154 rf155 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF156 rf155 rf156 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF157 rf156 rf157 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF158 rf157 rf158 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF159 rf158 rf159 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF160 rf159 rf160 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF161 rf160 rf161 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF162 rf161 rf162 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF163 rf162 rf163 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF164 rf163 rf164 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF165 rf164 rf165 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF166 rf165 rf166 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF167 rf166 rf167 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF168 rf167 rf168 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF169 rf168 rf169 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF170 rf169 rf170 vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRF171 rf170 s6t vss sky130_fd_pr__res_high_po_0p35 l=94.49
* segment 6: 32 stripes of 2 R_u
XR6_1 s6t b6_1 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_2 b6_1 b6_2 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_3 b6_2 b6_3 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_4 b6_3 b6_4 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_5 b6_4 b6_5 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_6 b6_5 b6_6 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_7 b6_6 b6_7 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_8 b6_7 b6_8 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_9 b6_8 b6_9 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_10 b6_9 b6_10 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_11 b6_10 b6_11 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_12 b6_11 b6_12 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_13 b6_12 b6_13 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_14 b6_13 b6_14 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_15 b6_14 b6_15 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_16 b6_15 b6_16 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_17 b6_16 b6_17 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_18 b6_17 b6_18 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_19 b6_18 b6_19 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_20 b6_19 b6_20 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_21 b6_20 b6_21 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_22 b6_21 b6_22 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_23 b6_22 b6_23 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_24 b6_23 b6_24 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_25 b6_24 b6_25 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_26 b6_25 b6_26 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_27 b6_26 b6_27 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_28 b6_27 b6_28 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_29 b6_28 b6_29 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_30 b6_29 b6_30 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_31 b6_30 b6_31 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR6_32 b6_31 s5t vss sky130_fd_pr__res_high_po_0p35 l=67.87
XMS6 s6t fine6 s5t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* segment 5: 16 stripes of 2 R_u
XR5_1 s5t b5_1 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_2 b5_1 b5_2 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_3 b5_2 b5_3 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_4 b5_3 b5_4 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_5 b5_4 b5_5 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_6 b5_5 b5_6 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_7 b5_6 b5_7 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_8 b5_7 b5_8 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_9 b5_8 b5_9 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_10 b5_9 b5_10 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_11 b5_10 b5_11 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_12 b5_11 b5_12 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_13 b5_12 b5_13 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_14 b5_13 b5_14 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_15 b5_14 b5_15 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR5_16 b5_15 s4t vss sky130_fd_pr__res_high_po_0p35 l=67.87
XMS5 s5t fine5 s4t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* segment 4: 8 stripes of 2 R_u
XR4_1 s4t b4_1 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR4_2 b4_1 b4_2 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR4_3 b4_2 b4_3 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR4_4 b4_3 b4_4 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR4_5 b4_4 b4_5 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR4_6 b4_5 b4_6 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR4_7 b4_6 b4_7 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR4_8 b4_7 s3t vss sky130_fd_pr__res_high_po_0p35 l=67.87
XMS4 s4t fine4 s3t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* segment 3: 4 stripes of 2 R_u
XR3_1 s3t b3_1 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR3_2 b3_1 b3_2 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR3_3 b3_2 b3_3 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR3_4 b3_3 s2t vss sky130_fd_pr__res_high_po_0p35 l=67.87
XMS3 s3t fine3 s2t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* segment 2: 2 stripes of 2 R_u
XR2_1 s2t b2_1 vss sky130_fd_pr__res_high_po_0p35 l=67.87
XR2_2 b2_1 s1t vss sky130_fd_pr__res_high_po_0p35 l=67.87
XMS2 s2t fine2 s1t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* segment 1: 1 stripe of 2 R_u
XR1_1 s1t s0t vss sky130_fd_pr__res_high_po_0p35 l=67.87
XMS1 s1t fine1 s0t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* segment 0: R_u, at the top of the column after segment 1
XR0 s0t vss vss sky130_fd_pr__res_high_po_0p35 l=33.45
XMS0 s0t fine0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* dummies as drawn (both heads on vss): the row's two ends, and the column's foot below segment 0
XRD0 vss vss vss sky130_fd_pr__res_high_po_0p35 l=94.49
XRD1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=67.87
XRD2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=29.74
.ends gt_fine
