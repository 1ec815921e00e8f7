PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

COSIM := build/cosim/sequencer_cosim.vvp build/cosim/offset_cosim.vvp
SEQUENCER := build/sequencer/sequencer_syn.v build/sequencer/sequencer.spice

.PHONY: all run check clean

all: spice/cdac.spice $(COSIM) $(SEQUENCER)

spice/cdac.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py $@

build/cosim/sequencer_cosim.vvp: rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

build/cosim/offset_cosim.vvp: rtl/sequencer.sv benches/cosim/offset_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

build/sequencer/sequencer_syn.v: rtl/sequencer.sv flow/synth.tcl
	yosys -q -c flow/synth.tcl

# the kit's cell netlists carry no junction geometry, so a copy with it is written beside
build/sequencer/sequencer.spice: build/sequencer/sequencer_syn.v flow/cells_to_spice.py
	$(PYTHON) flow/cells_to_spice.py --junctions build/sequencer/sky130_fd_sc_hd_junctions.spice

# the eight dc inputs at the typical corner
run: all
	signoff sim signoff/bhasar.toml adc --corner tt --out build/run
	grep -E '^(input_mv_[0-9]|code_[0-9]|code_error_lsb|wake_us)' build/run/spec/adc/tt/run.log

check: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
