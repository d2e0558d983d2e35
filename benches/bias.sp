* bias: start-up and final current of the self-biased current source (gt_bias + gt_fine + gt_core's MN1)
* Two copies of the bias in one transient, each with its own supply and pd:
*  copy a: supply ramp 0-10 us with pd asserted (power-on); (1) pd release at 30 us; (2) pd pulse 100 to 120 us,
*          second release at 120 us; (4) the supply falls to 0 V at 180 us (1 us), stays 20 us, and returns in a
*          10 us ramp from 201 us with pd low
*  copy b: (3) pd low all along, a 10 us supply ramp from 0 V at t = 0
* I_R is the current of a 0 V sense source between gt_bias's rtop port (MN2's source) and the node that joins
* gt_fine's top and MN1's gate. Each start time is from the event to the last rising crossing of 90% of the
* current at the end of its window; a start that never crosses makes its measure fail (no figure).
* Supplies through 10 Ohm, pd through 10 kOhm with 10 ns edges, code pins through 10 kOhm.
Vsupa vsrca 0 PWL(0 0 10u {vdd} 180u {vdd} 181u 0 201u 0 211u {vdd})
Rsupa vsrca vdda 10
Vpda vpsrca 0 PWL(0 0 10u {vdd} 30u {vdd} 30.01u 0 100u 0 100.01u {vdd} 120u {vdd} 120.01u 0)
Rpda vpsrca pda 10k
Vsupb vsrcb 0 PWL(0 0 10u {vdd})
Rsupb vsrcb vddb 10
Vpdb vpsrcb 0 0
Rpdb vpsrcb pdb 10k
Xbiasa vdda 0 pda rtopba nrefa vbpa gt_bias
Vira rtopba rtopa 0
Xfinea rtopa 0 vdda f0a f1a f2a f3a f4a f5a f6a gt_fine
Xcorea vdda 0 pda vbpa rtopa nrefa c1a c2a vclka vclkba gt_core
* c1, c2: the timing capacitors' nodes, held discharged (the state pd leaves them in) through 10 kOhm
Rc1a c1a 0 10k
Rc2a c2a 0 10k
* default fine code 64 from the always-on logic: fine6 high (to this supply), the rest low, 10 kOhm each
Rf6a f6a vdda 10k
Rf0a f0a 0 10k
Rf1a f1a 0 10k
Rf2a f2a 0 10k
Rf3a f3a 0 10k
Rf4a f4a 0 10k
Rf5a f5a 0 10k
* vbp load: stand-in of the mirrors vbp feeds (comparator references 24, coarse bank 26, restorer 12),
* 62 unit PMOS, drains held low at vss so that they carry their currents as in the macro
XMlda_0 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_1 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_2 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_3 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_4 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_5 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_6 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_7 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_8 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_9 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_10 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_11 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_12 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_13 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_14 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_15 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_16 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_17 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_18 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_19 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_20 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_21 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_22 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_23 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_24 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_25 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_26 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_27 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_28 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_29 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_30 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_31 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_32 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_33 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_34 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_35 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_36 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_37 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_38 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_39 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_40 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_41 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_42 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_43 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_44 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_45 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_46 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_47 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_48 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_49 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_50 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_51 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_52 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_53 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_54 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_55 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_56 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_57 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_58 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_59 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_60 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlda_61 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbiasb vddb 0 pdb rtopbb nrefb vbpb gt_bias
Virb rtopbb rtopb 0
Xfineb rtopb 0 vddb f0b f1b f2b f3b f4b f5b f6b gt_fine
Xcoreb vddb 0 pdb vbpb rtopb nrefb c1b c2b vclkb vclkbb gt_core
* c1, c2: the timing capacitors' nodes, held discharged (the state pd leaves them in) through 10 kOhm
Rc1b c1b 0 10k
Rc2b c2b 0 10k
* default fine code 64 from the always-on logic: fine6 high (to this supply), the rest low, 10 kOhm each
Rf6b f6b vddb 10k
Rf0b f0b 0 10k
Rf1b f1b 0 10k
Rf2b f2b 0 10k
Rf3b f3b 0 10k
Rf4b f4b 0 10k
Rf5b f5b 0 10k
* vbp load: stand-in of the mirrors vbp feeds (comparator references 24, coarse bank 26, restorer 12),
* 62 unit PMOS, drains held low at vss so that they carry their currents as in the macro
XMldb_0 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_1 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_2 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_3 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_4 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_5 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_6 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_7 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_8 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_9 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_10 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_11 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_12 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_13 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_14 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_15 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_16 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_17 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_18 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_19 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_20 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_21 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_22 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_23 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_24 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_25 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_26 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_27 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_28 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_29 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_30 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_31 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_32 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_33 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_34 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_35 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_36 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_37 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_38 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_39 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_40 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_41 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_42 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_43 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_44 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_45 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_46 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_47 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_48 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_49 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_50 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_51 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_52 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_53 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_54 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_55 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_56 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_57 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_58 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_59 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_60 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMldb_61 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gear integration: the trapezoidal rule rings step by step on the sense current at this node
.option method=gear
.control
save i(vira) i(virb) i(vsupa) v(nrefa) v(vbpa) v(rtopa) v(xbiasa.kick) v(xbiasb.kick)
tran 20n 280u 0 100n
* final values: end of each window; settled means within 1% over its last 10 us
meas tran if1 find i(vira) at=99u
meas tran if1e find i(vira) at=89u
meas tran if2 find i(vira) at=179u
meas tran if2e find i(vira) at=169u
meas tran if4 find i(vira) at=279u
meas tran if4e find i(vira) at=269u
meas tran if3 find i(virb) at=99u
meas tran if3e find i(virb) at=89u
meas tran ipda avg i(vsupa) from=110u to=119u
* the kick node's peak on the return ramp of event 4 and on event 3's ramp: shows that the kick fired
meas tran kick4 max v(xbiasa.kick) from=201u to=215u
meas tran kick3 max v(xbiasb.kick) from=0 to=15u
* start times, each event timed only if its loop started (final current 5 nA or more; else see below):
* the last rising crossing of 90% of the final current in the window; if I_R then exceeds 110% of its
* final value, the last falling crossing of 110% instead (that crossing then exists)
let s1 = -1
if if1 >= 5n
  let th1 = 0.9*if1
  meas tran tx1 when i(vira)=$&th1 rise=last from=30u to=99u
  let tu1 = 1.1*if1
  meas tran mx1 max i(vira) from=$&tx1 to=99u
  let te1 = tx1
  if mx1 > tu1
    meas tran ty1 when i(vira)=$&tu1 fall=last from=$&tx1 to=99u
    let te1 = ty1
  end
  let s1 = (te1 - 30u)*1e6
end
let s2 = -1
if if2 >= 5n
  let th2 = 0.9*if2
  meas tran tx2 when i(vira)=$&th2 rise=last from=120u to=179u
  let tu2 = 1.1*if2
  meas tran mx2 max i(vira) from=$&tx2 to=179u
  let te2 = tx2
  if mx2 > tu2
    meas tran ty2 when i(vira)=$&tu2 fall=last from=$&tx2 to=179u
    let te2 = ty2
  end
  let s2 = (te2 - 120u)*1e6
end
let s3 = -1
if if3 >= 5n
  let th3 = 0.9*if3
  meas tran tx3 when i(virb)=$&th3 rise=last from=0 to=99u
  let tu3 = 1.1*if3
  meas tran mx3 max i(virb) from=$&tx3 to=99u
  let te3 = tx3
  if mx3 > tu3
    meas tran ty3 when i(virb)=$&tu3 fall=last from=$&tx3 to=99u
    let te3 = ty3
  end
  let s3 = (te3 - 0)*1e6
end
let s4 = -1
if if4 >= 5n
  let th4 = 0.9*if4
  meas tran tx4 when i(vira)=$&th4 rise=last from=201u to=279u
  let tu4 = 1.1*if4
  meas tran mx4 max i(vira) from=$&tx4 to=279u
  let te4 = tx4
  if mx4 > tu4
    meas tran ty4 when i(vira)=$&tu4 fall=last from=$&tx4 to=279u
    let te4 = ty4
  end
  let s4 = (te4 - 201u)*1e6
end
* a loop that never starts (final current under 5 nA, leakage only) has no start time within its window:
* its start figure is then the window's length, a lower bound, which fails the 30 us row; a current that
* is up but still moving by more than 1% over the last 10 us can't be timed, and voids the figures
let ok = 1
if if1 < 5n
  echo "event 1: no start within its 69 us window; start1_us is the window's length, a lower bound"
  let s1 = 69
else
  if abs(if1 - if1e) > 0.01*abs(if1)
    echo "error: event 1 current not settled"
    let ok = 0
  end
end
if if2 < 5n
  echo "event 2: no start within its 59 us window; start2_us is the window's length, a lower bound"
  let s2 = 59
else
  if abs(if2 - if2e) > 0.01*abs(if2)
    echo "error: event 2 current not settled"
    let ok = 0
  end
end
if if3 < 5n
  echo "event 3: no start within its 99 us window; start3_us is the window's length, a lower bound"
  let s3 = 99
else
  if abs(if3 - if3e) > 0.01*abs(if3)
    echo "error: event 3 current not settled"
    let ok = 0
  end
end
if if4 < 5n
  echo "event 4: no start within its 78 us window; start4_us is the window's length, a lower bound"
  let s4 = 78
else
  if abs(if4 - if4e) > 0.01*abs(if4)
    echo "error: event 4 current not settled"
    let ok = 0
  end
end
if ok > 0
  let smax = s1
  if s2 > smax
    let smax = s2
  end
  if s3 > smax
    let smax = s3
  end
  if s4 > smax
    let smax = s4
  end
  let ina = if1*1e9
  let pdna = ipda*(-1e9)
  echo "start1_us = $&s1"
  echo "start2_us = $&s2"
  echo "start3_us = $&s3"
  echo "start4_us = $&s4"
  echo "start_us = $&smax"
  echo "i_na = $&ina"
  echo "pd_na = $&pdna"
  echo "kick3_v = $&kick3"
  echo "kick4_v = $&kick4"
end
.endc
.end
