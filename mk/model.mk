# model PSRR over line and load at every corner, against the extracted regulator
PSRR_SWEEP_OUT := build/signoff/psrr_sweep
PSRR_SWEEP_JOBS ?= 3

.PHONY: psrr-sweep psrr-injection model-test

# signoff sim exits 1 whenever a row misses at one of these points (the model's
# nominal-output row is set for 10 mA alone), so the loop goes on past it and
# model.sweep lists every point that failed or did not run.
psrr-sweep: setup all
	@rm -rf $(PSRR_SWEEP_OUT) && mkdir -p $(PSRR_SWEEP_OUT)
	@start=$$(date +%s); \
	for corner in tt slow fast; do \
	  MODEL_SAMPLES=0 signoff sim signoff/ldo.toml model --corner $$corner \
	    --at vdd=1.6,2.5,3.3 --at iload=1e-4,1e-3,1e-2 \
	    --out $(PSRR_SWEEP_OUT)/$$corner -j $(PSRR_SWEEP_JOBS) > $(PSRR_SWEEP_OUT)/$$corner.log 2>&1; \
	  echo "$$corner: signoff sim exited with $$?"; \
	done; \
	wall=$$(( $$(date +%s) - start )); \
	$(PYTHON) -m model.sweep $(PSRR_SWEEP_OUT) doc/psrr_sweep.rst "$$((wall / 60)) min $$((wall % 60)) s"

model-test:
	$(PYTHON) -m pytest -q tests/test_model.py

# the regulator's PSRR at typical as drawn and with the coupling capacitors'
# driven plate on VIN, from the psrr bench's own deck
INJECTION_OUT := build/psrr_injection
INJECTION_RUN := $(INJECTION_OUT)/sim/spec/psrr/tt_vdd_2.5

# signoff sim exits 1 while a psrr row is missed, so the run is judged by
# model.injection from its log and data file instead.
psrr-injection: setup all
	@rm -rf $(INJECTION_OUT) && mkdir -p $(INJECTION_OUT)
	-signoff sim signoff/ldo.toml psrr --corner tt --out $(INJECTION_OUT)/sim > $(INJECTION_OUT)/sim.log 2>&1
	$(PYTHON) -m model.injection $(INJECTION_RUN) build/netlist/ldo_bff.spice $(INJECTION_OUT)
	$(PYTHON) -m ldo_tools.plot psrr_injection $(INJECTION_OUT)/psrr_injection.txt $(INJECTION_OUT)/psrr_injection.png
