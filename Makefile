# ----------------------------------------------------------------------------
# Makefile  Pawref netlists, core layout, typical run and tests
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS      := pawref_core pawref_startup pawref_trim pawref_buffer
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIG     := signoff/pawref.toml
XSCHEM_HOME = $(CURDIR)/build/home

.PHONY: all netlist layout pex layout-margins layout-plot typical test clean notes \
        model model-codes model-trim model-noise

all: netlist typical

netlist: $(NETLISTS)

# xschem wants a writable HOME with .xschem in it, even in batch mode
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	    --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

# drawn core; Magic exits 0 after a script error, so the GDS is checked
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/pawref_core.gds

build/layout/pawref_core.gds: layout/pawref_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/pawref_core.log 2>&1
	@grep -q 'pawref_core bbox' build/layout/pawref_core.log && test -s $@ || \
	    { grep -i 'error' build/layout/pawref_core.log | head; echo "layout failed"; rm -f $@; exit 1; }

# the main job: trimmed output, chosen code and noise at typical
typical: netlist
	signoff sim $(CONFIG) trim --corner typical --samples 0 | tee build/typical_trim.txt
	signoff sim $(CONFIG) noise --corner typical --samples 0 | tee build/typical_noise.txt
	@grep -ho 'vref_v=[^ ,]*\|code=[^ ,]*\|vn_uvrms=[^ ,]*' build/typical_trim.txt build/typical_noise.txt

test: netlist layout pex
	python3 -m pytest -q tests
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# The simulated core is Magic's extraction with the HBTs' self-heating off,
# as in the schematic, and without the shorted dummies, because both stop
# cold power-ups with 'timestep too small'. Checked against the schematic by
# signoff.
PEX := build/layout/pawref_core.pex.spice

pex: $(PEX)

$(PEX): build/layout/pawref_core.gds build/xschem/pawref_core.spice layout/pex_netlist.py
	signoff extract -D core_pex= signoff/pawref_core.toml pawref_core
	python3 layout/pex_netlist.py build/extracted/pawref_core.spice $@

# latch-up and wide-metal spacing margins of the drawn core, for the notes
layout-margins: layout
	python3 layout/margins.py build/layout/pawref_core.gds pawref_core | tee build/margins.txt

# committed view of the drawn core
layout-plot: layout
	python3 layout/plot_layout.py build/layout/pawref_core.gds pawref_core doc/pawref_core_layout.png

# benches behind the design notes, on the schematic netlists because they
# name devices; each bench keeps one run folder, so its corners run in turn
NOTES        := margins blocks release shares
NOTE_CORNERS := typical slow_cold fast_hot

notes: $(NOTES:%=build/notes/%.txt)

build/notes/%.txt: benches/notes/%.sp benches/notes.toml netlist
	@mkdir -p $(@D)
	@rm -f $@
	for corner in $(NOTE_CORNERS); do \
	    signoff sim benches/notes.toml $* --corner $$corner --schematic > /dev/null || exit 1; \
	    run=build/signoff/notes.sim.$*/spec/$*/$$corner; \
	    { grep -E '^[a-z0-9_]+ = [-0-9.eE+]+$$' $$run/run.log; \
	      if [ -f benches/notes/$*.py ]; then SIGNOFF_DIR=$$run python3 benches/notes/$*.py; fi; \
	    } | sed "s/^/$$corner /" >> $@ || exit 1; \
	done
	@cat $@

# the model bench at typical, and the model's long records at every corner,
# each written under build/model
MODEL_CORNERS := typical slow_cold fast_hot fast_cold

model: netlist $(PEX)
	signoff sim $(CONFIG) model --corner typical

model-codes model-trim model-noise: model-%: netlist $(PEX)
	@mkdir -p build/model/$*
	@rm -f build/model/$*/figures.txt
	for corner in $(MODEL_CORNERS); do \
	    signoff sim benches/notes.toml model_$* --corner $$corner | tee -a build/model/$*/figures.txt; \
	    test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done
