# daedal-tile build

KIT ?= sky130
KITS := $(notdir $(wildcard blocks/puf/*))
CELLS := puf_cell puf_column puf_rowbuf puf_sa puf_tile
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all install views test pytest signoff study amplifier-study statistics-study trips-study png clean

all: install
	@for kit in $(KITS); do $(MAKE) --no-print-directory views KIT=$$kit || exit 1; done

# Make a virtual environment that sees the system's klayout, then install the package into it
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

views: install
	@test -d blocks/puf/$(KIT) || { echo "no schematics for kit '$(KIT)' in blocks/puf/$(KIT)" >&2; exit 1; }
	@for cell in $(CELLS); do bash scripts/netlist.sh $(KIT) $$cell || exit 1; done
	$(PYTHON) -m daedal.blocks.puf.build --kit $(KIT) --netlists build/$(KIT)/netlist \
		--out build/$(KIT)/gds --cache build/$(KIT)/devices $(CELLS)

pytest: views
	$(PYTHON) -m pytest -q

# Sign off every kit whose configuration exists; OPEN exits 0, FAIL and ERROR do not
signoff:
	@for kit in $(KITS); do \
		echo "signoff run signoff/puf_$$kit.toml"; \
		$(SIGNOFF) run signoff/puf_$$kit.toml || exit 1; \
	done

# The cell tests read the netlists that the views build
test: install
	@for kit in $(KITS); do $(MAKE) --no-print-directory views KIT=$$kit || exit 1; done
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory signoff

# Cell study on the extracted cell and the sizing candidates, outside CI
study: views
	PYTHON=$(PYTHON) bash scripts/study.sh $(KIT)

# Amplifier study on the extracted amplifier, outside CI; LEVEL=--schematic runs it on the schematic
amplifier-study: views
	PYTHON=$(PYTHON) bash scripts/amplifier_study.sh $(KIT) $(LEVEL)

# Trip points of the tile's amplifiers without mismatch and after each history, outside CI
trips-study: views
	bash scripts/trips_study.sh $(KIT)

# Checks of the statistics benches after a sign-off run, outside CI
statistics-study: views
	PYTHON=$(PYTHON) bash scripts/statistics_study.sh $(KIT)

png:
	@for cell in $(CELLS); do \
		klayout -zz -r scripts/layout_png.py -rd gds=build/$(KIT)/gds/$$cell.gds \
			-rd png=doc/images/$$cell.png -rd kit=$(KIT) || exit 1; \
	done

clean:
	rm -rf build
