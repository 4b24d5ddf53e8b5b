# ==============================================================================
# Makefile           waktrim benches, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/waktrim.toml
CORNER  ?= tt
SIM     := build/signoff/waktrim.sim

.PHONY: all deps netlist ramp offset trim resolve margin pytest signoff test clean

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
