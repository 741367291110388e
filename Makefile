DESIGN ?= k24
PYTHON ?= python3
KLAYOUT ?= klayout
BUILD := build
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIZES := $(BUILD)/$(DESIGN)/sizes.json
NETLISTS := $(BUILD)/netlists/vga_unit.spice
LAYOUTS := $(BUILD)/gds/vga_unit.gds
BENCHES := $(BUILD)/benches/vga_unit_tb_states.spice $(BUILD)/benches/vga_unit_tb_stability.spice

export PDK := ihp-sg13g2

.PHONY: all requirements test-requirements size netlists layouts benches typical test lock signoff clean

all: size layouts benches typical

# missing Python packages from pyproject.toml, through this python's pip
requirements:
	$(PYTHON) -m altbeam.requirements

test-requirements: requirements
	$(PYTHON) -m altbeam.requirements --extra test

size: $(SIZES)

$(SIZES) $(NETLISTS) $(BUILD)/$(DESIGN)/bench_params.spice &: designs/$(DESIGN).toml $(filter-out altbeam/requirements.py,$(wildcard altbeam/*.py altbeam/templates/*)) | requirements
	$(PYTHON) -m altbeam size designs/$(DESIGN).toml

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

$(BUILD)/gds/%.gds: altbeam/layout/%.py altbeam/layout/drawing.py $(SIZES)
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r $< -rd sizes=$(SIZES) -rd output=$@

benches: $(BENCHES)

$(BUILD)/benches/%.spice: xschem/tb/%.sch xschem/tb/%.ctl xschem/xschemrc $(wildcard xschem/*.sym)
	mkdir -p $(BUILD)/benches $(HOME)/.xschem
	cd xschem && xschem --rcfile xschemrc --tcl 'set undo_type memory' -n -s -q -x \
		-o $(CURDIR)/$(BUILD)/benches -N $*.spice tb/$*.sch

typical: $(BENCHES) $(SIZES) $(NETLISTS)
	$(PYTHON) -m altbeam bench vga_unit_tb_states --corner typical

test: size benches | test-requirements
	$(PYTHON) -m pytest -q tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: $(LAYOUTS) $(BENCHES) $(NETLISTS)
	signoff run signoff/phase_shifter.toml
	signoff run signoff/efuse_bank.toml

clean:
	rm -rf $(BUILD)
