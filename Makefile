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
#   make views       the datasheet's own runs: every channel bench on the schematics at the five corners,
#                    and each block's supply current at rest at tt (outside CI)
#   make datasheet   rewrite the generated tables of doc/datasheet.md from the run folders in build/
PYTHON ?= python3
CONFIG := signoff/kabrel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := kabrel_shaper kabrel_csa

CORNERS := tt ss_cold ss_hot ff_cold ff_hot
JOBS ?= 6
BENCHES := frames pulse noise offset loops startup

.PHONY: sim check test hits signoff pending pulse-corners op-ss-cold bench-times layout layout-png margin offset-200 crossings views datasheet clean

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

# every configuration in signoff/, each with its run time; the first that fails stops the rest
signoff:
	@for c in $(CONFIGS); do s=$$(date +%s); signoff run $$c || exit 1; \
	  echo "== signoff run $$c: $$(( $$(date +%s) - s )) s"; done

# each part with its run time (CI prints them)
check:
	@s=$$(date +%s); $(MAKE) --no-print-directory test; echo "== own tests: $$(( $$(date +%s) - s )) s"
	@$(MAKE) --no-print-directory pending
	@s=$$(date +%s); $(MAKE) --no-print-directory layout; echo "== layout: $$(( $$(date +%s) - s )) s"
	@$(MAKE) --no-print-directory signoff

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

# the crossings of the supply, temperature and passives ranges (doc/crossings.md)
crossings:
	signoff run crossings/kabrel_crossings.toml

# the datasheet's schematic view, and the per-block supply current that no bench prints
# (signoff sim exits 1 when a row misses on the schematics: the datasheet shows those misses, and
# make datasheet fails on a run folder that is missing or garbled)
views:
	-signoff sim $(CONFIG) $(BENCHES) --corner $(shell echo $(CORNERS) | tr ' ' ,) --schematic --out build/views/schematic -j $(JOBS)
	$(PYTHON) tools/datasheet_tables.py --block-current tt build/views/block_current_tt

# the generated sections of doc/datasheet.md, from build/signoff/kabrel, build/views and the other run folders
datasheet:
	$(PYTHON) tools/datasheet_tables.py

clean:
	rm -rf build
