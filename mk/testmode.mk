# test-mode blocks: sink and window benches at the three corners
TESTMODE_CELLS := ldo_divider ldo_bias ldo_sink ldo_comp
TESTMODE_BENCHES := sink window
TESTMODE_CONFIG ?= signoff/ldo.toml

.PHONY: testmode-netlist testmode-sim

testmode-netlist: $(patsubst %,build/netlist/%.spice,$(TESTMODE_CELLS))

# one bench and corner at a time, two jobs at most
testmode-sim: testmode-netlist
	@for bench in $(TESTMODE_BENCHES); do \
	  for corner in tt slow fast; do \
	    signoff sim $(TESTMODE_CONFIG) $$bench --corner $$corner -j 2 || exit 1; \
	  done; \
	done
