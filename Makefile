SIGNOFF ?= signoff
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := lna_ac isense_dc isense_loop ved_step tone_step top_tran reading_noise model faults bist_tb bist_flow
PYTHON_EXE ?= /opt/eda/bin/python3
PLOT_PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
BLOCKS := lna isense envdet
LAYOUTS := $(BLOCKS:%=build/layout/%.gds)

.PHONY: all tt test signoff check lock clean layout rejoin crossings windows detune plots $(BENCHES)

all: tt

# every bench once at one corner
tt: layout rejoin
	@for bench in $(BENCHES); do $(SIGNOFF) sim signoff/crestsense.toml $$bench --corner $(CORNER); done

$(BENCHES): layout rejoin
	$(SIGNOFF) sim signoff/crestsense.toml $@ --corner $(CORNER)

# the drawn leaves, from the kit's device cells
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/common.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/$*.py $@

# the leaves extracted with each device's fingers joined back into its schematic device
JOINED_LEAVES := lna isense envdet
rejoin: $(JOINED_LEAVES:%=build/rejoined/%.spice)

build/rejoined/%.spice: build/layout/%.gds spice/%.sp layout/rejoin.tcl
	$(SIGNOFF) extract layout/extract.toml $*
	tclsh layout/rejoin.tcl $* spice/$*.sp build/extracted/$*.spice $@

# each block's shortest benches at the crossings, outside CI
crossings: layout rejoin
	tclsh bist/crossings.tcl doc/crossings.md 6

# tone_step spread, reset codes and the model at every corner, crossing and field reference, outside CI
windows: layout rejoin
	tclsh bist/windows.tcl all 3

# parametric faults at the four corners and the field references, outside CI
detune: layout rejoin
	$(SIGNOFF) sim signoff/field/field.toml detune --corner tt,slow_cold,slow_hot,fast_cold,ss_typical,ff_typical -j 1 --out build/detune
	tclsh bist/detune.tcl read build/detune doc/detune.md

# datasheet plots from the last whole run (needs matplotlib)
plots:
	$(PLOT_PYTHON) doc/plot.py build/signoff/crestsense doc/plots

test:
	tclsh tests/run.tcl

# every configuration whole, after the open items
signoff:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*$$' signoff/pending | sed 's/^/  /'
	@echo "Listed misses of the parametric faults (doc/detune.md, make detune):"
	@grep -q '^## Misses' doc/detune.md || { echo "doc/detune.md has no Misses section" >&2; exit 1; }
	@sed -n '/^## Misses/,/^## /p' doc/detune.md | grep '^- ' | sed 's/^/  /' || echo "  none"
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

check: layout rejoin test signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
