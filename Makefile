# ==========================================================================
# Makefile  netlists, tests and sign-off of saaslewpadsizer
# ==========================================================================

PYTHON ?= .venv/bin/python
KIT    ?= sky130

.PHONY: all setup netlists test signoff clean

all: netlists

# --------------------------------------------------------------------------
# Environment
# --------------------------------------------------------------------------

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $@

setup: .venv/done

# --------------------------------------------------------------------------
# Netlists, one target a cell and a kit
# --------------------------------------------------------------------------

designs/%/slewpad.spice: designs/%/sizing.json .venv/done
	$(PYTHON) -m saaslewpadsizer netlist $< --cells slewpad

netlists: designs/$(KIT)/slewpad.spice

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: .venv/done netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/clkout_$(KIT).toml

clean:
	rm -rf build
