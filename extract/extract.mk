# Magic RC extraction and the extraction study

EXTRACT_KIT       := $(PDK_ROOT)/sky130A
EXTRACT_MAG       := $(EXTRACT_KIT)/libs.ref/sky130_fd_sc_hd/mag
EXTRACT_MAGICRC   := $(EXTRACT_KIT)/libs.tech/magic/sky130A.magicrc
EXTRACT_TECH      := $(EXTRACT_KIT)/libs.tech/magic/sky130A.tech
EXTRACT_SCHEMATIC := $(EXTRACT_KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
EXTRACT_LEF       := $(EXTRACT_KIT)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
EXTRACT_NETGEN    := $(EXTRACT_KIT)/libs.tech/netgen/sky130A_setup.tcl
EXTRACT_MODELS    := $(EXTRACT_KIT)/libs.tech/combined/continuous

# The special nfet of sdfrtp_1 is not in the combined model set
EXTRACT_SPECIAL   := $(EXTRACT_KIT)/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice \
                     $(EXTRACT_KIT)/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice

EXTRACT_CLASSES   := ndiff pdiff poly li metal well ndiff-contact pdiff-contact poly-contact mcon via
EXTRACT_SCRIPTS   := extract/extract_cell.tcl extract/magic_run.py extract/layer_classes.py
EXTRACT_STUDY     := $(BUILD)/extract/study

# Resistance left out of the default extraction
# Measured on inv_1 at tt, 25 C, 1.8 V (Extraction study, One-transistor drive current). The model
# wrappers default to nrs = nrd = 0.14/w, and 0.14 um is the gate edge to contact centre distance
# (0.135 um drawn). rsh x nrs gives 125.0 ohm per side on nfet_01v8 w=0.65 and 259.0 ohm on
# pfet_01v8_hvt w=1. Magic's diffusion and diffusion contact on that path hold 131.8 and 221.9 ohm
# per side. With the model's term removed and Magic's in its place, Idsat is -0.29% (nfet) and
# +0.94% (pfet) off the model alone, while keeping both lowers it by 5.3%, so the path is counted
# twice. special_nfet_01v8 (sdfrtp_1) holds no such term, so nets that reach it keep the resistance.
EXTRACT_LEAVE_OUT   := ndiff pdiff ndiff-contact pdiff-contact
EXTRACT_HELD_MODELS := sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt

EXTRACT_SETTINGS  := all-layers $(addprefix without-,$(EXTRACT_CLASSES))

.PHONY: extract extract-study extract-check

extract: $(foreach cell,$(EXTRACT_CELLS),$(BUILD)/extracted/$(cell).spice)

extract-study: $(foreach setting,$(EXTRACT_SETTINGS),$(foreach cell,$(EXTRACT_CELLS),$(BUILD)/extracted/study/$(setting)/$(cell).spice)) \
               $(foreach cell,$(EXTRACT_CELLS),$(EXTRACT_STUDY)/split-$(cell).txt) \
               $(EXTRACT_STUDY)/drive_current.txt

extract-check: $(foreach cell,$(EXTRACT_CELLS),$(BUILD)/extract/$(cell)/check/check.json)

EXTRACT_FINISH    := extract/finish_netlist.py extract/netlist_reader.py extract/capacitance.py extract/resistance_by_layer.py

# Magic's own C-only extraction and its piece capacitances
extract_c_only = --ext $(BUILD)/extract/$(1)/$(1).ext --resext $(BUILD)/extract/$(1)/$(1).res.ext

define extract_cell_rules
# Run Magic for the cell, whose files land in its own folder
$(BUILD)/extract/$(1)/$(1).spice: $(EXTRACT_MAG)/$(1).mag extract/extract_cell.tcl extract/magic_run.py
	python3 extract/magic_run.py --cell $(1) --dir $(BUILD)/extract/$(1) --magicrc $(EXTRACT_MAGICRC) \
	  --script extract/extract_cell.tcl --log $(BUILD)/extract/$(1)/magic.log \
	  || { tail -n 20 $(BUILD)/extract/$(1)/magic.log; exit 1; }

# Rerun Magic with each layer class scaled, and split the resistance by class
$(BUILD)/extract/$(1)/sensitivity/manifest.json: $(BUILD)/extract/$(1)/$(1).spice $(EXTRACT_SCRIPTS) extract/sensitivity.py
	python3 extract/sensitivity.py --cell $(1) --base $(BUILD)/extract/$(1) --out $(BUILD)/extract/$(1)/sensitivity \
	  --tech $(EXTRACT_TECH) --magicrc $(EXTRACT_MAGICRC) --script extract/extract_cell.tcl >$(BUILD)/extract/$(1)/sensitivity.log

$(BUILD)/extract/$(1)/split.json: $(BUILD)/extract/$(1)/sensitivity/manifest.json extract/resistance_by_layer.py
	python3 extract/resistance_by_layer.py $$< --json $$@ >$(BUILD)/extract/$(1)/split.txt

# Write the default netlist and check its capacitance net by net
$(BUILD)/extracted/$(1).spice: $(BUILD)/extract/$(1)/$(1).spice $(BUILD)/extract/$(1)/split.json $(EXTRACT_FINISH)
	python3 extract/finish_netlist.py --cell $(1) --raw $(BUILD)/extract/$(1)/$(1).spice --schematic $(EXTRACT_SCHEMATIC) \
	  $(call extract_c_only,$(1)) --split $(BUILD)/extract/$(1)/split.json --leave-out $(EXTRACT_LEAVE_OUT) \
	  --held-models $(EXTRACT_HELD_MODELS) --out $$@
	python3 extract/capacitance.py --cell $(1) --ext $(BUILD)/extract/$(1)/$(1).ext --netlist $$@ \
	  --report $(BUILD)/extract/$(1)/capacitance.txt >/dev/null

# Write the study netlists
$(BUILD)/extracted/study/all-layers/$(1).spice: $(BUILD)/extract/$(1)/$(1).spice $(EXTRACT_FINISH)
	python3 extract/finish_netlist.py --cell $(1) --raw $$< --schematic $(EXTRACT_SCHEMATIC) $(call extract_c_only,$(1)) --out $$@
	python3 extract/capacitance.py --cell $(1) --ext $(BUILD)/extract/$(1)/$(1).ext --netlist $$@ >/dev/null

$(BUILD)/extracted/study/without-%/$(1).spice: $(BUILD)/extract/$(1)/$(1).spice $(BUILD)/extract/$(1)/split.json $(EXTRACT_FINISH)
	python3 extract/finish_netlist.py --cell $(1) --raw $(BUILD)/extract/$(1)/$(1).spice --schematic $(EXTRACT_SCHEMATIC) \
	  $(call extract_c_only,$(1)) --split $(BUILD)/extract/$(1)/split.json --leave-out $$* --out $$@
	python3 extract/capacitance.py --cell $(1) --ext $(BUILD)/extract/$(1)/$(1).ext --netlist $$@ >/dev/null

$(EXTRACT_STUDY)/split-$(1).txt: $(BUILD)/extract/$(1)/split.json extract/resistance_by_layer.py
	@mkdir -p $$(dir $$@)
	python3 extract/resistance_by_layer.py $(BUILD)/extract/$(1)/sensitivity/manifest.json --largest 12 >$$@

# Check the default netlist with netgen and ngspice
$(BUILD)/extract/$(1)/check/check.json: $(BUILD)/extracted/$(1).spice extract/check_extracted.py extract/netlist_reader.py
	@mkdir -p $$(dir $$@)
	python3 extract/check_extracted.py --cell $(1) --netlist $$< --schematic $(EXTRACT_SCHEMATIC) --setup $(EXTRACT_NETGEN) \
	  --lef $(EXTRACT_LEF) --models $(EXTRACT_MODELS) --extra-models $(EXTRACT_SPECIAL) \
	  --workdir $(BUILD)/extract/$(1)/check --json $$@.tmp
	mv $$@.tmp $$@
endef

$(foreach cell,$(EXTRACT_CELLS),$(eval $(call extract_cell_rules,$(cell))))

# One-transistor drive current of inv_1
$(EXTRACT_STUDY)/drive_current.txt: $(BUILD)/extract/sky130_fd_sc_hd__inv_1/split.json extract/drive_current.py
	@mkdir -p $(EXTRACT_STUDY)/drive
	python3 extract/drive_current.py --split $< --schematic $(EXTRACT_SCHEMATIC) --models $(EXTRACT_MODELS) \
	  --mag $(EXTRACT_MAG)/sky130_fd_sc_hd__inv_1.mag --term-check sky130_fd_pr__special_nfet_01v8=0.36,0.15 \
	  --extra-models $(EXTRACT_SPECIAL) --decks $(EXTRACT_STUDY)/drive --json $(EXTRACT_STUDY)/drive_current.json >$@.tmp
	mv $@.tmp $@
