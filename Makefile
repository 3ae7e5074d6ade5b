# ----------------------------------------------------------------------------
# Makefile              layouts, tests and sign-off of dac6
# ----------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build

.PHONY: all install layout test signoff clean

all: signoff

install: $(BUILD)/.installed

$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p $(BUILD) && touch $@

# ============================================================================
# Layout
# ============================================================================

layout: install
	$(PYTHON) -m kutsize.layout --out $(BUILD)/gds

# ============================================================================
# Tests and sign-off
# ============================================================================

test: install
	$(PYTHON) -m pytest -q

signoff: layout
	signoff run signoff/dac6.toml

clean:
	rm -rf $(BUILD)
