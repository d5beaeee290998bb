PYTHON ?= python3
CONFIG := signoff/chroma_lb.toml
SEQUENCER := build/synth/wake_sequencer.spice
GENERATED := cells/chroma_lb.spice benches/rw.sp benches/energy.sp benches/sleep.sp benches/standby.sp

.PHONY: all build test check generate clean

all: build
	signoff sim $(CONFIG) rw --corner tt

build: $(SEQUENCER)

# yosys scripts cannot read PDK_ROOT, so the Liberty is linked into the build folder
build/synth/wake_sequencer.v: rtl/wake_sequencer.sv synth/wake_sequencer.ys
	mkdir -p build/synth
	ln -sf "$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" build/synth/
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -s synth/wake_sequencer.ys

$(SEQUENCER): build/synth/wake_sequencer.v synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py $< $@

generate:
	$(PYTHON) cells/top_netlist.py
	$(PYTHON) benches/generate.py

test: build
	$(PYTHON) -m unittest discover -s tests -v

# Each macro-level ngspice run holds about 3 GB, so six run at once on a 24 GB machine.
check: build test
	signoff run $(CONFIG) -j 6; status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
