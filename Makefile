PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

COSIM := build/cosim/sequencer_cosim.vvp build/cosim/offset_cosim.vvp build/cosim/kick_cosim.vvp build/cosim/drift_cosim.so
SEQUENCER := build/sequencer/sequencer_syn.v build/sequencer/sequencer.spice
LAYOUT := build/layout/comparator.gds build/layout/bootstrap_switch.gds

.PHONY: all run check crossings sndr sndr-transistors drift flow gate-level layout plot datasheet-plots clean

all: spice/cdac.spice $(COSIM) $(SEQUENCER) $(LAYOUT)

spice/cdac.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py $@

build/cosim/sequencer_cosim.vvp: rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

build/cosim/offset_cosim.vvp: rtl/sequencer.sv benches/cosim/offset_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

build/cosim/kick_cosim.vvp: rtl/sequencer.sv benches/cosim/kick_cosim.sv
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

# the sequencer through the kit's OpenROAD flow, then its bench on the routed netlist with the
# slow corner's extracted delays
ROUTED := build/flow/results/sky130hd/sequencer/base/6_final.v
flow: $(ROUTED)

$(ROUTED): rtl/sequencer.sv flow/route.sh
	sh flow/route.sh build/flow

gate-level: $(ROUTED)
	sh tb/run_gate_level.sh build/flow build/gate_level

# long records of the model, outside CI, recorded in doc/ with their command and commit:
# the model bench at every corner, then long spectra over many CDAC mismatch draws
sndr: all
	signoff sim signoff/bhasar.toml model --out build/records/model
	$(PYTHON) -m model.records sndr --run build/records/model --out doc/sndr.rst

# the whole converter on transistors on a 128-point record at each corner, beside the model
SNDR_TRANSISTORS := build/records/sndr_transistors
sndr-transistors: all
	status=0; \
	for corner in tt ss_cold ff_hot; do \
	    SNDR_RECORD=128 signoff sim signoff/bhasar.toml sndr_transistors --corner $$corner \
	        --out $(SNDR_TRANSISTORS)/$$corner || status=1; \
	done; \
	$(PYTHON_EXE) -m model.records sndr_transistors --run $(SNDR_TRANSISTORS) \
	    --out doc/sndr_transistors.rst --plot doc/sndr_transistors_spectrum.png && exit $$status

# the comparator's nominal offset deck at -40, 27 and 125 C, then many mismatch samples
drift: all
	signoff sim signoff/bhasar.toml offset --corner tt --samples 0 --at temp=-40,27,125 --out build/records/drift_offset
	signoff sim signoff/bhasar.toml noise --corner tt --at temp=27 --out build/records/drift_noise
	$(PYTHON) -m model.records drift --run build/records/drift_offset --noise-run build/records/drift_noise --out doc/drift.rst

# every configuration at once, each into its own log, printed when all have ended
check: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/check; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cat build/check/$$name.log; \
	    [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status

# the drawn blocks' layouts; Magic ends well even when its script fails, so the GDS must exist
layout: $(LAYOUT)

build/layout/comparator.gds: layout/comparator.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@

build/layout/bootstrap_switch.gds: layout/bootstrap_switch.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bootstrap_switch.tcl < /dev/null > build/layout/bootstrap_switch.log 2>&1
	test -s $@

plot: doc/comparator_layout.png doc/bootstrap_switch_layout.png

doc/comparator_layout.png: build/layout/comparator.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

doc/bootstrap_switch_layout.png: build/layout/bootstrap_switch.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 400 630

# the datasheet's plots from a recorded run folder, with matplotlib in $(PYTHON_EXE)
RUN ?= build/signoff/bhasar
PLOTS ?= offset wakeup spectrum
LABEL ?= $(RUN)
datasheet-plots:
	$(PYTHON_EXE) scripts/datasheet_plots.py --run $(RUN) --only $(PLOTS) --label "$(LABEL)"

clean:
	rm -rf build
