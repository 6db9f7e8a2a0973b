# ---------------------------------------------------------------------------
# Makefile   Netlists, benches, trim sweep, sign-off and tests
# ---------------------------------------------------------------------------
SHELL    := /bin/bash
LEAVES   := limiter level_shifter driver pa_switch cap_bank bias_en
CORNER   ?= tt
BENCH    ?= tx
CONFIG   := signoff/demphi.toml
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE     := signoff/pa_core.toml
SIGNOFFS := demphi demphi_top pa_core crossed limiter bias_en

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists layout layout-png sim trim trim-spice trim-table mismatch-sigma mismatch-blocks model-curves plots signoff test clean $(SIGNOFFS:%=signoff-%)

all: netlists

# ===========================================================================
# Netlists
# ===========================================================================

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder. A leaf
# also depends on the sub-cells it places, so every sheet is a prerequisite.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) "$$HOME/.xschem"
	$(XSCHEM) -o $(@D) $< || { rm -f $@; exit 1; }
	@test -s $@ || { rm -f $@; exit 1; }

# ===========================================================================
# Layout
# ===========================================================================

CORE_LEAVES := level_shifter driver pa_switch cap_bank

TOP_LEAVES  := limiter $(CORE_LEAVES) bias_en
BLOCKS      := pa_core limiter bias_en

layout: $(BLOCKS:%=build/layout/%.gds) build/layout/pa_core.spice build/layout/pa_core.merged.spice \
        build/layout/demphi.gds build/layout/demphi.spice build/layout/demphi.merged.spice

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< </dev/null
	@test -s $@

# Schematic of the drawn core: the four leaves under pa_core
build/layout/pa_core.spice: spice/pa_core.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $(CORE_LEAVES:%=build/xschem/%.spice) spice/pa_core.spice > $@

# Extracted core for the benches, with its parallel fingers as one instance
build/layout/pa_core.merged.spice: build/layout/pa_core.gds build/layout/pa_core.spice layout/merge.py
	signoff extract $(CORE) pa_core
	python3 layout/merge.py build/extracted/pa_core.spice $@

# The macro reads the blocks' GDS, and writes its LEF beside its own
build/layout/demphi.gds: layout/demphi.tcl layout/draw.tcl $(BLOCKS:%=build/layout/%.gds)
	@mkdir -p $(@D)
	$(MAGIC) $< </dev/null
	@test -s $@ && test -s build/layout/demphi.lef

build/layout/demphi.lef: build/layout/demphi.gds

# Schematic of the macro: every leaf, the core and the top level
build/layout/demphi.spice: spice/pa_core.spice spice/demphi.spice $(TOP_LEAVES:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $(TOP_LEAVES:%=build/xschem/%.spice) spice/pa_core.spice spice/demphi.spice > $@

# Extracted macro for the benches, with its parallel fingers as one instance
build/layout/demphi.merged.spice: build/layout/demphi.gds build/layout/demphi.spice layout/merge.py
	signoff extract $(CONFIG) demphi -D merged= --out build/signoff/extract_demphi
	python3 layout/merge.py build/extracted/demphi.spice $@

layout-png: build/layout/demphi.gds
	$(PYTHON_EXE) layout/picture.py $< doc/demphi_layout.png

# ===========================================================================
# Benches and sign-off
# ===========================================================================

sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists layout
	signoff run $(CONFIG)

# ===========================================================================
# Trim
# ===========================================================================

CORNERS := tt ss_cold ss_hot ff_hot

# Production trim: block runs at each corner, then sixteen codes at 60
# degrees on the model. Writes the corner's model parameters and its code.
trim: netlists layout
	for corner in $(CORNERS); do \
	    rm -f build/trim_model/params_$$corner.txt build/trim_model/sweep_$$corner.csv; \
	    signoff sim $(CONFIG) trim_model --corner $$corner --out build/trim_model/run_$$corner || exit 1; \
	    cp build/trim_model/params_$$corner.txt model/params/$$corner.txt; \
	    python3 trim/codes.py update --corner $$corner --sweep build/trim_model/sweep_$$corner.csv \
	        --generator "make trim (benches/trim_model.py)" || exit 1; \
	done

# Sixteen codes at 60 degrees on the transistors, one corner at a time
trim-spice: netlists layout
	signoff sim $(CONFIG) trim_sweep --corner $(CORNER) --out build/trim/$(CORNER)
	python3 trim/codes.py update --corner $(CORNER) --sweep build/trim/sweep_$(CORNER).csv \
	    --generator "make trim-spice (benches/trim_sweep.py)"

# Efficiency against code at the four corners, from the last sweeps
trim-table:
	python3 trim/codes.py table $(foreach corner,tt ss_cold ss_hot ff_hot,$(corner)=build/trim/sweep_$(corner).csv) \
	    --output doc/trim_sweep.rst --generator "make trim-table (trim/codes.py table)" \
	    --intro "The table gives the drain efficiency at 60 degrees, in percent, of each trim code at each locked corner, from the last make trim-spice runs on the extracted pa_core. The most efficient code of each corner is marked."

# ===========================================================================
# Branch matching records
# ===========================================================================

SAMPLES ?= 40
BLOCKS  := limiter,shifter,driver,switch,bias_en

# Phase and gain imbalance over many seeds at one corner, extracted core
mismatch-sigma: netlists layout
	signoff sim $(CONFIG) imbalance --corner $(CORNER) --samples $(SAMPLES) --out build/mismatch/sigma_$(CORNER)

# Each block's share: mismatch in one block at a time, on the schematic
mismatch-blocks: netlists layout
	signoff sim $(CONFIG) imbalance_block --schematic --corner $(CORNER) --samples $(SAMPLES) \
	    --at block=$(BLOCKS) --out build/mismatch/blocks_$(CORNER)

# ===========================================================================
# Model records and plots
# ===========================================================================

# Output and efficiency against phi at every code, and wake-up, from the
# committed parameters of each corner
model-curves:
	python3 model/curves.py --output build/curves $(CORNERS)

plots: model-curves
	python3 doc/plots.py --curves build/curves --output doc

# ===========================================================================
# Tests
# ===========================================================================

# The configurations run three at a time, each printed whole when it ends.
# -k lets the others finish after one fails, and make still fails.
test: netlists layout
	@cat signoff/pending
	python3 -m pytest -q tests
	$(MAKE) -k -j 3 --output-sync=target $(SIGNOFFS:%=signoff-%)

$(SIGNOFFS:%=signoff-%): signoff-%:
	signoff run signoff/$*.toml

clean:
	rm -rf build
