# gt_cal on sky130hd: the design configuration that flow/run.sh gives the stock OpenROAD-flow-scripts
# Makefile ($FLOW_HOME/Makefile, DESIGN_CONFIG). run.sh sets GT_ROOT (the repository's root) and
# GT_CAL_RTL (the RTL, rtl/gt_cal.sv unless given); both are absolute paths made at run time.
export DESIGN_NAME = gt_cal
export PLATFORM    = sky130hd

GT_ROOT    ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
GT_CAL_RTL ?= $(GT_ROOT)/rtl/gt_cal.sv

export VERILOG_FILES = $(GT_CAL_RTL)
export SDC_FILE      = $(GT_ROOT)/flow/constraint.sdc

# SystemVerilog (typedef enum, casts): Yosys's built-in read_slang reads it
export SYNTH_HDL_FRONTEND = slang
# -noabc skips Yosys's generic abc pass inside `synth`, which on sky130hd turns adders into ripple chains
# before the platform's adder map sees them (met on this machine before; not measured on gt_cal, whose
# clocked paths keep 11 ns of slack at the slow corner). ORFS's own abc still maps the logic afterwards.
export SYNTH_ARGS = -noabc

# Corners. The macro runs from 1.6 to 2.0 V and 0 to 70 C; its slow corner is ss, 1.6 V, 0 C and its
# fast corner ff, 2.0 V, 70 C. The kit's Liberty has neither point, so each corner takes the nearest view
# on the far side:
#   slow: ss_n40C_1v60. At 1.6 V sky130hd is slower cold than hot (the middle entry of cell_rise:
#         dfxtp_1 0.88 ns at -40 C against 0.81 at 100 C, nand2_1 0.32 against 0.26), so the -40 C view
#         is at least as slow as 0 C would be.
#   fast: ff_100C_1v95, the view nearest 70 C at the top of the supply. 1.95 V lies 50 mV under 2.0 V:
#         the kit's ff 100 C views fall 11 to 19 % in delay from 1.65 to 1.95 V (nand2_1, buf_4,
#         dfxtp_1), so 50 mV is worth about 2 to 3 %, inside the SDC's 5 % early derate.
# The stock flow repairs every corner listed here, and the flow's figures are the worse of the two.
# Synthesis keeps the platform's typical Liberty (LIB_FILES).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# Hold repair aims 0.1 ns past zero, so that the final extraction's small changes keep the figure >= 0
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: a fixed die of 123.34 x 123.6 um, core 116.84 x 116.96 um, its corners on the site grid
# (0.46 x 2.72 um). gt_cal with its committed code register and ref_ok's clear synthesises to 769 cells:
# 6,551 um2 of movable cells with their placement padding, 48 % of the core (53 % after the repair
# buffers). On the earlier die of 110 um (103.5 x 103.4 um of core) the same netlist filled 61 % (67 % after
# placement, against PLACE_DENSITY 0.65) and the detailed router took 12 iterations from 1,237 violations
# and a pass for 4 antenna faults: 18 minutes of route (design notes).
# The width is set against the power grid: sky130hd's met4 straps stand 12.77 um + n x 13.57 um from the
# core's left edge. A core 108.6 um wide (CORE_UTILIZATION = 40) put one at its right edge, whose
# met1-to-met4 via stacks left no room for the met3 pins beside them: four met3 spacing faults that the
# detailed router took 7 minutes to clear. Here the last strap (n = 7) lies 7.5 um inside the core's edge.
export DIE_AREA      = 0 0 123.34 123.6
export CORE_AREA     = 2.76 2.72 119.6 119.68
export PLACE_DENSITY = 0.65
# One empty site on each side of every cell, in global and detailed placement. Without it (105 um die)
# the detailed router left one met1 short, the clock's root net against a VSS rail beside a clkbuf_16's
# input, and its route step took 161 s to clear it; with it the route was clean after 4 iterations
# (about 50 s, both on 2 cores, the same netlist). Two sites on each side leave no legal detailed
# placement.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# One seed for the whole flow (the detailed router's): a rerun of the same RTL gives the same layout
export OR_SEED = 1
