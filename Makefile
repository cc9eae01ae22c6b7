# kabrel: charge readout channel IP, IHP SG13G2, 1.2 V.
#   make sim     the frames bench at the typical corner, printing its figures
#   make check   everything CI runs: own tests, generated-file check, then signoff on the channel
#   make test    the measurement scripts' tests only
#   make hits    rewrite benches/inc/*_hits.inc from tests/cases/frames_pattern.txt
#   make layout  the shaper's GDS (build/layout/kabrel_shaper.gds), Magic in batch mode
#   make pulse-corners, make op-ss-cold, make bench-times   hand runs outside CI (docs/hand-runs.md)
PYTHON ?= python3
CONFIG := signoff/kabrel.toml

CORNERS := tt ss_cold ss_hot ff_cold ff_hot
BENCHES := frames pulse noise offset loops startup

.PHONY: sim check test hits signoff pending pulse-corners op-ss-cold bench-times layout clean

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

signoff:
	signoff run $(CONFIG)

# each part with its run time (CI prints them)
check:
	@s=$$(date +%s); $(MAKE) --no-print-directory test; echo "== own tests: $$(( $$(date +%s) - s )) s"
	@$(MAKE) --no-print-directory pending
	@s=$$(date +%s); $(MAKE) --no-print-directory signoff; echo "== signoff run $(CONFIG): $$(( $$(date +%s) - s )) s"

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

# the shaper's layout: Magic in batch mode with the kit's magicrc (layout/kabrel_shaper.tcl)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout

layout:
	@mkdir -p $(LAYOUT_DIR); rm -f $(LAYOUT_DIR)/kabrel_shaper.gds
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/kabrel_shaper.tcl < /dev/null > magic.log 2>&1
	@test -s $(LAYOUT_DIR)/kabrel_shaper.gds || { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }
	@grep "bbox" $(LAYOUT_DIR)/magic.log

clean:
	rm -rf build
