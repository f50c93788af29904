CELLS := isf_dly200_1 isf_dly400_1 isf_setfilt_1 isf_dlhq_rh_1
VENV := .venv
PYTHON := $(VENV)/bin/python
PYTHON_READY := $(VENV)/installed
SIGNOFF := signoff
CONFIG := signoff/isf.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LAYOUT := $(wildcard layout/*.py) layout/sg13g2_rules.toml

.PHONY: all cells extract test pytest signoff compare clean
.DELETE_ON_ERROR:

all: cells extract

cells: $(GDS)

build/gds/%.gds build/lef/%.lef &: layout/%.py $(LAYOUT) | $(PYTHON_READY)
	$(PYTHON) -m layout.build $*

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract $(CONFIG) $*

pytest: | $(PYTHON_READY)
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: pytest
	$(MAKE) all
	$(MAKE) signoff

# the strike bench on the kit's latch beside the library's, for the datasheet; CI does not run it
compare: build/extracted/isf_dlhq_rh_1.spice | $(PYTHON_READY)
	$(PYTHON) study/hardening.py --jobs 3

# the packages that the project imports, made on first use and again when the list changes
$(PYTHON_READY): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

clean:
	rm -rf build
