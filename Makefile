DESIGN ?= k24
DESIGN_FILE ?= designs/$(DESIGN).toml
NAME := $(basename $(notdir $(DESIGN_FILE)))
PYTHON ?= python3
KLAYOUT ?= klayout
FOLDER := build/$(NAME)
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := vga_unit qaf combiner
# cells with inductor2 or inductor3 spirals, which signoff's Magic extraction refuses
SPIRAL_CELLS := qaf combiner
MAGIC_CELLS := $(filter-out $(SPIRAL_CELLS),$(CELLS))
SIZES := $(FOLDER)/sizes.json
PARAMS := $(FOLDER)/bench_params.spice
NETLISTS := $(CELLS:%=$(FOLDER)/netlists/%.spice)
LAYOUTS := $(CELLS:%=$(FOLDER)/gds/%.gds)
EXTRACTED := $(CELLS:%=$(FOLDER)/extracted/%.spice)
BENCHES := $(addprefix $(FOLDER)/benches/,vga_unit_tb_states.spice vga_unit_tb_stability.spice \
	qaf_tb_ac.spice qaf_tb_stability.spice vga_unit_tb_common_mode.spice vga_tb_states.spice vga_tb_stability.spice \
	decoder_tb_stability.spice decoder_tb_logic.spice \
	combiner_tb_tank.spice combiner_tb_gain.spice combiner_tb_stability.spice bias_tb_op.spice bias_tb_stability.spice \
	qaf_tb_kick.spice select_bank_tb_switching.spice bias_tb_startup.spice)

export PDK := ihp-sg13g2

.PHONY: all requirements test-requirements size netlists layouts extracted benches typical copies input-rows \
	common-mode-kick test startup-fault lock \
	signoff clean

all: size layouts extracted benches typical

# missing Python packages from pyproject.toml, through this python's pip
requirements:
	$(PYTHON) -m altbeam.requirements

test-requirements: requirements
	$(PYTHON) -m altbeam.requirements --extra test

size: $(SIZES)

$(SIZES) $(NETLISTS) $(PARAMS) &: $(DESIGN_FILE) models/inductor2.lib models/inductor3.lib \
		$(filter-out altbeam/requirements.py,$(wildcard altbeam/*.py altbeam/blocks/*.py altbeam/templates/*)) \
		| requirements
	$(PYTHON) -m altbeam size $(DESIGN_FILE)

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

$(FOLDER)/gds/%.gds: altbeam/layout/%.py altbeam/layout/drawing.py $(SIZES)
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r $< -rd sizes=$(SIZES) -rd output=$@

extracted: $(EXTRACTED)

$(SPIRAL_CELLS:%=$(FOLDER)/extracted/%.spice): $(FOLDER)/extracted/%.spice: $(FOLDER)/gds/%.gds \
		$(FOLDER)/netlists/%.spice altbeam/extraction.py altbeam/spice.py altbeam/layout/drawing.py \
		altbeam/templates/extraction.tcl.j2 \
		| requirements
	$(PYTHON) -m altbeam.extraction $* --gds $(FOLDER)/gds/$*.gds --schematic $(FOLDER)/netlists/$*.spice \
		--output $@ --parasitics c --work $(FOLDER)/extraction/$*

# signoff's own extraction, the one it judges, which it writes into build/extracted
$(MAGIC_CELLS:%=$(FOLDER)/extracted/%.spice): $(FOLDER)/extracted/%.spice: $(FOLDER)/gds/%.gds \
		$(FOLDER)/netlists/%.spice signoff/phase_shifter.toml
	signoff extract signoff/phase_shifter.toml -D design=$(NAME) $*
	mkdir -p $(@D)
	mv build/extracted/$*.spice $@

benches: $(BENCHES)

$(FOLDER)/benches/%.spice: xschem/tb/%.sch xschem/tb/%.ctl xschem/xschemrc $(wildcard xschem/*.sym)
	mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem --rcfile xschemrc --tcl 'set undo_type memory; set altbeam_design $(NAME)' -n -s -q -x \
		-o $(CURDIR)/$(@D) -N $*.spice tb/$*.sch

# the benches of the main command on the netlists that signoff judges
typical: $(BENCHES) $(EXTRACTED) $(PARAMS)
	$(PYTHON) -m altbeam bench vga_unit_tb_states --design $(NAME) --corner typical
	$(PYTHON) -m altbeam bench qaf_tb_ac --design $(NAME) --corner typical
	$(PYTHON) -m altbeam bench vga_tb_states --design $(NAME) --corner typical
	$(PYTHON) -m altbeam bench combiner_tb_tank --design $(NAME) --corner typical
	$(PYTHON) -m altbeam bench combiner_tb_gain --design $(NAME) --corner typical

# one instance against 16 copies, run outside CI (finding R11)
copies: $(BENCHES) $(EXTRACTED) $(PARAMS)
	$(PYTHON) -m altbeam bench vga_tb_states --design $(NAME) --corner typical
	$(PYTHON) -m altbeam bench combiner_tb_tank --design $(NAME) --corner typical
	$(PYTHON) -m altbeam bench combiner_tb_gain --design $(NAME) --corner typical
	$(PYTHON) -m altbeam.checks.copies --design $(NAME) --corner typical

# the states bench with an inductor in each QAF input row and without, run outside CI (review Q3)
ROW_PH ?= 60
input-rows: $(BENCHES) $(EXTRACTED) $(PARAMS)
	$(PYTHON) -m altbeam.checks.input_rows --design $(NAME) --corner typical --inductance-ph $(ROW_PH) --inductance-ph 0

# a common-mode kick at the QAF inputs with the bias cell, run outside CI
common-mode-kick: $(BENCHES) $(EXTRACTED) $(PARAMS)
	$(PYTHON) -m altbeam bench qaf_tb_kick --design $(NAME) --corner fast_cold --corner slow_hot

# Test files run two at a time, each whole on one worker, so that module fixtures run once. Two files that run
# the same bench at the same corner without a folder of their own would share its run folder.
TEST_WORKERS ?= 2

test: size layouts extracted benches | test-requirements
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadfile -m "not outside_ci" tests

# the start-up fault on the start-up bench at three corners, run outside CI for its 15 minutes
startup-fault: size benches | test-requirements
	$(PYTHON) -m pytest -q -m outside_ci tests/test_startup_fault.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: $(LAYOUTS) $(EXTRACTED) $(BENCHES) $(NETLISTS)
	signoff run signoff/phase_shifter.toml -D design=$(NAME)
	signoff run signoff/efuse_bank.toml

clean:
	rm -rf build
