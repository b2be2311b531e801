# ==========================================================================
# Makefile  netlists, layouts, tests and sign-off of saaslewpadsizer
# ==========================================================================

PYTHON ?= .venv/bin/python
KIT    ?= sky130

SOURCES = $(wildcard saaslewpadsizer/*.py)
LAYOUT  = $(wildcard saaslewpadsizer/layout/*.py)

.PHONY: all setup netlists layouts decks guardring test signoff refpair size clean

all: netlists layouts decks

# --------------------------------------------------------------------------
# Environment
# --------------------------------------------------------------------------

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $@

setup: .venv/done

# --------------------------------------------------------------------------
# Netlists and layouts, one target a cell and a kit
# --------------------------------------------------------------------------

designs/%/slewpad.spice: designs/%/sizing.json $(SOURCES) .venv/done
	$(PYTHON) -m saaslewpadsizer netlist $< --cells slewpad

designs/%/refpad.spice: designs/%/sizing.json $(SOURCES) .venv/done
	$(PYTHON) -m saaslewpadsizer netlist $< --cells refpad

designs/%/decapunit.spice: designs/%/sizing.json $(SOURCES) .venv/done
	$(PYTHON) -m saaslewpadsizer netlist $< --cells decapunit

designs/%/decaptile.spice: designs/%/sizing.json $(SOURCES) .venv/done
	$(PYTHON) -m saaslewpadsizer netlist $< --cells decaptile

designs/%/clkout.spice: designs/%/sizing.json $(SOURCES) .venv/done
	$(PYTHON) -m saaslewpadsizer netlist $< --cells clkout

build/%/gds/slewpad.gds: designs/%/sizing.json $(LAYOUT) .venv/done
	$(PYTHON) -m saaslewpadsizer layout $< --cell slewpad --out $@

build/%/gds/refpad.gds: designs/%/sizing.json $(SOURCES) $(LAYOUT) .venv/done
	$(PYTHON) -m saaslewpadsizer layout $< --cell refpad --out $@

build/%/gds/decapunit.gds: designs/%/sizing.json $(LAYOUT) .venv/done
	$(PYTHON) -m saaslewpadsizer layout $< --cell decapunit --out $@

build/%/gds/decaptile.gds: designs/%/sizing.json $(LAYOUT) .venv/done
	$(PYTHON) -m saaslewpadsizer layout $< --cell decaptile --out $@

build/%/gds/clkout.gds: designs/%/sizing.json $(LAYOUT) .venv/done
	$(PYTHON) -m saaslewpadsizer layout $< --cell clkout --out $@

# the equal-droop decks, from the sizing's bank record
benches/refdroop.sp: designs/sky130/sizing.json benches/make_refdroop.py
	$(PYTHON) benches/make_refdroop.py

benches/clkdroop.sp: benches/refdroop.sp

decks: benches/refdroop.sp benches/clkdroop.sp

netlists: designs/$(KIT)/slewpad.spice designs/$(KIT)/refpad.spice designs/$(KIT)/decapunit.spice \
          designs/$(KIT)/decaptile.spice designs/$(KIT)/clkout.spice

layouts: build/$(KIT)/gds/slewpad.gds build/$(KIT)/gds/refpad.gds build/$(KIT)/gds/decapunit.gds \
         build/$(KIT)/gds/decaptile.gds build/$(KIT)/gds/clkout.gds

# --------------------------------------------------------------------------
# Own rule script on every built cell of the kit
# --------------------------------------------------------------------------

# decapunit and decaptile are MIM alone, with no transistor to ring
GUARDED = slewpad refpad clkout

guardring: layouts
	status=0; for cell in $(GUARDED); do \
	    $(PYTHON) rules/guardring.py build/$(KIT)/gds/$$cell.gds || status=1; done; exit $$status

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: .venv/done all
	$(PYTHON) -m pytest -q -n auto --dist loadfile tests

signoff: all
	signoff run signoff/clkout_$(KIT).toml

# one full equal-droop search on the extracted cells, whose pair (M - 1, M)
# of each corner the refdroop bench simulates first
refpair: all
	$(PYTHON) -m saaslewpadsizer.refpair signoff/clkout_$(KIT).toml

# the main job: least-area sizing of the default pin specification, then
# the layouts and decks of the new sizing
size: .venv/done
	$(PYTHON) -m saaslewpadsizer size signoff/clkout_$(KIT).limits.toml --out designs/$(KIT)/sizing.json
	$(MAKE) all

clean:
	rm -rf build
