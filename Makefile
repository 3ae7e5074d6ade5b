# ----------------------------------------------------------------------------
# Makefile              layouts, tests and sign-off of dac6
# ----------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build

.PHONY: all install fit cell prove layout schematics characterise test signoff clean

all: signoff

install: $(BUILD)/.installed

$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p $(BUILD) && touch $@

# ============================================================================
# Mismatch fit
# ============================================================================

FIT_DEVICES := --device npn13G2 --res rppd --device sg13_lv_nmos --device sg13_hv_nmos

fit: install
	$(PYTHON) -m kutsize fit --pdk ihp-sg13g2 $(FIT_DEVICES) --runs 40 --seed 7

# ============================================================================
# Unit sizing
# ============================================================================

CELL_GOAL := --bits 6 --split 3u3b --lsb 20u --inl 0.5 --yield 0.95

cell: install
	$(PYTHON) -m kutsize cell $(CELL_GOAL)

prove: install
	$(PYTHON) -m kutsize cell $(CELL_GOAL) --prove

# ============================================================================
# Layout
# ============================================================================

# Every GDS that place draws into build/gds is measured, listed in signoff or
# not. The glob is left to the shell, because make expands a recipe before its
# first line runs and would find no layout on a clean build. build/dac6.gds is
# a second copy of dac6_array and is not measured again. The folder is emptied
# first, so that a cell that place no longer draws is not measured.
LAYOUTS = $(BUILD)/gds/*.gds

layout: cell
	rm -rf $(BUILD)/gds
	$(PYTHON) -m kutsize place --cells 7u+3b --pattern cc2d --dummies 1 --out $(BUILD)/dac6.gds \
		--gds $(BUILD)/gds
	@ls $(LAYOUTS) >/dev/null 2>&1 || { echo "layout: no GDS drawn into $(BUILD)/gds" >&2; exit 1; }
	$(PYTHON) -m kutsize.rules --table --json $(BUILD)/reports/rules.json $(LAYOUTS)

schematics: layout
	cp $(BUILD)/cells/*.spice cells/

# delays and leakage of the extracted logic cells at the four corners, into
# build/reports/dac6_cells.json; one ngspice thread a run, nproc runs at a time
characterise: layout
	$(PYTHON) -m benches.logic.char

# ============================================================================
# Tests and sign-off
# ============================================================================

# One xdist worker a core, each test file on one worker so that its module
# fixtures run once; the workers' ngspice runs share one pool of cores.
TEST_JOBS ?= $(shell nproc)

test: install
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) --dist loadfile

signoff: layout
	signoff run signoff/dac6.toml

clean:
	rm -rf $(BUILD)
