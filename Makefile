LEAVES := wta_element
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/line_detector.toml

export PDK_ROOT ?= /opt/pdk

.PHONY: all layout schematics extracted hand mismatch test signoff clean

all: layout schematics extracted hand

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest

layout: $(foreach leaf,$(LEAVES),build/gds/$(leaf).gds)

build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/rules.tcl layout/build.tcl
	mkdir -p build
	LEAVES=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > build/magic_$*.log 2>&1 || { cat build/magic_$*.log; exit 1; }
	@test -s $@ -a -s build/lef/$*.lef -a -s build/mag/$*.mag || { echo "magic wrote no views of $*"; exit 1; }

schematics: $(foreach leaf,$(LEAVES),build/spice/$(leaf).spice)

build/spice/%.spice: cells/%.spice
	mkdir -p build/spice
	cp $< $@

extracted: layout
	signoff extract $(CONFIG) $(LEAVES)

hand: $(PYTHON)
	mkdir -p build/analysis
	$(PYTHON) analysis/hand.py > build/analysis/hand.txt
	cat build/analysis/hand.txt

mismatch: $(PYTHON)
	$(PYTHON) analysis/mismatch.py

wta_op: $(PYTHON) extracted
	$(PYTHON) analysis/wta_op.py

test: $(PYTHON)
	PYTHON=$(PYTHON) tests/run

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
