# ----------------------------------------------------------------------------
# Makefile  Pawref netlists, typical run and tests
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS      := pawref_core pawref_startup pawref_trim pawref_buffer
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIG     := signoff/pawref.toml
XSCHEM_HOME = $(CURDIR)/build/home

.PHONY: all netlist typical test clean

all: netlist typical

netlist: $(NETLISTS)

# xschem wants a writable HOME with .xschem in it, even in batch mode
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	    --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

# the main job: trimmed output, chosen code and noise at typical
typical: netlist
	signoff sim $(CONFIG) trim --corner typical --samples 0 | tee build/typical_trim.txt
	signoff sim $(CONFIG) noise --corner typical --samples 0 | tee build/typical_noise.txt
	@grep -ho 'vref_v=[^ ,]*\|code=[^ ,]*\|vn_uvrms=[^ ,]*' build/typical_trim.txt build/typical_noise.txt

test: netlist
	python3 -m pytest -q tests
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
