PYTHON ?= python3
# the klayout module is in the tools' own Python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/chroma_lb.toml
SEQUENCER := build/synth/wake_sequencer.spice
BLOCKS := read_column write_driver data_out wordline_driver predecoder
LAYOUTS := $(BLOCKS:%=build/layout/%.gds)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GENERATED := cells/chroma_lb.spice benches/rw.sp benches/energy.sp benches/sleep.sp benches/standby.sp

.PHONY: all build layout pictures test check generate clean clock

all: build
	signoff sim $(CONFIG) rw --corner tt

build: $(SEQUENCER) $(LAYOUTS)

layout: $(LAYOUTS)

# The datasheet's curves come from a whole signoff run of the macro, by default the last one here.
PLOT_RUN ?= build/signoff/chroma_lb

pictures: $(BLOCKS:%=doc/%.png)
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py $(PLOT_RUN)

# the column is shown at its sense end, rows 15 and 14 with the stage below them, in um
window_read_column := -0.6 -5.2 3.2 8.6

doc/%.png: build/layout/%.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@ $(window_$*)

# each script builds in a folder of its own, since Magic loads any .mag of the same name it finds
build/layout/%.gds: layout/%.tcl layout/shapes.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	test -s $@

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

# A macro-level ngspice run with the drawn blocks extracted holds about 3.5 GB, so parallel runs are
# bounded by memory as well as cores, at 4 GB a run.
JOBS ?= $(shell cores=$$(nproc); memory=$$(awk '/MemAvailable/ {print int($$2 / 4194304)}' /proc/meminfo); \
	jobs=$$(( cores < memory ? cores : memory )); echo $$(( jobs > 0 ? jobs : 1 )))

check: build test
	status=0; for config in $(BLOCKS:%=signoff/%.toml) $(CONFIG); do \
	  signoff run $$config -j $(JOBS) || status=1; echo; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# Each block's shortest bench at the crossings of the supply and temperature ranges with its
# process corners, outside CI. A run is named PROCESS_SUPPLY_TEMPERATURE (ff_1v98_m40 is ff at
# 1.98 V and -40 C). The hold row is at 1.62 V at every corner, so its typical runs stay at 1.62 V.
CROSSING_BENCHES := hold decoder column sleep
CROSSINGS := ss_1v62_125 ff_1v62_125 ff_1v98_m40 tt_1v80_m40 tt_1v80_125
crossings_hold := ss_1v62_125 ff_1v62_125 ff_1v98_m40 tt_1v62_m40 tt_1v62_125
crossing_config_column := signoff/read_column.toml
crossing_corner_ss := ss_1v62_m40
crossing_corner_ff := ff_1v98_125
crossing_corner_fs := fs_1v98_125
crossing_corner_tt := tt

# The column's sample margin is smallest with fs at 1.98 V and -40 C, so the column takes that
# crossing as well.
crossings_column := $(CROSSINGS) fs_1v98_m40

crossing_runs = $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(or $(crossings_$(bench)),$(CROSSINGS)),build/crossings/$(bench)/$(crossing).log))
crossing_words = $(subst _, ,$(*F))
crossing_command = signoff sim $(or $(crossing_config_$(*D)),$(CONFIG)) $(*D) -j 1 --out build/crossings/$* \
	--corner $(crossing_corner_$(word 1,$(crossing_words))) \
	--at vdd=$(subst v,.,$(word 2,$(crossing_words))) --at temp=$(subst m,-,$(word 3,$(crossing_words)))

.PHONY: crossings

# at most two runs at once, since a whole-macro run holds about 3 GB
crossings: build
	rm -rf build/crossings
	-$(MAKE) -j 2 $(crossing_runs)
	$(PYTHON) benches/crossings.py --page doc/crossings.rst $(crossing_runs)

# A run that fails leaves its exit status in its log, so every run is made and judged. GNU time
# adds the CPU time of signoff and its ngspice runs to the log.
build/crossings/%.log:
	@mkdir -p $(@D)
	@echo "$(crossing_command)"
	@echo "command: $(crossing_command)" > $@.part
	@/usr/bin/time -f "cpu time: %U s user, %S s system, %M kB peak" $(crossing_command) >> $@.part 2>&1; \
	  echo "exit status $$?" >> $@.part
	@mv $@.part $@

# The clock's shortest phases at the two corners that bound them, and the clock held for 1 us,
# on the macro with the blocks that signoff/chroma_lb.toml lists extracted. Each search runs
# CLOCK_WORKERS macro runs at once, so make -j 3 clock CLOCK_WORKERS=2 holds five runs of about
# 3.5 GB.
CLOCK_CORNERS := ss_1v62_m40 fs_1v98_125
CLOCK_WORKERS ?= 4
export CLOCK_WORKERS

clock: $(CLOCK_CORNERS:%=doc/clock_%.txt) doc/clock_held_ff_1v98_125.txt

doc/clock_%.txt: build
	signoff sim $(CONFIG) clock --corner $* -j 1 --out build/clock/$*
	cp build/clock/$*/spec/clock/$*/clock_runs.txt $@

doc/clock_held_%.txt: build
	signoff sim $(CONFIG) clock_held --corner $* -j 1 --out build/clock/held_$*
	cp build/clock/held_$*/spec/clock_held/$*/clock_runs.txt $@
