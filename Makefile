# ==============================================================================
# Makefile           waktrim benches, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/waktrim.toml
CORNER  ?= tt
SAMPLES ?= 30
SIM     := build/signoff/waktrim.sim

.PHONY: all deps netlist ramp offset trim resolve margin offset-split pytest signoff test clean

all: ramp

# ------------------------------------------------------------------ set-up
deps: build/.deps

build/.deps: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest
	touch $@

netlist: spice/waktrim.sp

spice/waktrim.sp: spice/make_waktrim.py
	$(PYTHON) spice/make_waktrim.py $@

# ------------------------------------------------------------------ benches
ramp: deps netlist
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(CORNER)
	$(PYTHON) benches/plot_ramp.py $(SIM).ramp/spec/ramp/$(CORNER) build/ramp_$(CORNER).png \
	    --title "waktrim ramp, schematic, $(CORNER), 500 MS/s"

offset trim resolve margin: deps netlist
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# offset sigma with mismatch on one device group at a time, in build/split/
offset-split: deps netlist
	$(PYTHON) benches/offset_split.py --corner $(CORNER) --samples $(SAMPLES)

# ------------------------------------------------------------------ tests
pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlist
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
