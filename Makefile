PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

COSIM := build/cosim/sequencer_cosim.vvp build/cosim/offset_cosim.vvp build/cosim/drift_cosim.so
SEQUENCER := build/sequencer/sequencer_syn.v build/sequencer/sequencer.spice
LAYOUT := build/layout/comparator.gds

.PHONY: all run check crossings clean

all: spice/cdac.spice $(COSIM) $(SEQUENCER) $(LAYOUT)

spice/cdac.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py $@

build/cosim/sequencer_cosim.vvp: rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

build/cosim/offset_cosim.vvp: rtl/sequencer.sv benches/cosim/offset_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# Verilator through ngspice's vlnggen, which names its library after a .v source: link it by name.
# Not Icarus as in the offset bench: the drift bench runs three trans, each tran sets d_cosim up
# again, and libvvp refuses a second run in one process ("This VVP simulation has already run
# and can not be reused"); a Verilator model is built anew at each set-up
build/cosim/drift_cosim.so: rtl/sequencer.sv benches/cosim/drift_cosim.sv
	rm -rf build/cosim/drift
	mkdir -p build/cosim/drift
	cd build/cosim/drift && ngspice -- vlnggen --timing --top-module drift_cosim $(abspath $^) > vlnggen.log 2>&1 < /dev/null
	cd build/cosim/drift/_obj_dir && g++ --shared verilator_shim.o verilated.o verilated_threads.o verilated_timing.o Vlng__ALL.a -pthread -latomic -o ../../drift_cosim.so

build/sequencer/sequencer_syn.v: rtl/sequencer.sv flow/synth.tcl
	yosys -q -c flow/synth.tcl

# the kit's cell netlists carry no junction geometry, so a copy with it is written beside
build/sequencer/sequencer.spice: build/sequencer/sequencer_syn.v flow/cells_to_spice.py
	$(PYTHON) flow/cells_to_spice.py --junctions build/sequencer/sky130_fd_sc_hd_junctions.spice

# the eight dc inputs at the typical corner
run: all
	signoff sim signoff/bhasar.toml adc --corner tt --out build/run
	grep -E '^(input_mv_[0-9]|code_[0-9]|code_error_lsb|wake_us)' build/run/spec/adc/tt/run.log

# each block's shortest benches at the crossing corners, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py --out build/crossings

check: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the comparator's layout; Magic ends well even when its script fails, so the GDS must exist
.PHONY: layout plot
layout: $(LAYOUT)

$(LAYOUT): layout/comparator.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@

plot: doc/comparator_layout.png

doc/comparator_layout.png: $(LAYOUT) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

clean:
	rm -rf build
