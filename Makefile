PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BUILD := build
LEAVES := plucol_pixel plucol_colload plucol_inject plucol_ota plucol_sc plucol_bias
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG := signoff/plucol.toml

.PHONY: all build netlist layout pictures plots rtl model-params ptc columns seqbench flow frame crossing seq-alone test clean

all: frame

build: netlist rtl layout model-params

netlist: $(LEAVES:%=$(BUILD)/xschem/%.spice) $(BUILD)/xschem/plucol_core.spice $(BUILD)/xschem/plucol_core_lvs.spice \
	$(BUILD)/xschem/plucol_column_lvs.spice $(BUILD)/xschem/plucol_column_pair_lvs.spice

# leaf netlists; xschem needs its own folder under HOME
$(BUILD)/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem/tmp_$* $<
	mv $(BUILD)/xschem/tmp_$*/$*.spice $@
	rmdir $(BUILD)/xschem/tmp_$*

# the core keeps only its own subcircuit, so its leaves come from one place
$(BUILD)/xschem/plucol_core.spice: cells/plucol_core.sch cells/plucol_core.sym cells/plucol_ota.sym cells/plucol_sc.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem/tmp_core $<
	awk '/^\.subckt plucol_core /{keep=1} keep{print} /^\.ends/{keep=0}' $(BUILD)/xschem/tmp_core/plucol_core.spice > $@
	rm -r $(BUILD)/xschem/tmp_core

# the core with both leaves, the schematic that the drawn assembly is compared with
$(BUILD)/xschem/plucol_core_lvs.spice: cells/plucol_core.sch cells/plucol_core.sym $(BUILD)/xschem/plucol_ota.spice $(BUILD)/xschem/plucol_sc.spice
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem/tmp_core_lvs $<
	grep -v '^\*\*' $(BUILD)/xschem/tmp_core_lvs/plucol_core.spice | grep -v '^\.end$$' > $@
	rm -r $(BUILD)/xschem/tmp_core_lvs

# the strip and the pair with every leaf, the schematics that their layouts are compared with
$(BUILD)/xschem/plucol_column_lvs.spice: cells/plucol_column.spice $(BUILD)/xschem/plucol_core_lvs.spice \
		$(BUILD)/xschem/plucol_inject.spice $(BUILD)/xschem/plucol_colload.spice $(BUILD)/xschem/plucol_bias.spice
	cat $(filter-out cells/%,$^) $< | grep -v '^\*\*' | grep -v '^\.end$$' > $@

$(BUILD)/xschem/plucol_column_pair_lvs.spice: cells/plucol_column_pair.spice $(BUILD)/xschem/plucol_column_lvs.spice
	cat $(BUILD)/xschem/plucol_column_lvs.spice $< > $@

# drawn cells, GDS in build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := plucol_ota plucol_sc
STRIP := plucol_inject plucol_colload plucol_core plucol_bias

layout: $(BUILD)/layout/plucol_column_pair.gds $(BUILD)/layout/plucol_pixel.gds

$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl
	rm -rf $(BUILD)/layout/$* $@
	mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && $(MAGIC) ../../../$< </dev/null > ../$*.log 2>&1 || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	@grep 'drc errors' $(BUILD)/layout/$*.log
	@test -s $@ || { tail -20 $(BUILD)/layout/$*.log; exit 1; }

# an assembly reads its parts' GDS, so a part's change redraws it; the strip writes its LEF
$(BUILD)/layout/plucol_core.gds: $(DRAWN:%=$(BUILD)/layout/%.gds)
$(BUILD)/layout/plucol_column.gds: $(STRIP:%=$(BUILD)/layout/%.gds)
$(BUILD)/layout/plucol_column_pair.gds: $(BUILD)/layout/plucol_column.gds

# datasheet pictures of the drawn strip and pixel, committed; KLayout renders them headless
PYTHON_EXE ?= python3

LAYER_PROPERTIES := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

pictures: doc/plucol_column_layout.png doc/plucol_pixel_layout.png

# the strip is 27 times taller than wide, so its picture is drawn tall
doc/plucol_column_layout.png: $(BUILD)/layout/plucol_column.gds scripts/layout_picture.py
	$(PYTHON_EXE) scripts/layout_picture.py $< $(LAYER_PROPERTIES) $@ 120 1400

doc/plucol_pixel_layout.png: $(BUILD)/layout/plucol_pixel.gds scripts/layout_picture.py
	$(PYTHON_EXE) scripts/layout_picture.py $< $(LAYER_PROPERTIES) $@ 400 400

# datasheet plots, outside CI; the model's two plots read the records of make ptc and make columns
PLOTS := $(BUILD)/plots
PLOT_CORNERS := tt slow_cold fast_hot
PLOT_RUN = make plots at $(shell git describe --always --dirty)

plots: build
	signoff sim $(CONFIG) linearity linearity_low noise testlevel testlevel_low --corner tt,slow_cold,fast_hot \
		--samples 0 --out $(PLOTS)/benches -j 2
	@mkdir -p $(PLOTS)/data
	for corner in $(PLOT_CORNERS); do \
		for gain in high low; do \
			suffix=$$( [ $$gain = low ] && echo _low ); \
			tclsh scripts/plot_data.tcl linearity $(PLOTS)/benches/spec/linearity$$suffix/$$corner/linearity$$suffix.dat \
				$(PLOTS)/data/linearity_$${gain}_$$corner.dat || exit 1; \
			tclsh scripts/plot_data.tcl settling $(PLOTS)/benches/spec/testlevel$$suffix/$$corner/testlevel$$suffix.dat \
				$(PLOTS)/data/settling_$${gain}_$$corner.dat || exit 1; \
		done; \
	done
	tclsh scripts/plot_data.tcl noise $(PLOTS)/data/noise.dat \
		$(foreach corner,$(PLOT_CORNERS),$(corner) $(PLOTS)/benches/spec/noise/$(corner)/post.log)
	tclsh scripts/plot_data.tcl totals $(PLOTS)/data/noise_totals.dat \
		$(foreach corner,$(PLOT_CORNERS),$(corner) $(PLOTS)/benches/spec/noise/$(corner)/post.log)
	iverilog -g2012 -o $(PLOTS)/timing.vvp rtl/plucol_seq.sv doc/plots/timing_dump.sv
	vvp -n $(PLOTS)/timing.vvp > $(PLOTS)/timing_dump.txt
	tclsh scripts/plot_data.tcl timing $(PLOTS)/timing_dump.txt $(PLOTS)/data/timing.dat 1 5
	for plot in linearity noise settling timing; do \
		gnuplot -e "run='$(PLOT_RUN)'" doc/plots/$$plot.gp || exit 1; \
	done
	@test -s $(BUILD)/model/ptc.dat || { echo "no $(BUILD)/model/ptc.dat, run make ptc first"; exit 1; }
	@test -s $(BUILD)/model/columns_low.dat || { echo "no $(BUILD)/model/columns_low.dat, run make columns first"; exit 1; }
	tclsh scripts/plot_data.tcl histogram $(BUILD)/model/columns.dat $(PLOTS)/data/columns_high.dat 40
	tclsh scripts/plot_data.tcl histogram $(BUILD)/model/columns_low.dat $(PLOTS)/data/columns_low.dat 40
	gnuplot -e "run='$(PLOT_RUN)'" doc/plots/ptc.gp
	gnuplot -e "run='$(PLOT_RUN)'" doc/plots/columns.gp

# sequencer for d_cosim
rtl: $(BUILD)/plucol_seq_cosim.vvp

$(BUILD)/plucol_seq_cosim.vvp: rtl/plucol_seq.sv rtl/plucol_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# model parameters at typical from the model bench, for the sequencer's bench and the long records
MODEL := $(BUILD)/model

model-params: netlist rtl layout
	signoff sim $(CONFIG) model --corner tt --out $(MODEL)/sim
	tclsh scripts/model.tcl params $(MODEL)/sim/spec/model/tt/command.log $(MODEL)/tt.params

# long records on the model, outside CI
ptc: model-params
	tclsh scripts/model.tcl ptc $(MODEL)/tt.params $(MODEL)

columns: model-params
	signoff sim $(CONFIG) testlevel --corner tt --samples 30 -j 4 --out $(MODEL)/mismatch
	tclsh scripts/model.tcl columns $(MODEL)/tt.params $(MODEL)/mismatch $(MODEL)

# sequencer benches in Icarus, the self-checking one around the channel model
seqbench: rtl model-params
	tclsh scripts/seqbench.tcl

# sequencer through the stock OpenROAD flow, slack at its slow and fast corners
flow:
	tclsh scripts/flow.tcl

# the sequencer alone in a plain ngspice run; ngspice passes $$ROOT on as the literal
# path $$root, so the run is made from build/ with a link of that name
seq-alone: rtl
	ln -sfn .. '$(BUILD)/$$root'
	printf 'set num_threads=1\nset sourcepath = ( .. )\n' > $(BUILD)/.spiceinit
	cd $(BUILD) && ngspice -b ../benches/seq_alone.sp

# whole-channel frame at typical, with each row's held output
frame: build
	signoff sim $(CONFIG) frame --corner tt
	@cat $(BUILD)/signoff/plucol.sim.frame/spec/frame/tt/post.log

# shortest benches at the passives-against-transistors crossings, outside CI
CROSSING_BENCHES := testlevel testlevel_low row row_dual eclipse stability noise wake linearity linearity_low inject pixel \
	powerup powerup_pixel
STRIP_CROSSING_BENCHES := column sink bias_wake

crossing: build
	signoff sim signoff/crossing/plucol_crossing.toml $(CROSSING_BENCHES) \
		--corner ss_lowrc_cold,ff_highrc_hot --samples 0 -j 4
	signoff sim signoff/crossing/plucol_column_crossing.toml $(STRIP_CROSSING_BENCHES) \
		--corner ss_lowrc_cold,ff_highrc_hot -j 4

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no rows)"; fi
	tclsh tests/all.tcl

clean:
	rm -rf $(BUILD)
