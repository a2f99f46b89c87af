# ----------------------------------------------------------------------------
# Makefile  Pawref netlists, core layout, typical run and tests
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS      := pawref_core pawref_startup pawref_pins pawref_trim pawref_buffer
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIG     := signoff/pawref.toml
XSCHEM_HOME = $(CURDIR)/build/home

.PHONY: all netlist layout pex layout-margins layout-plot schematic-plots typical test clean \
        notes loads crossings plots model model-codes model-trim model-noise filter-sizing tc-mismatch trim-records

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

# the main job: trimmed output, chosen code and noise at typical, on the
# extracted core that it simulates
typical: netlist pex
	signoff sim $(CONFIG) trim --corner typical --samples 0 | tee build/typical_trim.txt
	signoff sim $(CONFIG) noise --corner typical --samples 0 | tee build/typical_noise.txt
	@grep -ho 'vref_v=[^ ,]*\|code=[^ ,]*\|vn_uvrms=[^ ,]*' build/typical_trim.txt build/typical_noise.txt

# The configurations run at once, each into its own log, which is printed
# whole when that run ends: the drawn core's runs fill the cores that the
# last long runs of pawref.toml leave idle. Either failing fails the target.
test: netlist layout pex
	python3 -m pytest -q tests
	@mkdir -p build/logs; configs=(); pids=(); \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    configs+=($$config); pids+=($$!); \
	done; \
	status=0; \
	for i in $${!pids[@]}; do \
	    wait $${pids[$$i]} || status=1; \
	    echo "== signoff run $${configs[$$i]}"; \
	    cat build/logs/$$(basename $${configs[$$i]} .toml).log; \
	done; \
	exit $$status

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

# generated pictures of the leaf cells (xschem's own SVG export, rasterised
# by ImageMagick), committed under doc/schematics
SCHEMATIC_PLOTS := $(CELLS:%=doc/schematics/%.png)

schematic-plots: $(SCHEMATIC_PLOTS)

doc/schematics/%.png: xschem/%.sch xschem/xschemrc xschem/plot_schematic.py
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) python3 xschem/plot_schematic.py $< $@
	@echo "generated $@"

# benches behind the design notes, on the schematic netlists because they
# name devices; each bench keeps one run folder, so its corners run in turn
NOTES                := margins blocks release shares pins mos_cap
NOTE_CORNERS         := typical slow_cold fast_hot
NOTE_CORNERS_margins := typical slow_cold fast_hot fast_cold
NOTE_CORNERS_pins    := typical slow_cold fast_hot fast_cold
NOTE_CORNERS_mos_cap := typical slow_cold fast_hot fast_cold

notes: $(NOTES:%=build/notes/%.txt)

build/notes/%.txt: benches/notes/%.sp benches/notes.toml netlist
	@mkdir -p $(@D)
	@rm -f $@
	for corner in $(or $(NOTE_CORNERS_$*),$(NOTE_CORNERS)); do \
	    signoff sim benches/notes.toml $* --corner $$corner --schematic > /dev/null || exit 1; \
	    run=build/signoff/notes.sim.$*/spec/$*/$$corner; \
	    { grep -E '^[a-z0-9_]+ = [-0-9.eE+]+$$' $$run/run.log; \
	      if [ -f benches/notes/$*.py ]; then SIGNOFF_DIR=$$run python3 benches/notes/$*.py; fi; \
	    } | sed "s/^/$$corner /" >> $@ || exit 1; \
	done
	@cat $@

# buffer loop with more than its 10 pF, for the datasheet
# Each load is its own signoff sim call, so only one simulation runs at once.
LOADS        := 22p 47p 100p
LOAD_CORNERS := typical fast_hot

loads: build/notes/loads.txt

build/notes/loads.txt: benches/notes/loop_load.sp benches/notes.toml netlist pex
	@mkdir -p $(@D)
	@rm -f $@
	for corner in $(LOAD_CORNERS); do \
	    for load in $(LOADS); do \
	        signoff sim benches/notes.toml loop_load --corner $$corner --samples 0 --at cload=$$load \
	            | grep -o '^loop_load [a-z_]* cload=[0-9a-z]*\|pm_deg=[^,]*\|ugf_hz=[^,]*\|gm_db=[^,]*' \
	            | paste -sd ' ' >> $@; \
	        [ $${PIPESTATUS[0]} -eq 0 ] || exit 1; \
	    done; \
	done
	@[ $$(grep -c 'pm_deg=' $@) -eq $$(( $(words $(LOADS)) * $(words $(LOAD_CORNERS)) )) ] || \
	    { echo "loads: a run printed no phase margin"; rm -f $@; exit 1; }
	@cat $@

# cores for the record runs below: make RECORD_JOBS=8 on an idle machine
RECORD_JOBS ?= 2

# tc on transistors over the 30 fixed-seed mismatch samples at typical, for
# the notes; the spread script fails on a sample without its figure

TC_SAMPLES := 30
TC_RUN     := build/signoff/tc_mismatch

tc-mismatch: build/notes/tc_mismatch.txt

build/notes/tc_mismatch.txt: benches/tc.sp benches/measure.py benches/notes/tc_spread.py netlist pex
	@mkdir -p $(@D)
	@rm -f $@
	@start=$$(date +%s); \
	signoff sim $(CONFIG) tc --corner typical --samples $(TC_SAMPLES) -j $(RECORD_JOBS) --out $(TC_RUN) \
	    > build/notes/tc_mismatch.log 2>&1; status=$$?; \
	python3 benches/notes/tc_spread.py $(TC_RUN)/spec/tc typical $(TC_SAMPLES) > $@.part || status=1; \
	echo "wall_s = $$(( $$(date +%s) - start ))" >> $@.part; \
	[ $$status -eq 0 ] || { tail -n 5 build/notes/tc_mismatch.log; cat $@.part; exit 1; }; \
	mv $@.part $@
	@cat $@

# The trim search on every mismatch sample, with the operating point after
# it (trim_state of benches/samples.toml): 30 at each skewed process with
# typical passives and 300 at typical. Every sample must give its figures.
TRIM_RECORDS := sf_typical:30 fs_typical:30 typical:300

trim-records: build/notes/trim_records.txt

build/notes/trim_records.txt: benches/trim_state.sp benches/search.ngs benches/sweep.ngs benches/samples.toml \
                              benches/notes/trim_spread.py netlist pex
	@mkdir -p $(@D)
	@rm -f $@ $@.part
	@start=$$(date +%s); status=0; \
	for record in $(TRIM_RECORDS); do \
	    corner=$${record%%:*}; samples=$${record#*:}; run=build/signoff/trim_records.$$corner; \
	    signoff sim benches/samples.toml trim_state --corner $$corner --samples $$samples -j $(RECORD_JOBS) \
	        --out $$run > build/notes/trim_records.$$corner.log 2>&1 || status=1; \
	    python3 benches/notes/trim_spread.py $$run/spec/trim_state $$corner $$samples >> $@.part || status=1; \
	done; \
	echo "wall_s = $$(( $$(date +%s) - start ))" >> $@.part; \
	[ $$status -eq 0 ] || { cat $@.part; exit 1; }; \
	mv $@.part $@
	@cat $@

# ----------------------------------------------------------------------------
# Crossing runs
# ----------------------------------------------------------------------------

# Each crossing of the specification's ranges runs its benches in turn at no
# mismatch, on the extracted core, in its own run folder, RECORD_JOBS
# crossings at a time. fast_cold is the configuration's own corner at the
# crossing of fast MOS, wcs passives, -40 C and 3.6 V. One line of figures
# per crossing goes into build/notes/crossings.txt.
CROSSINGS        := ff_bcs_hot_low fast_cold tt_wcs tt_bcs ss_wcs_hot_high ss_bcs_hot_high sf fs
CROSSING_BENCHES := trim tc psrr noise loop core_loop ramp startup

CROSSING_FIGURES_trim      := vref_v code step_max_mv
CROSSING_FIGURES_tc        := box_ppm
CROSSING_FIGURES_psrr      := psrr_10k_db psrr_dc_db
CROSSING_FIGURES_noise     := vn_uvrms
CROSSING_FIGURES_loop      := pm_deg
CROSSING_FIGURES_core_loop := pm_deg
CROSSING_FIGURES_ramp      := settle_10us_us peak_v vref_final_v
CROSSING_FIGURES_startup   := core_ua idle_ua

crossings: netlist pex
	@mkdir -p build/notes/crossings
	@rm -f build/notes/crossings.txt build/notes/crossings/*
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j$(RECORD_JOBS) $(CROSSINGS:%=build/notes/crossings/%.txt) || exit 1; \
	cat $(CROSSINGS:%=build/notes/crossings/%.txt) > build/notes/crossings.txt; \
	echo "crossings: wall time $$(( $$(date +%s) - start )) s" | tee build/notes/crossings_wall_time.txt
	@cat build/notes/crossings.txt

# one bench at one crossing, its figures added to the line
define crossing_bench
signoff sim benches/crossings.toml $(1) --corner $* --samples 0 --out build/signoff/crossings.$* \
    > $(@D)/$*.$(1).log 2>&1 || { echo "crossings: $(1) failed at $*, see $(@D)/$*.$(1).log"; exit 1; }; \
for figure in $(CROSSING_FIGURES_$(1)); do \
    value=$$(grep -o "[ ,]$$figure=[^ ,]*" $(@D)/$*.$(1).log | head -1 | cut -d= -f2); \
    [ -n "$$value" ] || { echo "crossings: $(1) printed no $$figure at $*"; exit 1; }; \
    line="$$line $(1).$$figure=$$value"; \
done;
endef

build/notes/crossings/%.txt: benches/crossings.toml
	@mkdir -p $(@D)
	@line="$*"; \
	$(foreach bench,$(CROSSING_BENCHES),$(call crossing_bench,$(bench))) \
	echo "$$line" > $@; \
	echo "$$line"

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------

# The PNGs in doc/plots are generated here and committed. Each bench runs with
# signoff sim at no mismatch, on the extracted core, and its run folder is
# copied to build/plots/BENCH/CORNER before the next corner empties it. The
# corners of one bench run in turn, two benches at a time.
PLOT_BENCHES       := tc ramp loop psrr trim noise
PLOT_CORNERS       := typical slow_cold fast_hot
PLOT_CORNERS_noise := typical fast_hot

plots: netlist pex
	rm -rf build/plots
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j2 $(PLOT_BENCHES:%=build/plots/%.done) || exit 1; \
	python3 doc/plots/curves.py build/plots doc/plots || exit 1; \
	echo "plots: wall time $$(( $$(date +%s) - start )) s" | tee build/plots/wall_time.txt

build/plots/%.done:
	@mkdir -p $(@D)/$*
	for corner in $(or $(PLOT_CORNERS_$*),$(PLOT_CORNERS)); do \
	    signoff sim $(CONFIG) $* --corner $$corner --samples 0 > $(@D)/$*/$$corner.txt || exit 1; \
	    cp -r build/signoff/pawref.sim.$*/spec/$*/$$corner $(@D)/$*/ || exit 1; \
	done
	@touch $@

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

# The output noise with an RC low-pass between the trim tree and the buffer,
# over its corner and capacitor, from the model's noise records
filter-sizing: model-noise
	python3 benches/notes/filter_sizing.py build/model/noise | tee build/model/filter_sizing.txt; \
	    test $${PIPESTATUS[0]} -eq 0
