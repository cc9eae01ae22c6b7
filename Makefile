# kabrel: charge readout channel IP, IHP SG13G2, 1.2 V.
#   make sim     the frames bench at the typical corner, printing its figures
#   make check   everything CI runs: own tests, generated-file check, then signoff on the channel
#   make test    the measurement scripts' tests only
#   make hits    rewrite benches/inc/*_hits.inc from tests/cases/frames_pattern.txt
#   make pulse-corners, make op-ss-cold   hand runs outside CI (docs/hand-runs.md)
PYTHON ?= python3
CONFIG := signoff/kabrel.toml

.PHONY: sim check test hits signoff pending pulse-corners op-ss-cold clean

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

pulse-corners:
	bash benches/hand/run_pulse_corners.sh

op-ss-cold:
	bash benches/hand/run_op_ss_cold.sh

clean:
	rm -rf build
