# kabrel: charge readout channel IP, IHP SG13G2, 1.2 V.
#   make sim     the frames bench at the typical corner, printing its figures
#   make check   everything CI runs: own tests, generated-file check, the layouts, then signoff on
#                each configuration in signoff/
#   make test    the measurement scripts' tests only
#   make hits    rewrite benches/inc/*_hits.inc from the pattern files in tests/cases/
#   make layout  the drawn blocks' GDS (build/layout/CELL.gds), Magic in batch mode
#   make layout-png  their pictures in doc/ (KLayout's Python module)
#   make pulse-corners, make op-ss-cold, make bench-times   hand runs outside CI (doc/hand-runs.md)
#   make margin, make offset-200, make crossings               longer runs outside CI (doc/margin.md, doc/crossings.md)
#   make model   the real-number model: Icarus tests, then the Verilator build that the model bench runs
#   make model-sweep  model error rate against threshold and hit charge at the worst corner (build/model_sweep/)
#   make views   the datasheet's own runs: every channel bench on the schematics, pulse and noise
#                extracted, at the five corners, and each block's supply current at rest at tt
#   make plots   the datasheet's plots in doc/ from the runs in build/ (matplotlib in build/plotenv;
#                ONLY="pulse_corners ..." for some of them)
#   make datasheet   rewrite the generated tables of doc/datasheet.md from the run folders in build/
PYTHON ?= python3
CONFIG := signoff/kabrel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := kabrel_shaper kabrel_csa

CORNERS := tt ss_cold ss_hot ff_cold ff_hot
JOBS ?= 6
BENCHES := frames pulse noise offset loops startup

.PHONY: sim check test hits model signoff pending pulse-corners op-ss-cold bench-times layout layout-png margin offset-200 crossings views plots datasheet model-sweep clean

sim:
	signoff sim $(CONFIG) frames --corner tt

test:
	$(PYTHON) tests/run_tests.py
	$(PYTHON) tools/gen_hits.py --check

hits:
	$(PYTHON) tools/gen_hits.py

pending:
	@echo "== signoff/pending: rows, cells and faults not met or not built yet"
	@cat signoff/pending

# every configuration in signoff/, each with its run time; the first that fails stops the rest.
# Ten jobs: signoff shares the jobs out between the two faults, and planted fault 3 needs five to
# run its five model corners at once (with eight, its fifth corner waited 190 s for a place). A
# model bench corner runs four ngspice jobs of its own, so the machine is kept full either way.
SIGNOFF_JOBS ?= 10
signoff:
	@for c in $(CONFIGS); do s=$$(date +%s); signoff run $$c -j $(SIGNOFF_JOBS) || exit 1; \
	  echo "== signoff run $$c: $$(( $$(date +%s) - s )) s"; done

# each part with its run time (CI prints them)
check:
	@s=$$(date +%s); $(MAKE) --no-print-directory test; echo "== own tests: $$(( $$(date +%s) - s )) s"
	@$(MAKE) --no-print-directory pending
	@s=$$(date +%s); $(MAKE) --no-print-directory model; echo "== model: $$(( $$(date +%s) - s )) s"
	@s=$$(date +%s); $(MAKE) --no-print-directory layout; echo "== layout: $$(( $$(date +%s) - s )) s"
	@$(MAKE) --no-print-directory signoff

# the real-number model (model/): Icarus for the short self-checking tests, Verilator for the
# long runs of the model bench; the two must agree on the same seed and pattern
MODEL_DIR := build/model
MODEL_SOURCES := model/kabrel_model.sv model/kabrel_channel.sv model/kabrel_frames.sv
# -O2 for the C++ (Verilator's default is -Os): the 1e6-frame run is 13% faster, to the same bits
VERILATOR_FLAGS := --cc --exe --build -O3 -Wall -Wno-DECLFILENAME -Wno-BLKSEQ --top-module kabrel_frames \
  -MAKEFLAGS "OPT_FAST=-O2 OPT_GLOBAL=-O2"

model: $(MODEL_DIR)/kabrel_model $(MODEL_DIR)/kabrel_icarus.vvp
	$(PYTHON) tests/model/run_model_tests.py $(MODEL_DIR)

$(MODEL_DIR)/kabrel_icarus.vvp: $(MODEL_SOURCES) model/tb_kabrel.sv
	@mkdir -p $(MODEL_DIR)
	iverilog -g2012 -Wall -o $@ $^

$(MODEL_DIR)/kabrel_model: $(MODEL_SOURCES) model/verilator_main.cpp
	@mkdir -p $(MODEL_DIR)
	verilator $(VERILATOR_FLAGS) --Mdir $(MODEL_DIR)/obj -o kabrel_model $^ > $(MODEL_DIR)/verilator.log 2>&1 \
	  || { tail -30 $(MODEL_DIR)/verilator.log; exit 1; }
	cp $(MODEL_DIR)/obj/kabrel_model $@

# the drawn blocks: Magic in batch mode with the kit's magicrc (layout/CELL.tcl)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout

layout:
	@mkdir -p $(LAYOUT_DIR)
	@for cell in $(DRAWN); do rm -f $(LAYOUT_DIR)/$$cell.gds; \
	  (cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$$cell.tcl < /dev/null > $$cell.magic.log 2>&1); \
	  test -s $(LAYOUT_DIR)/$$cell.gds || { tail -20 $(LAYOUT_DIR)/$$cell.magic.log; exit 1; }; \
	  grep "bbox" $(LAYOUT_DIR)/$$cell.magic.log; done

# the block notes' pictures of the drawn blocks (doc/CELL_layout.png), from the GDS
layout-png: layout
	@for cell in $(DRAWN); do $${PYTHON_EXE:-python3} tools/layout_png.py $(LAYOUT_DIR)/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# the pulse bench at all five corners (range ratio and peak, design review R4)
pulse-corners:
	@for c in $(CORNERS); do echo "== pulse at $$c"; signoff sim $(CONFIG) pulse --corner $$c || exit 1; done

# the operating point of every block at ss_cold (design review R5, R8)
op-ss-cold:
	$(PYTHON) tools/op_table.py ss_cold

# the run time of each bench at tt on this machine (design review R12)
bench-times:
	@mkdir -p build; for b in $(BENCHES); do s=$$(date +%s); signoff sim $(CONFIG) $$b --corner tt > build/bench-$$b.log 2>&1 \
	  || { echo "$$b failed (build/bench-$$b.log)"; exit 1; }; echo "$$b $$(( $$(date +%s) - s )) s"; done

# the long seeded pattern at each corner, with a Gaussian error estimate (doc/margin.md)
# (the drawn blocks from their extracted netlists)
margin: layout
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) tools/margin.py -j $(JOBS) $(foreach c,$(DRAWN),$(c)=build/extracted/$(c).spice)

# the offset row's conditions with 200 samples, sigma with its 95% interval (doc/margin.md)
offset-200:
	signoff sim $(CONFIG) offset --corner tt --samples 200 -j $(JOBS) --out build/offset200
	$(PYTHON) tools/offset_spread.py build/offset200

# the model's error rate against threshold (60-130 mV) and hit charge (140, 160, 200 aC) at the worst
# corner, 1e7 frames a point, from the model bench's parameters at that corner (doc/model.md; signoff
# sim exits 1 where error_rate misses, and the sweep fails on a missing parameter file)
SWEEP_CORNER ?= ss_cold
SWEEP_FRAMES ?= 10000000
model-sweep: model layout
	-signoff sim $(CONFIG) model --corner $(SWEEP_CORNER) --out build/model_corner
	$(PYTHON) tools/model_sweep.py build/model_corner $(SWEEP_CORNER) --frames $(SWEEP_FRAMES) -j $(JOBS)

# the crossings of the supply, temperature and passives ranges (doc/crossings.md)
crossings:
	signoff run crossings/kabrel_crossings.toml

# the datasheet's own runs: every channel bench on the schematics, the pulse and noise benches on
# the drawn blocks' extracted netlists (for the plots), and the per-block supply current that no
# bench prints (signoff sim exits 1 when a row misses on the schematics: the datasheet shows those
# misses, and make datasheet and make plots fail on a run folder that is missing or garbled)
VIEWS := build/views
VIEW_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
views: layout
	-signoff sim $(CONFIG) $(BENCHES) --corner $(VIEW_CORNERS) --schematic --out $(VIEWS)/schematic -j $(JOBS)
	-signoff sim $(CONFIG) pulse noise --corner $(VIEW_CORNERS) --out $(VIEWS)/extracted -j $(JOBS)
	$(PYTHON) tools/datasheet_tables.py --block-current tt $(VIEWS)/block_current_tt

# the datasheet's plots (tools/datasheet_plots.py), with matplotlib in a venv of its own
PLOTENV := build/plotenv
ONLY ?=
plots:
	@test -x $(PLOTENV)/bin/python || $(PYTHON) -m venv $(PLOTENV)
	@$(PLOTENV)/bin/python -c "import matplotlib" 2>/dev/null || $(PLOTENV)/bin/pip install --quiet matplotlib
	$(PLOTENV)/bin/python tools/datasheet_plots.py $(if $(ONLY),--only $(ONLY))

# the generated sections of doc/datasheet.md, from build/signoff/kabrel, build/views and the other run folders
datasheet:
	$(PYTHON) tools/datasheet_tables.py

clean:
	rm -rf build
