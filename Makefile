# ==============================================================================
# Makefile           waktrim benches, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/waktrim.toml
CORNER  ?= tt
SAMPLES ?= 30
SIM     := build/signoff/waktrim.sim
JOBS    ?= 2
IVERILOG ?= iverilog
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VERILATOR ?= verilator
MODEL   := rtl/waktrim_ctrl.sv model/waktrim_model.sv tb/model_tb.sv
CONFIGS := $(filter-out signoff/waktrim.toml %.limits.toml,$(wildcard signoff/*.toml))
FRONT   := spice/front_end.sp spice/preamp_latch.sp spice/trim_dac.sp

.PHONY: all deps netlist layout layout-png model model-figures cosim ramp offset trim resolve memory margin kick cal bias \
        cal-logic core-resolve offset-split offset-300 resolve-seeds crossings cal-sine fault-polarity logic flow pytest \
        signoff test clean

all: ramp

# ------------------------------------------------------------------ set-up
deps: build/.deps

build/.deps: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest klayout
	touch $@

netlist: spice/waktrim.sp

spice/waktrim.sp: spice/make_waktrim.py
	$(PYTHON) spice/make_waktrim.py $@

# ------------------------------------------------------------------ layout
# front_end drawn in Magic, its GDS for DRC and LVS, and its own extraction
# with parallel fingers merged, which every bench simulates
layout: build/layout/front_end.spice

build/layout/front_end.gds: layout/front_end.tcl layout/finish_gds.py
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/front_end.tcl </dev/null >build/layout.log 2>&1 \
	    || { tail -20 build/layout.log; exit 1; }
	grep "magic drc: 0$$" build/layout.log
	$(PYTHON) layout/finish_gds.py $@

build/layout/front_end.spice: build/layout/front_end.gds layout/extract.tcl layout/finish_netlist.py $(FRONT)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/extract.log 2>&1 \
	    || { tail -20 build/extract.log; exit 1; }
	$(PYTHON) layout/finish_netlist.py build/layout/front_end_magic.spice $@ \
	    build/layout/ext/front_end.ext $(FRONT)

# picture of the drawn front end for the documents
layout-png: layout
	$(PYTHON) layout/plot_layout.py build/layout/front_end.gds doc/figures/front_end_layout.png 220

# ------------------------------------------------------------------ model
# The model bench runs 500 instances a sample, which Verilator does about
# 30 times faster than Icarus; the logic benches stay on Icarus.
model: build/model/Vmodel_tb

build/model/Vmodel_tb: $(MODEL)
	mkdir -p build/model
	$(VERILATOR) --binary --timing -O3 -Wno-fatal -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC \
	    --top-module model_tb --Mdir build/model/obj -o ../Vmodel_tb $(MODEL) >build/model/build.log 2>&1 \
	    || { tail -20 build/model/build.log; exit 1; }

# datasheet curves of the model from a sign-off run's first mismatch sample:
# DNL and offsets of its 500 instances, and ENOB against frequency of 50
MODEL_RUN ?= build/signoff/waktrim/spec/model/tt_sample_1
model-figures: model
	$(PYTHON) benches/plot_model.py $(MODEL_RUN) doc/figures --sweep 50 \
	    --label "tt, sign-off run, sample 1"

# ------------------------------------------------------------------ logic
# waktrim_ctrl with its host, loaded by d_cosim in the cal_logic bench
cosim: build/tb/cal_cosim.vvp

build/tb/cal_cosim.vvp: rtl/waktrim_ctrl.sv tb/cal_cosim.sv
	mkdir -p build/tb
	$(IVERILOG) -g2012 -Wall -s cal_cosim -o $@ rtl/waktrim_ctrl.sv tb/cal_cosim.sv

# ------------------------------------------------------------------ benches
ramp: deps netlist layout
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(CORNER)
	$(PYTHON) benches/plot_ramp.py $(SIM).ramp/spec/ramp/$(CORNER) build/ramp_$(CORNER).png \
	    --title "waktrim ramp, extracted front end, $(CORNER), 500 MS/s"

offset trim resolve memory margin kick cal bias: deps netlist layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

cal-logic: deps netlist layout cosim
	$(SIGNOFF) sim $(CONFIG) cal_logic --corner $(CORNER)

# front end alone, on its own configuration
core-resolve: deps layout
	$(SIGNOFF) sim signoff/front_end.toml resolve --corner $(CORNER)

# sequencer bench and reset test in Icarus, in build/logic/
logic:
	tb/run_logic.sh

# ------------------------------------------------------------------ runs outside CI
# offset sigma with mismatch on one device group at a time, in build/split/
offset-split: deps netlist
	$(PYTHON) benches/offset_split.py --corner $(CORNER) --samples $(SAMPLES)

# The 300-sample offset run at ff_hot takes about 5 CPU hours.
offset-300: deps netlist
	$(SIGNOFF) sim $(CONFIG) offset --corner ff_hot --samples 300 -j $(JOBS) \
	    --out build/signoff/offset_300
	cp build/signoff/offset_300/spec/table.md build/offset_300_ff_hot.md

# The resolve rows have no samples, so --samples gives the bench mismatch
# without a row of its own.
resolve-seeds: deps netlist
	$(SIGNOFF) sim $(CONFIG) resolve --corner ff_hot --samples 5 -j $(JOBS) \
	    --out build/signoff/resolve_seeds
	cp build/signoff/resolve_seeds/spec/table.md build/resolve_seeds_ff_hot.md

# block benches at the range crossings, then with the common mode 25 mV off
# both ways at CM_CORNERS (the margin bench sweeps the common mode itself),
# then the trim bench at trip 15 at TRIM_CORNERS, the hot crossings, which
# are nearest the trim step's upper limit. This is the longer sweep beside
# signoff/crossings.toml, which make signoff runs.
CROSSINGS    := ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs
CM_CORNERS   ?= tt
TRIM_CORNERS ?= ss_hot,ff_hot_low,ff_hot_wcs

# A missed row ends a sim with status 1, so every sim runs all the same.
crossings: deps netlist layout
	@status=0; \
	$(SIGNOFF) sim benches/crossings.toml margin resolve memory --corner $(CROSSINGS) \
	    -j $(JOBS) --out build/signoff/crossings_sweep || status=1; \
	$(SIGNOFF) sim benches/crossings.toml resolve memory --corner $(CM_CORNERS) \
	    --at vcm=0.675,0.725 -j $(JOBS) --out build/signoff/crossings_cm || status=1; \
	$(SIGNOFF) sim benches/crossings.toml trim --corner $(TRIM_CORNERS) \
	    -j $(JOBS) --out build/signoff/crossings_trim || status=1; \
	exit $$status

# one slice in CAL with static inputs and under a full-scale 100.2 MHz sine,
# on a configuration of its own that judges no row
CAL_SINE_CORNERS ?= tt,ss_cold
cal-sine: deps netlist layout
	$(SIGNOFF) sim benches/cal_sine.toml cal_sine --corner $(CAL_SINE_CORNERS) \
	    -j $(JOBS) --out build/signoff/cal_sine

# the cal bench at tt on a copy with the trim DAC's polarity reversed
fault-polarity: deps netlist layout
	rm -rf build/fault_polarity
	mkdir -p build/fault_polarity
	git archive HEAD | tar -x -C build/fault_polarity
	cd build/fault_polarity && patch -p1 < ../../tests/faults/trim_polarity_reversed.patch \
	    && $(MAKE) layout \
	    && $(SIGNOFF) sim signoff/waktrim.toml cal --corner tt --out build/signoff/cal_polarity

# ------------------------------------------------------------------ logic
# waktrim_ctrl through ORFS into build/flow/, timed at slow and fast
flow:
	flow/run_flow.sh

# ------------------------------------------------------------------ tests
pytest: deps
	$(PYTHON) -m pytest -q tests

# waktrim.toml starts at once, because its whole-ADC ramps are the longest
# runs. The other configurations start LATE_DELAY minutes later, or when
# waktrim.toml ends if that is sooner, side by side on LATE_JOBS cores each:
# by then waktrim.toml's queue is down to its ramps and leaves cores idle.
# Each output goes to build/signoff/NAME.out and is printed in turn once
# every run has ended.
LATE_DELAY ?= 50
LATE_JOBS  ?= 3

signoff: deps netlist layout model cosim
	@mkdir -p build/signoff; \
	$(SIGNOFF) run signoff/waktrim.toml >build/signoff/waktrim.out 2>&1 & runs=$$!; \
	echo "signoff/waktrim.toml started, $(CONFIGS) within $(LATE_DELAY) minutes"; \
	minute=0; while [ $$minute -lt $(LATE_DELAY) ] && kill -0 $$runs 2>/dev/null; do \
	    sleep 60; minute=$$((minute + 1)); \
	done; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run -j $(LATE_JOBS) $$config >build/signoff/$$(basename $$config .toml).out 2>&1 & \
	    runs="$$runs $$!"; \
	done; \
	status=0; for run in $$runs; do wait $$run || status=1; done; \
	for config in signoff/waktrim.toml $(CONFIGS); do \
	    echo "== $$config"; cat build/signoff/$$(basename $$config .toml).out; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
