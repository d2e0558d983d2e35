* gt_fine: 7-bit binary fine-trim bias resistor R (res_high_po), f rises with the code
* R = R_fix + sum((1 - fine_i) * 2^i * R_u) + on switches; a bit at 1 shorts its segment.
* String: rtop -> R_fix (16 segments) -> segment 6 .. segment 0 -> vss; the NMOS switches sit at
* the low-voltage end (their sources within about 50 mV of vss), so each sees the full code level
* as gate drive. Every resistor body (b) goes to vss: its distributed capacitance to the substrate.
* Sizes (tt, 27 C): res_high_po w=0.35 is about 1.01 kOhm/um; R_fix = 16 x l=1060, about 16.9 MOhm;
* R_u = l=17, about 17.8 kOhm with its head (0.10% of R); 127 R_u is about 13% of R_fix.
* Simulated (scratch op runs, tt 27 C): R(0) = 19.16, R(64) = 18.02, R(127) = 16.89 MOhm, so
* I_R = Vgs1/R = 0.405 V / 18.02 MOhm = 22.5 nA at the default code; every step at 0->1 and at each
* binary carry is 0.09 to 0.11% of R at tt, slow and fast, 0 and 70 C.
.subckt gt_fine rtop vss vdd fine0 fine1 fine2 fine3 fine4 fine5 fine6
* vdd: unused by the string; kept in the port list of the plan (the switch gates come full swing
* from the code pins).
* R_fix: 16 equal segments so that the loop sees R's capacitance distributed along it
XRF0 rtop rf1 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF1 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF2 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF3 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF4 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF5 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF6 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF7 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF8 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF9 rf9 rf10 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF10 rf10 rf11 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF11 rf11 rf12 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF12 rf12 rf13 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF13 rf13 rf14 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF14 rf14 rf15 vss sky130_fd_pr__res_high_po w=0.35 l=1060
XRF15 rf15 s6t vss sky130_fd_pr__res_high_po w=0.35 l=1060
* binary segments: segment i is 2^i unit resistors (w=0.35 l=17) in series, so head resistances
* scale with the weight and each carry stays one LSB; segment i lies between s<i>t and s<i>b
XRU6_0 s6t s6u1 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_1 s6u1 s6u2 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_2 s6u2 s6u3 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_3 s6u3 s6u4 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_4 s6u4 s6u5 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_5 s6u5 s6u6 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_6 s6u6 s6u7 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_7 s6u7 s6u8 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_8 s6u8 s6u9 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_9 s6u9 s6u10 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_10 s6u10 s6u11 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_11 s6u11 s6u12 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_12 s6u12 s6u13 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_13 s6u13 s6u14 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_14 s6u14 s6u15 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_15 s6u15 s6u16 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_16 s6u16 s6u17 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_17 s6u17 s6u18 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_18 s6u18 s6u19 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_19 s6u19 s6u20 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_20 s6u20 s6u21 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_21 s6u21 s6u22 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_22 s6u22 s6u23 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_23 s6u23 s6u24 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_24 s6u24 s6u25 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_25 s6u25 s6u26 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_26 s6u26 s6u27 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_27 s6u27 s6u28 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_28 s6u28 s6u29 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_29 s6u29 s6u30 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_30 s6u30 s6u31 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_31 s6u31 s6u32 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_32 s6u32 s6u33 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_33 s6u33 s6u34 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_34 s6u34 s6u35 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_35 s6u35 s6u36 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_36 s6u36 s6u37 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_37 s6u37 s6u38 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_38 s6u38 s6u39 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_39 s6u39 s6u40 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_40 s6u40 s6u41 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_41 s6u41 s6u42 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_42 s6u42 s6u43 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_43 s6u43 s6u44 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_44 s6u44 s6u45 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_45 s6u45 s6u46 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_46 s6u46 s6u47 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_47 s6u47 s6u48 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_48 s6u48 s6u49 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_49 s6u49 s6u50 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_50 s6u50 s6u51 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_51 s6u51 s6u52 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_52 s6u52 s6u53 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_53 s6u53 s6u54 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_54 s6u54 s6u55 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_55 s6u55 s6u56 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_56 s6u56 s6u57 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_57 s6u57 s6u58 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_58 s6u58 s6u59 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_59 s6u59 s6u60 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_60 s6u60 s6u61 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_61 s6u61 s6u62 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_62 s6u62 s6u63 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU6_63 s6u63 s5t vss sky130_fd_pr__res_high_po w=0.35 l=17
* switch 6: w=3 l=0.15, Ron under 1 kOhm at 1.6 V gate drive, small against R_u (carry error under 0.01% of R); fine6=1 shorts segment 6
XMS6 s6t fine6 s5t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU5_0 s5t s5u1 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_1 s5u1 s5u2 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_2 s5u2 s5u3 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_3 s5u3 s5u4 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_4 s5u4 s5u5 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_5 s5u5 s5u6 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_6 s5u6 s5u7 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_7 s5u7 s5u8 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_8 s5u8 s5u9 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_9 s5u9 s5u10 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_10 s5u10 s5u11 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_11 s5u11 s5u12 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_12 s5u12 s5u13 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_13 s5u13 s5u14 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_14 s5u14 s5u15 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_15 s5u15 s5u16 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_16 s5u16 s5u17 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_17 s5u17 s5u18 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_18 s5u18 s5u19 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_19 s5u19 s5u20 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_20 s5u20 s5u21 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_21 s5u21 s5u22 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_22 s5u22 s5u23 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_23 s5u23 s5u24 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_24 s5u24 s5u25 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_25 s5u25 s5u26 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_26 s5u26 s5u27 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_27 s5u27 s5u28 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_28 s5u28 s5u29 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_29 s5u29 s5u30 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_30 s5u30 s5u31 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU5_31 s5u31 s4t vss sky130_fd_pr__res_high_po w=0.35 l=17
* switch 5: w=3 l=0.15, Ron under 1 kOhm at 1.6 V gate drive, small against R_u (carry error under 0.01% of R); fine5=1 shorts segment 5
XMS5 s5t fine5 s4t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU4_0 s4t s4u1 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_1 s4u1 s4u2 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_2 s4u2 s4u3 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_3 s4u3 s4u4 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_4 s4u4 s4u5 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_5 s4u5 s4u6 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_6 s4u6 s4u7 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_7 s4u7 s4u8 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_8 s4u8 s4u9 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_9 s4u9 s4u10 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_10 s4u10 s4u11 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_11 s4u11 s4u12 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_12 s4u12 s4u13 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_13 s4u13 s4u14 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_14 s4u14 s4u15 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU4_15 s4u15 s3t vss sky130_fd_pr__res_high_po w=0.35 l=17
* switch 4: w=3 l=0.15, Ron under 1 kOhm at 1.6 V gate drive, small against R_u (carry error under 0.01% of R); fine4=1 shorts segment 4
XMS4 s4t fine4 s3t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU3_0 s3t s3u1 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU3_1 s3u1 s3u2 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU3_2 s3u2 s3u3 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU3_3 s3u3 s3u4 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU3_4 s3u4 s3u5 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU3_5 s3u5 s3u6 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU3_6 s3u6 s3u7 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU3_7 s3u7 s2t vss sky130_fd_pr__res_high_po w=0.35 l=17
* switch 3: w=3 l=0.15, Ron under 1 kOhm at 1.6 V gate drive, small against R_u (carry error under 0.01% of R); fine3=1 shorts segment 3
XMS3 s3t fine3 s2t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU2_0 s2t s2u1 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU2_1 s2u1 s2u2 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU2_2 s2u2 s2u3 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU2_3 s2u3 s1t vss sky130_fd_pr__res_high_po w=0.35 l=17
* switch 2: w=3 l=0.15, Ron under 1 kOhm at 1.6 V gate drive, small against R_u (carry error under 0.01% of R); fine2=1 shorts segment 2
XMS2 s2t fine2 s1t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU1_0 s1t s1u1 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRU1_1 s1u1 s0t vss sky130_fd_pr__res_high_po w=0.35 l=17
* switch 1: w=3 l=0.15, Ron under 1 kOhm at 1.6 V gate drive, small against R_u (carry error under 0.01% of R); fine1=1 shorts segment 1
XMS1 s1t fine1 s0t vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU0_0 s0t vss vss sky130_fd_pr__res_high_po w=0.35 l=17
* switch 0: w=3 l=0.15, Ron under 1 kOhm at 1.6 V gate drive, small against R_u (carry error under 0.01% of R); fine0=1 shorts segment 0
XMS0 s0t fine0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xw rtop vss fine0 fine1 fine2 fine3 fine4 fine5 fine6 gt_fine_wires
.ends gt_fine
