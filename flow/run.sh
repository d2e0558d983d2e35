#!/usr/bin/env bash
# The flow bench: gt_cal (rtl/gt_cal.sv) through the stock OpenROAD-flow-scripts flow on sky130hd
# ($FLOW_HOME, design configuration flow/config.mk, constraints flow/constraint.sdc: 32 MHz, slow and
# fast corners, 5 % derate), then static timing of the final layout at each corner (flow/sta.tcl).
# Prints, for signoff's command bench (no corners: the flow times its own two):
#   drc_violations = N   violations left by the detailed route
#   setup_ns = X         worst setup slack over the slow and fast corners
#   hold_ns = X          worst hold slack over the slow and fast corners
# Any step that fails, or a figure that can't be read, ends the script with a message and a non-zero
# status (flow/flow_figures.py). Every run starts afresh in build/flow/; nothing is cached.
#
# GT_CAL_RTL may name another copy of the RTL while the design is developed (default rtl/gt_cal.sv).
#
# Cores: the flow gets 2 threads whatever the machine has. OpenROAD's pin access and detailed route
# are its only threaded steps (Yosys, placement and the timing repair run on one), and in CI the flow
# runs beside signoff's other benches, which take half the cores (Makefile, JOBS): 2 keeps the flow's
# wall time near its route's and leaves the rest to the simulations.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

fail() { echo "flow: $*" >&2; exit 1; }

: "${FLOW_HOME:?flow: FLOW_HOME (OpenROAD-flow-scripts) is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts Makefile in \$FLOW_HOME"
command -v openroad >/dev/null || fail "openroad is not on PATH"
command -v yosys >/dev/null || fail "yosys is not on PATH"

rtl=${GT_CAL_RTL:-rtl/gt_cal.sv}
[ -f "$rtl" ] || fail "no RTL at $rtl"

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
export GT_ROOT=$root
GT_CAL_RTL=$(cd "$(dirname "$rtl")" && pwd)/$(basename "$rtl")
export GT_CAL_RTL

orfs=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# the whole flow, synthesis to the final layout and its extraction
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped (build/flow/flow.log)"
fi

base=sky130hd/gt_cal/base
logs=$work/logs/$base
reports=$work/reports/$base

# timing of the final layout at each corner; `make run` pipes through tee, so the script's own
# success is read from its last line, and every report it wrote is checked by the figures' reader
"${orfs[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM=7_gt_sta >"$work/sta.log" 2>&1 || true
if ! grep -q '^gt_sta: reports written' "$work/sta.log"; then
  tail -n 40 "$work/sta.log" >&2
  fail "the timing script stopped (build/flow/sta.log)"
fi

corners=$(sed -n 's/^export CORNERS *= *//p' flow/config.mk)
[ -n "$corners" ] || fail "flow/config.mk names no CORNERS"
# shellcheck disable=SC2086  # one word a corner
python3 flow/flow_figures.py "$logs" "$reports" $corners
