DESIGN ?= k24
PYTHON ?= python3
KLAYOUT ?= klayout
BUILD := build
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIZES := $(BUILD)/$(DESIGN)/sizes.json
NETLISTS := $(BUILD)/netlists/vga_unit.spice $(BUILD)/netlists/qaf.spice
LAYOUTS := $(BUILD)/gds/vga_unit.gds $(BUILD)/gds/qaf.gds
SPIRAL_CELLS := qaf
EXTRACTED := $(SPIRAL_CELLS:%=$(BUILD)/extracted/%.spice)
BENCHES := $(BUILD)/benches/vga_unit_tb_states.spice $(BUILD)/benches/vga_unit_tb_stability.spice \
	$(BUILD)/benches/qaf_tb_ac.spice $(BUILD)/benches/qaf_tb_stability.spice

export PDK := ihp-sg13g2

.PHONY: all requirements test-requirements size netlists layouts extracted benches typical test lock signoff clean

all: size layouts extracted benches typical

# missing Python packages from pyproject.toml, through this python's pip
requirements:
	$(PYTHON) -m altbeam.requirements

test-requirements: requirements
	$(PYTHON) -m altbeam.requirements --extra test

size: $(SIZES)

$(SIZES) $(NETLISTS) $(BUILD)/$(DESIGN)/bench_params.spice &: designs/$(DESIGN).toml models/inductor2.lib \
		$(filter-out altbeam/requirements.py,$(wildcard altbeam/*.py altbeam/templates/*)) | requirements
	$(PYTHON) -m altbeam size designs/$(DESIGN).toml

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

$(BUILD)/gds/%.gds: altbeam/layout/%.py altbeam/layout/drawing.py $(SIZES)
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r $< -rd sizes=$(SIZES) -rd output=$@

# cells with inductor2 spirals, which signoff's Magic extraction refuses
extracted: $(EXTRACTED)

$(EXTRACTED): $(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/netlists/%.spice altbeam/extraction.py \
		altbeam/templates/extraction.tcl.j2 | requirements
	$(PYTHON) -m altbeam.extraction $* --gds $(BUILD)/gds/$*.gds --schematic $(BUILD)/netlists/$*.spice \
		--output $@ --parasitics c --work $(BUILD)/extraction/$*

benches: $(BENCHES)

$(BUILD)/benches/%.spice: xschem/tb/%.sch xschem/tb/%.ctl xschem/xschemrc $(wildcard xschem/*.sym)
	mkdir -p $(BUILD)/benches $(HOME)/.xschem
	cd xschem && xschem --rcfile xschemrc --tcl 'set undo_type memory' -n -s -q -x \
		-o $(CURDIR)/$(BUILD)/benches -N $*.spice tb/$*.sch

typical: $(BENCHES) $(SIZES) $(NETLISTS)
	$(PYTHON) -m altbeam bench vga_unit_tb_states --corner typical
	$(PYTHON) -m altbeam bench qaf_tb_ac --corner typical

test: size layouts extracted benches | test-requirements
	$(PYTHON) -m pytest -q tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: $(LAYOUTS) $(EXTRACTED) $(BENCHES) $(NETLISTS)
	signoff run signoff/phase_shifter.toml
	signoff run signoff/efuse_bank.toml

clean:
	rm -rf $(BUILD)
