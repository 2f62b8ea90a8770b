# tetcap

PYTHON ?= python3
CONFIG := signoff/tetcap.toml
CORNER ?= tt
BENCH ?= measure
RTL := rtl/clock_gate.sv rtl/counter.sv rtl/sequencer.sv rtl/tetcap_logic.sv
WAKE_CYCLES := $(shell sed -n 's/.*parameter int WAKE_CYCLES = \([0-9]*\).*/\1/p' rtl/tetcap_logic.sv)

.PHONY: all logic test pytest signoff measure sim clean

all: logic

# Build the logic views
logic: build/logic/tetcap_logic.vvp build/logic/tetcap_logic.spice build/logic/awake.ic

build/logic/tetcap_logic.vvp: $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -s tetcap_logic -o $@ $(RTL)

build/logic/tetcap_logic.spice: $(RTL) scripts/synth_logic.tcl scripts/netlist_to_spice.py
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c scripts/synth_logic.tcl
	$(PYTHON) scripts/netlist_to_spice.py build/logic/tetcap_logic.json $@

# Set the flip-flops awake and idle in measurement mode, for the measure bench
build/logic/awake.ic: build/logic/tetcap_logic.spice scripts/flop_state.py rtl/tetcap_logic.sv
	$(PYTHON) scripts/flop_state.py $< $@ --prefix xdut.xlogic --high 1.6 \
		--one meas_chain_0 --one meas_sync --count sequencer_wake_count=$(WAKE_CYCLES)

# Run everything that CI runs
test: pytest signoff

pytest: logic
	$(PYTHON) -m pytest -v tests

signoff: logic
	signoff run $(CONFIG)

# Measure a 30 fF cell at one corner
measure: logic
	signoff sim $(CONFIG) measure --corner $(CORNER) --out build/sim/measure -j 1

# Run one bench at one corner
sim: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH) -j 1

clean:
	rm -rf build
