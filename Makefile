# ---------------------------------------------------------------------------
# Makefile   Netlists, benches, trim sweep, sign-off and tests
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
LEAVES  := limiter level_shifter driver pa_switch cap_bank bias_en
CORNER  ?= tt
BENCH   ?= tx
CONFIG  := signoff/demphi.toml
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists sim trim-spice signoff test clean

all: netlists

# ===========================================================================
# Netlists
# ===========================================================================

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) "$$HOME/.xschem"
	$(XSCHEM) -o $(@D) $<
	@test -s $@

# ===========================================================================
# Benches and sign-off
# ===========================================================================

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

# ===========================================================================
# Trim
# ===========================================================================

# Sixteen codes at 60 degrees on the transistors, one corner at a time
trim-spice: netlists
	signoff sim $(CONFIG) trim_sweep --corner $(CORNER)
	python3 trim/codes.py update --corner $(CORNER) --sweep build/trim/sweep_$(CORNER).csv \
	    --generator "make trim-spice (benches/trim_sweep.py)"

# ===========================================================================
# Tests
# ===========================================================================

test: netlists
	python3 -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
