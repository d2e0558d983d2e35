// gartick_osc_params.svh: the parameter sets of the oscillator's behavioural model (rtl/gartick_osc.sv).
// GENERATED: do not edit. Written by tools/osc_params.py (`make osc-model`) from:
//   tt: model/params/tt.json (make model-params MODEL_CONFIG=signoff/gartick.toml MODEL_CORNERS=tt,slow,fast, 2026-12-24)
//   slow: model/params/slow.json (make model-params MODEL_CONFIG=signoff/gartick.toml MODEL_CORNERS=tt,slow,fast, 2026-12-24)
//   fast: model/params/fast.json (make model-params MODEL_CONFIG=signoff/gartick.toml MODEL_CORNERS=tt,slow,fast, 2026-12-24)
//   startup_pd and startup_ramp: the README's results table (section Results), the run `bash .ci/run`
//     in a clean clone of commit 554615b, 2026-12-24 (transistors, at the default code)
//   the default code: gt_cal's reset parameters COARSE_RESET and FINE_RESET (gartick/defaults.py)
// Included inside module gartick_osc, whose parameter CORNER picks a set; units in the names.

localparam int GT_CORNER_I =
    (CORNER == "tt") ? 0 :
    (CORNER == "slow") ? 1 :
    (CORNER == "fast") ? 2 :
    -1;
if (GT_CORNER_I < 0) begin : g_no_corner
    $error("gartick_osc: CORNER names no parameter set (tt, slow, fast)");
end

localparam int  DEFAULT_COARSE = 4;
localparam int  DEFAULT_FINE   = 91;

localparam real R_FIX_OHM =  // R_eff at fine 127
    GT_CORNER_I == 0 ? 16240047.372774046 :  // tt
    GT_CORNER_I == 1 ? 17656594.422054805 :  // slow
                        14670045.29662506;   // fast
localparam real N_REF =  // reference mirror's units
    GT_CORNER_I == 0 ? 12.0 :  // tt
    GT_CORNER_I == 1 ? 12.0 :  // slow
                       12.0;   // fast
localparam real UNITS_BASE =  // N0, the coarse bank's base units
    GT_CORNER_I == 0 ? 11.049113481632505 :  // tt
    GT_CORNER_I == 1 ?  10.95757703394627 :  // slow
                       11.135288333039158;   // fast
localparam real C_F =  // the capacitance the ramp charges to the trip
    GT_CORNER_I == 0 ? 1.0447883458234113e-12 :  // tt
    GT_CORNER_I == 1 ? 1.1702653676552182e-12 :  // slow
                         9.21516029272291e-13;   // fast
localparam real TD_S =  // t_d,def: the delay a half period at the default code's fine setting
    GT_CORNER_I == 0 ? 1.4509553470776362e-06 :  // tt
    GT_CORNER_I == 1 ? 1.5871971178593287e-06 :  // slow
                       1.3525633032824935e-06;   // fast
localparam real V_RTOP_V =  // V(rtop): I_R = V(rtop) / R_eff
    GT_CORNER_I == 0 ? 0.406427 :  // tt
    GT_CORNER_I == 1 ? 0.457818 :  // slow
                       0.332114;   // fast
localparam real TAU_UP_S =  // bias loop's lag time, I_R rising
    GT_CORNER_I == 0 ? 3.951254758090312e-06 :  // tt
    GT_CORNER_I == 1 ? 4.357239853237344e-06 :  // slow
                       3.845252153456055e-06;   // fast
localparam real TAU_DOWN_S =  // bias loop's lag time, I_R falling
    GT_CORNER_I == 0 ? 3.4235064298382486e-06 :  // tt
    GT_CORNER_I == 1 ?  3.964905799611501e-06 :  // slow
                        3.134801023701937e-06;   // fast
localparam real Q_INJ_C =  // charge the ramp loses per unit of ln(I_new / I_old)
    GT_CORNER_I == 0 ? 5.9432980148014584e-15 :  // tt
    GT_CORNER_I == 1 ?  5.404913254389647e-15 :  // slow
                       6.0709447299989515e-15;   // fast
localparam real Q_OFF_C =  // charge per fine switch turned off, per unit of k
    GT_CORNER_I == 0 ?  -3.268657878646227e-16 :  // tt
    GT_CORNER_I == 1 ?  -3.035131925512495e-16 :  // slow
                       -3.4835695829163973e-16;   // fast
localparam real Q_ON_C =  // charge per fine switch turned on, per unit of k
    GT_CORNER_I == 0 ? -5.943357556040061e-17 :  // tt
    GT_CORNER_I == 1 ? -8.302282314769796e-17 :  // slow
                       -3.136864326149542e-17;   // fast
localparam real R_SEG_OHM_0 =  // fine segment 0
    GT_CORNER_I == 0 ? 34053.152921225876 :  // tt
    GT_CORNER_I == 1 ?  36900.14664797112 :  // slow
                       30679.238566789776;   // fast
localparam real R_SEG_OHM_1 =  // fine segment 1
    GT_CORNER_I == 0 ? 68246.54767177254 :  // tt
    GT_CORNER_I == 1 ? 74159.19305292144 :  // slow
                       61608.50124005601;   // fast
localparam real R_SEG_OHM_2 =  // fine segment 2
    GT_CORNER_I == 0 ? 136726.17831710726 :  // tt
    GT_CORNER_I == 1 ?  148588.8034221381 :  // slow
                       123426.42349991575;   // fast
localparam real R_SEG_OHM_3 =  // fine segment 3
    GT_CORNER_I == 0 ? 273624.65771465003 :  // tt
    GT_CORNER_I == 1 ? 297456.83259670064 :  // slow
                       247038.32450355962;   // fast
localparam real R_SEG_OHM_4 =  // fine segment 4
    GT_CORNER_I == 0 ?  547441.7543076873 :  // tt
    GT_CORNER_I == 1 ?  595174.1275153644 :  // slow
                       494415.97102667764;   // fast
localparam real R_SEG_OHM_5 =  // fine segment 5
    GT_CORNER_I == 0 ? 1095207.4801388532 :  // tt
    GT_CORNER_I == 1 ?   1190643.84710994 :  // slow
                        989191.0958957672;   // fast
localparam real R_SEG_OHM_6 =  // fine segment 6
    GT_CORNER_I == 0 ? 2190717.2046799622 :  // tt
    GT_CORNER_I == 1 ? 2381661.6175472215 :  // slow
                       1978537.7460313477;   // fast
localparam real UNITS_0 =  // coarse branch 0's units
    GT_CORNER_I == 0 ? 1.0039683984417656 :  // tt
    GT_CORNER_I == 1 ? 0.9956168638858542 :  // slow
                       1.0116442673794097;   // fast
localparam real UNITS_1 =  // coarse branch 1's units
    GT_CORNER_I == 0 ? 2.0078275749080707 :  // tt
    GT_CORNER_I == 1 ? 1.9910757769207468 :  // slow
                       2.0232885347588194;   // fast
localparam real UNITS_2 =  // coarse branch 2's units
    GT_CORNER_I == 0 ?  4.01538209487749 :  // tt
    GT_CORNER_I == 1 ? 3.981677701288615 :  // slow
                       4.046395521823547;   // fast
localparam real UNITS_3 =  // coarse branch 3's units
    GT_CORNER_I == 0 ? 8.029453526049442 :  // tt
    GT_CORNER_I == 1 ? 7.961828544351282 :  // slow
                       8.091883305176632;   // fast
localparam real STARTUP_PD_S =  // startup_pd (README results table), in s
    GT_CORNER_I == 0 ?              5.332e-05 :  // tt
    GT_CORNER_I == 1 ?  7.840999999999999e-05 :  // slow
                       4.2579999999999996e-05;   // fast
localparam real STARTUP_RAMP_S =  // startup_ramp (README results table), in s
    GT_CORNER_I == 0 ? 6.489e-05 :  // tt
    GT_CORNER_I == 1 ? 8.177e-05 :  // slow
                       5.515e-05;   // fast

// the list fields by index
function automatic real r_seg_ohm(input int i);
    case (i)
        0: return R_SEG_OHM_0;
        1: return R_SEG_OHM_1;
        2: return R_SEG_OHM_2;
        3: return R_SEG_OHM_3;
        4: return R_SEG_OHM_4;
        5: return R_SEG_OHM_5;
        6: return R_SEG_OHM_6;
        default: return 0.0;
    endcase
endfunction
function automatic real units(input int j);
    case (j)
        0: return UNITS_0;
        1: return UNITS_1;
        2: return UNITS_2;
        3: return UNITS_3;
        default: return 0.0;
    endcase
endfunction
