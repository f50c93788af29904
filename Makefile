CELLS := isf_dly200_1 isf_dly400_1 isf_setfilt_1
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff
CONFIG := signoff/isf.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LAYOUT := $(wildcard layout/*.py) layout/sg13g2_rules.toml

.PHONY: all cells extract test pytest signoff clean
.DELETE_ON_ERROR:

all: cells extract

cells: $(GDS)

build/gds/%.gds build/lef/%.lef &: layout/%.py $(LAYOUT)
	$(PYTHON) -m layout.build $*

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract $(CONFIG) $*

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: pytest
	$(MAKE) all
	$(MAKE) signoff

clean:
	rm -rf build
