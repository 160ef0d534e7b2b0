# test-mode sequencer: Icarus benches, d_cosim build and OpenROAD flow
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

SEQUENCER_RTL := rtl/ldo_sequencer.sv
SEQUENCER_COSIM := build/rtl/ldo_sequencer.vvp

.PHONY: logic-bench reset-test sequencer-cosim cosim-test flow

# Each bench prints its figure line once. A compile error, a crash or a missing
# line stops make with an error, so a bench that could not run never reads as a pass.
logic-bench: | build/tb
	@$(IVERILOG) -g2012 -Wall -o build/tb/logic.vvp -s ldo_sequencer_tb \
	  $(SEQUENCER_RTL) tb/window_model.sv tb/ldo_sequencer_tb.sv
	@$(VVP) -n build/tb/logic.vvp > build/tb/logic.log || { cat build/tb/logic.log; exit 1; }
	@grep -v '\$$finish called' build/tb/logic.log
	@test "$$(grep -c '^failures = [0-9][0-9]*$$' build/tb/logic.log)" = 1 || \
	  { echo "logic bench printed no single failures line"; exit 1; }

reset-test: | build/tb
	@$(IVERILOG) -g2012 -Wall -o build/tb/reset.vvp -s ldo_sequencer_reset_tb \
	  $(SEQUENCER_RTL) tb/ldo_sequencer_reset_tb.sv
	@$(VVP) -n build/tb/reset.vvp > build/tb/reset.log || { cat build/tb/reset.log; exit 1; }
	@grep -v '\$$finish called' build/tb/reset.log
	@test "$$(grep -c '^unknown_outputs = [0-9][0-9]*$$' build/tb/reset.log)" = 1 || \
	  { echo "reset test printed no single unknown_outputs line"; exit 1; }

# compiled design for the d_cosim instance in benches/include/sequencer_cosim.sp
sequencer-cosim: $(SEQUENCER_COSIM)

$(SEQUENCER_COSIM): $(SEQUENCER_RTL) | build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ -s ldo_sequencer $<

# ngspice lowers the case of the path in sim_args, so the deck runs from a
# lower-case folder that holds the include with $$ROOT filled in and a link to
# the compiled design
COSIM_RUN := /tmp/aarripple-cosim-$(shell id -u)

cosim-test: $(SEQUENCER_COSIM)
	@rm -rf $(COSIM_RUN) && mkdir -p $(COSIM_RUN)/root/benches/include $(COSIM_RUN)/root/build/rtl
	@ln -s $(CURDIR)/$(SEQUENCER_COSIM) $(COSIM_RUN)/root/$(SEQUENCER_COSIM)
	@for deck in benches/include/sequencer_cosim.sp tests/cases/cosim_sequencer.sp; do \
	  mkdir -p $(COSIM_RUN)/root/$$(dirname $$deck); \
	  sed 's|\$$ROOT|$(COSIM_RUN)/root|g' $$deck > $(COSIM_RUN)/root/$$deck; \
	done
	@cd $(COSIM_RUN) && $(NGSPICE) -b root/tests/cases/cosim_sequencer.sp > cosim.log 2>&1 || \
	  { cat cosim.log; exit 1; }
	@! grep -Ei 'error|failed|unable to open|mismatched' $(COSIM_RUN)/cosim.log || \
	  { echo "cosim run reported the lines above"; exit 1; }
	@grep -E '^(pass|cycles) = ' $(COSIM_RUN)/cosim.log
	@test "$$(grep -cE '^(pass|cycles) = [-+0-9.e]+$$' $(COSIM_RUN)/cosim.log)" = 2 || \
	  { cat $(COSIM_RUN)/cosim.log; echo "cosim deck printed no pass and cycles"; exit 1; }

flow:
	@bash flow/run.sh

build/tb build/rtl:
	mkdir -p $@
