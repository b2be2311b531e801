# ==========================================================================
# Makefile  netlists, layouts, tests and sign-off of saaslewpadsizer
# ==========================================================================

PYTHON ?= .venv/bin/python
KIT    ?= sky130

SOURCES = $(wildcard saaslewpadsizer/*.py)
LAYOUT  = $(wildcard saaslewpadsizer/layout/*.py)

# every kit's netlists and decks are built; sg13g2 has no layout generator
# yet, so only the SKY130 cells are drawn
KITS        = sky130 sg13g2
LAYOUT_KITS = sky130
CELLS       = slewpad refpad decapunit decaptile clkout

# equal-droop decks of each kit, SKY130's under their first names
REFDROOP_sky130 = benches/refdroop.sp
CLKDROOP_sky130 = benches/clkdroop.sp
REFDROOP_sg13g2 = benches/refdroop_sg13g2.sp
CLKDROOP_sg13g2 = benches/clkdroop_sg13g2.sp

NETLISTS = $(foreach kit,$(KITS),$(foreach cell,$(CELLS),designs/$(kit)/$(cell).spice))
LAYOUTS  = $(foreach kit,$(LAYOUT_KITS),$(foreach cell,$(CELLS),build/$(kit)/gds/$(cell).gds))
DECKS    = $(foreach kit,$(KITS),$(REFDROOP_$(kit)) $(CLKDROOP_$(kit)))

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

# The refdroop deck comes from the sizing's bank record. The clkdroop deck
# needs the kit alone, because the sizer's bank runs read it before the
# kit's first sizing has a record.
DROOP_GENERATOR = benches/make_refdroop.py saaslewpadsizer/kitfiles.py .venv/done

benches/refdroop.sp: designs/sky130/sizing.json $(DROOP_GENERATOR)
	$(PYTHON) benches/make_refdroop.py --kit sky130 --only refdroop

benches/clkdroop.sp: $(DROOP_GENERATOR)
	$(PYTHON) benches/make_refdroop.py --kit sky130 --only clkdroop

benches/refdroop_%.sp: designs/%/sizing.json $(DROOP_GENERATOR)
	$(PYTHON) benches/make_refdroop.py --kit $* --only refdroop

benches/clkdroop_%.sp: $(DROOP_GENERATOR)
	$(PYTHON) benches/make_refdroop.py --kit $* --only clkdroop

decks: $(DECKS)

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# --------------------------------------------------------------------------
# Own rule script on every drawn cell
# --------------------------------------------------------------------------

# decapunit and decaptile are MIM alone, with no transistor to ring
GUARDED = slewpad refpad clkout

guardring: layouts
	status=0; for kit in $(LAYOUT_KITS); do for cell in $(GUARDED); do \
	    $(PYTHON) rules/guardring.py build/$$kit/gds/$$cell.gds || status=1; done; done; exit $$status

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
size: .venv/done $(CLKDROOP_$(KIT))
	$(PYTHON) -m saaslewpadsizer size signoff/clkout_$(KIT).limits.toml --out designs/$(KIT)/sizing.json
	$(MAKE) all

clean:
	rm -rf build
