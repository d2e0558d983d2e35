// gartick_osc_params.svh: the parameter sets of the oscillator's behavioural model (rtl/gartick_osc.sv).
// GENERATED: do not edit. Written by tools/osc_params.py (`make osc-model`) from:
//   tt: model/params/tt.json (make model-params MODEL_CONFIG=signoff/gartick.toml MODEL_CORNERS=tt,slow,fast, 2026-12-24)
//   slow: model/params/slow.json (make model-params MODEL_CONFIG=signoff/gartick.toml MODEL_CORNERS=tt,slow,fast, 2026-12-24)
//   fast: model/params/fast.json (make model-params MODEL_CONFIG=signoff/gartick.toml MODEL_CORNERS=tt,slow,fast, 2026-12-24)
//   startup_pd and startup_ramp: the README's results table (section Results), the run `bash .ci/run`
//     in a clean clone of commit 5ecba02, 2026-12-24 (transistors, at the default code)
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
localparam int  DEFAULT_FINE   = 94;

localparam real R_FIX_OHM =  // R_eff at fine 127
    GT_CORNER_I == 0 ? 16217121.766933266 :  // tt
    GT_CORNER_I == 1 ? 17630772.437031955 :  // slow
                        14650160.38075801;   // fast
localparam real N_REF =  // reference mirror's units
    GT_CORNER_I == 0 ? 12.0 :  // tt
    GT_CORNER_I == 1 ? 12.0 :  // slow
                       12.0;   // fast
localparam real UNITS_BASE =  // N0, the coarse bank's base units
    GT_CORNER_I == 0 ? 11.049060509626429 :  // tt
    GT_CORNER_I == 1 ?  10.95759718860914 :  // slow
                        11.13512534524654;   // fast
localparam real C_F =  // the capacitance the ramp charges to the trip
    GT_CORNER_I == 0 ? 1.0518948714182125e-12 :  // tt
    GT_CORNER_I == 1 ? 1.1778751573953794e-12 :  // slow
                        9.269813643838684e-13;   // fast
localparam real TD_S =  // t_d,def: the delay a half period at the default code's fine setting
    GT_CORNER_I == 0 ? 1.4227094057604972e-06 :  // tt
    GT_CORNER_I == 1 ? 1.5576477154950225e-06 :  // slow
                       1.3393030494094163e-06;   // fast
localparam real V_RTOP_V =  // V(rtop): I_R = V(rtop) / R_eff
    GT_CORNER_I == 0 ? 0.406766 :  // tt
    GT_CORNER_I == 1 ? 0.458126 :  // slow
                       0.332507;   // fast
localparam real TAU_UP_S =  // bias loop's lag time, I_R rising
    GT_CORNER_I == 0 ?  4.129996864348946e-06 :  // tt
    GT_CORNER_I == 1 ?  4.575128878842725e-06 :  // slow
                       3.9774045557465375e-06;   // fast
localparam real TAU_DOWN_S =  // bias loop's lag time, I_R falling
    GT_CORNER_I == 0 ?  3.658299924719057e-06 :  // tt
    GT_CORNER_I == 1 ?  4.226457198804391e-06 :  // slow
                       3.3171688097888837e-06;   // fast
localparam real Q_INJ_C =  // charge the ramp loses per unit of ln(I_new / I_old)
    GT_CORNER_I == 0 ?  6.155598094628222e-15 :  // tt
    GT_CORNER_I == 1 ? 5.4530708471904095e-15 :  // slow
                        6.264388557896823e-15;   // fast
localparam real Q_OFF_C =  // charge per fine switch turned off, per unit of k
    GT_CORNER_I == 0 ? -2.8849643841818243e-16 :  // tt
    GT_CORNER_I == 1 ?   -2.78177578697528e-16 :  // slow
                       -3.0121905599458243e-16;   // fast
localparam real Q_ON_C =  // charge per fine switch turned on, per unit of k
    GT_CORNER_I == 0 ? 1.1810795462490757e-17 :  // tt
    GT_CORNER_I == 1 ? 1.2500090966179827e-17 :  // slow
                       1.2655308981765658e-17;   // fast
localparam real R_SEG_OHM_0 =  // fine segment 0
    GT_CORNER_I == 0 ?  33683.39847458899 :  // tt
    GT_CORNER_I == 1 ?  36555.12317083031 :  // slow
                       30389.750657096505;   // fast
localparam real R_SEG_OHM_1 =  // fine segment 1
    GT_CORNER_I == 0 ? 67612.52578232437 :  // tt
    GT_CORNER_I == 1 ? 73490.37361649424 :  // slow
                       61086.18093128875;   // fast
localparam real R_SEG_OHM_2 =  // fine segment 2
    GT_CORNER_I == 0 ?  135464.1079086028 :  // tt
    GT_CORNER_I == 1 ? 147224.08689199015 :  // slow
                       122489.34278575331;   // fast
localparam real R_SEG_OHM_3 =  // fine segment 3
    GT_CORNER_I == 0 ? 271324.2192222811 :  // tt
    GT_CORNER_I == 1 ? 294684.3728078455 :  // slow
                       245176.5101708956;   // fast
localparam real R_SEG_OHM_4 =  // fine segment 4
    GT_CORNER_I == 0 ? 542856.0462888777 :  // tt
    GT_CORNER_I == 1 ? 589809.2419216894 :  // slow
                         490743.32163845;   // fast
localparam real R_SEG_OHM_5 =  // fine segment 5
    GT_CORNER_I == 0 ?  1086297.633772567 :  // tt
    GT_CORNER_I == 1 ? 1180199.3874695785 :  // slow
                        981850.2624384463;   // fast
localparam real R_SEG_OHM_6 =  // fine segment 6
    GT_CORNER_I == 0 ?  2174030.415177945 :  // tt
    GT_CORNER_I == 1 ? 2362239.9249594435 :  // slow
                       1964813.2889549658;   // fast
localparam real UNITS_0 =  // coarse branch 0's units
    GT_CORNER_I == 0 ? 1.0039449970264982 :  // tt
    GT_CORNER_I == 1 ? 0.9955579674309312 :  // slow
                       1.0116968773110768;   // fast
localparam real UNITS_1 =  // coarse branch 1's units
    GT_CORNER_I == 0 ?  2.007835517684392 :  // tt
    GT_CORNER_I == 1 ? 1.9910109015794388 :  // slow
                        2.023273012662813;   // fast
localparam real UNITS_2 =  // coarse branch 2's units
    GT_CORNER_I == 0 ? 4.015344177157153 :  // tt
    GT_CORNER_I == 1 ? 3.981654186670402 :  // slow
                       4.046364912386616;   // fast
localparam real UNITS_3 =  // coarse branch 3's units
    GT_CORNER_I == 0 ?  8.02943539783638 :  // tt
    GT_CORNER_I == 1 ? 7.961785390745694 :  // slow
                       8.091824260078182;   // fast
localparam real STARTUP_PD_S =  // startup_pd (README results table), in s
    GT_CORNER_I == 0 ? 5.2369999999999995e-05 :  // tt
    GT_CORNER_I == 1 ?  7.821999999999999e-05 :  // slow
                       4.1689999999999996e-05;   // fast
localparam real STARTUP_RAMP_S =  // startup_ramp (README results table), in s
    GT_CORNER_I == 0 ? 6.463e-05 :  // tt
    GT_CORNER_I == 1 ? 8.145e-05 :  // slow
                       5.532e-05;   // fast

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
