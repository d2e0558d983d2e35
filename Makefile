# Gartick wake-up timer: build, main job and tests.
#   make demo   the main job: the whole macro at the typical corner (frequency, count error, power)
#   make test   the tests: unit tests, then `signoff run` on each configuration in signoff/, then the pending list
#   make layout the drawn cells: each layout/CELL.tcl run in batch Magic writes build/layout/CELL.gds
#   make flow   the calibration logic through the stock OpenROAD flow (flow/run.sh, the flow bench's script)
#   make datasheet-plots  the datasheet's curves (docs/datasheet/*.png) from a run folder of signoff/gartick.toml
#   make osc-model  the oscillator's behavioural model (rtl/gartick_osc.sv): its include regenerated, its bench run
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# signoff's parallel runs: half the cores (at least 2). One ngspice thread a run; with a run on every core
# each run cost up to 2.7 times the CPU seconds of a run with one other beside it (top bench's deck at tt:
# 37 to 39 CPU s for 100 us with five to eight runs on the machine, against 40 s for 280 us with one other,
# 2026-12-23), so half the cores give nearly the same wall time for far fewer CPU seconds.
NPROC   := $(shell nproc 2>/dev/null || echo 2)
JOBS    ?= $(shell n=$$(( $(NPROC) / 2 )); [ $$n -lt 2 ] && n=2; echo $$n)
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all deps demo test unit signoff pending clean layout flow osc-model

all: test

demo: layout
	$(SIGNOFF) sim signoff/gartick.toml top --corner tt
	$(SIGNOFF) sim signoff/gartick.toml power --corner tt

# the pinned Python packages the project imports (pytest, cocotb, matplotlib, Pillow)
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

unit: deps
	$(PYTHON) -m pytest -q tests

# each drawn cell's Magic script, run from the root; a script that fails or writes no GDS stops the build
layout: $(LAYOUTS)

# the macro's script reads every block's GDS
build/layout/gartick.gds: $(filter-out build/layout/gartick.gds,$(LAYOUTS))

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "$< wrote no $@"; exit 1; }

# gt_cal (rtl/gt_cal.sv) on sky130hd, into build/flow/; prints the flow bench's figures
flow:
	bash flow/run.sh

# The oscillator's behavioural model for a chip's digital simulation (rtl/gartick_osc.sv): its parameter include
# regenerated (tools/osc_params.py: model/params/*.json, the default code, the README's start figures), then its
# Icarus bench at each corner with gt_cal (gartick/oscsim.py; tests/test_osc_model.py judges the same run)
osc-model:
	$(PYTHON) tools/osc_params.py
	$(PYTHON) -m gartick.oscsim

# signoff's verdict decides: FAIL or ERROR stops the build, OPEN and PASS go on. The pending list is
# printed whatever the verdict.
signoff: layout
	@rc=0; for c in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$c || rc=$$?; done; \
	echo "--- signoff/pending: rows and parts not met or not built yet ---"; cat signoff/pending; exit $$rc

pending:
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build

# Outside CI, recorded in docs/crossings.md with the command and date (failures too):
#   make crossings  each block's shortest bench, the top and the start-up bench at the crossings of the ranges,
#                   and the start-up and brown-out benches at the process skews sf and fs (crossings/skews.toml)
#   make linearity  the model at all 2,048 codes of each committed parameter set: docs/linearity.md
#   make mc-long    50 mismatch samples of the mc bench (tt, slow; 1.6 V, 70 C) and 20 of the start-up bench
#                   at the slow corner, on a seed other than CI's
#   make cosim      a whole calibration on transistors at tt: gt_cal (Icarus, through ngspice's d_cosim)
#                   searches the macro's code from the default code (docs/cosim.md)
.PHONY: crossings mc-long model-params linearity datasheet cosim
crossings: layout
	-$(SIGNOFF) run crossings/gartick.crossings.toml
	@echo "table: build/signoff/gartick.crossings/spec/table.md, every run's figures: spec/values.csv"
	-$(SIGNOFF) run crossings/skews.toml -j $(JOBS)
	@echo "table: build/signoff/skews/spec/table.md"

mc-long: layout
	-$(SIGNOFF) run crossings/mc-long.toml --seed 7
	@echo "table: build/signoff/mc-long/spec/table.md, every sample's figures: spec/values.csv"

cosim: layout
	-$(SIGNOFF) run crossings/cosim.toml
	@echo "table: build/signoff/cosim/spec/table.md, figures: spec/values.csv, trial codes period by period: spec/cosim/tt/cosim_trials.txt"

# The model's committed parameter sets (model/params/CORNER.json, generated): the model bench at each corner,
# then each run's parameter set with its record copied by model/write_params.py. MODEL_CONFIG: the
# configuration that holds the model bench.
# MODEL_CORNERS: the corners run and written (the others' files are left as they are).
MODEL_CONFIG  ?= signoff/gartick.toml
MODEL_CORNERS ?= tt,slow,fast
model-params: layout
	$(SIGNOFF) sim $(MODEL_CONFIG) model -j $(JOBS) --corner $(MODEL_CORNERS) --out build/model-params
	$(PYTHON) model/write_params.py --corners $(MODEL_CORNERS) build/model-params \
	  "make model-params MODEL_CONFIG=$(MODEL_CONFIG) MODEL_CORNERS=$(MODEL_CORNERS)"

# Full linearity over all 2,048 codes, from the model at each corner's committed parameter set (generated)
linearity:
	$(PYTHON) model/linearity.py model/params/tt.json model/params/slow.json model/params/fast.json >build/linearity.md
	mv build/linearity.md docs/linearity.md
	@cat docs/linearity.md

# The datasheet's curves, generated (docs/datasheet/*.png, by tools/datasheet_plots.py): drawn from the run
# folder RUN of `signoff run signoff/gartick.toml` (every run empties its own folder: draw from a copy to keep
# it) and from the model's committed parameter sets. LABEL names the run in every figure (sources commit,
# start time); docs/datasheet/README.md names the run of the committed PNGs.
.PHONY: datasheet-plots
RUN   ?= build/signoff/gartick
LABEL ?=
datasheet-plots: deps
	$(PYTHON) tools/datasheet_plots.py $(RUN) docs/datasheet $(if $(LABEL),--label "$(LABEL)")

# The datasheet's table of rows and its copy of the pending list (docs/datasheet.md, between its marks),
# generated by tools/datasheet_table.py from the run folders of `signoff run` (DS_RUNS: CONFIG:FOLDER each;
# LABEL names the run)
DS_RUNS ?= signoff/gartick.toml:$(RUN) signoff/gartick_macro.toml:build/signoff/gartick_macro \
           signoff/gt_fine.toml:build/signoff/gt_fine signoff/gt_core.toml:build/signoff/gt_core \
           signoff/gt_tcap.toml:build/signoff/gt_tcap signoff/gt_bias.toml:build/signoff/gt_bias \
           signoff/gt_coarse.toml:build/signoff/gt_coarse signoff/gt_restore.toml:build/signoff/gt_restore \
           signoff/crossing_reach.toml:build/signoff/crossing_reach signoff/brownout.toml:build/signoff/brownout
datasheet:
	$(PYTHON) tools/datasheet_table.py --into docs/datasheet.md "$(or $(LABEL),the run folders $(DS_RUNS))" $(DS_RUNS)

# Outside CI, recorded in docs/cal-long.md with the command and date (failures too): the cal bench's search
# on the model at each corner's committed parameter set (model/params), its pass-2 cases drawn CAL_DRAWS
# times each (CI: 100 on the corner's own block runs)
.PHONY: cal-long
CAL_DRAWS   ?= 1000
CAL_CORNERS ?= tt slow fast
cal-long:
	@mkdir -p build/cal-long; rc=0; for c in $(CAL_CORNERS); do echo "--- $$c"; \
	  $(PYTHON) benches/cal.py --params model/params/$$c.json --draws $(CAL_DRAWS) --out build/cal-long/$$c \
	    >build/cal-long/$$c.txt || rc=1; grep -v '^case ' build/cal-long/$$c.txt; done; \
	echo "every case's line: build/cal-long/CORNER.txt"; exit $$rc
