# ==============================================================================
# Makefile           waktrim benches, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/waktrim.toml
CORNER  ?= tt
SIM     := build/signoff/waktrim.sim
JOBS    ?= 2

.PHONY: all deps netlist ramp offset trim trim_decided resolve memory margin \
        offset-300 resolve-seeds pytest signoff test clean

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

offset trim trim_decided resolve memory margin: deps netlist
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# ------------------------------------------------------------------ runs outside CI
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
