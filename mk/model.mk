# model PSRR over line and load at every corner, against the extracted regulator
PSRR_SWEEP_OUT := build/signoff/psrr_sweep
PSRR_SWEEP_JOBS ?= 3

.PHONY: psrr-sweep model-test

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
