LEAVES := photodiode input_mirror wta_element output_load group_sink merge_switch bias_reference bias_decap
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BASE_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/line_detector.toml
CHARACTERISED := photodiode output_load group_sink merge_switch bias_reference bias_decap
TILES := line_detector n21_k5
TILER := layout/tile.tcl layout/tile_dict.tcl layout/draw.tcl layout/rules.tcl $(foreach leaf,$(LEAVES),layout/$(leaf).tcl)

export PDK_ROOT ?= /opt/pdk

.PHONY: all layout tiles schematics extracted tile_extracted bench-tiler tracks hand mismatch wta_op wta_loop wta_study mirror_study mirror_loop noise tile_op tile_settle $(CHARACTERISED) review test signoff clean

all: layout schematics extracted hand

$(PYTHON):
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest

layout: $(foreach leaf,$(LEAVES),build/gds/$(leaf).gds) tiles

tiles: $(foreach tile,$(TILES),build/gds/$(tile).gds)

$(foreach tile,$(TILES),build/gds/$(tile).gds): build/gds/%.gds: config/%.tcl $(TILER)
	mkdir -p build
	TILE_CONFIG=$< magic -dnull -noconsole -rcfile $(MAGICRC) layout/tile.tcl > build/magic_$*.log 2>&1 || { cat build/magic_$*.log; exit 1; }
	@test -s $@ -a -s build/lef/$*.lef -a -s build/tile/$*/$*.mag || { echo "magic wrote no views of $*"; exit 1; }

build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/rules.tcl layout/build.tcl layout/strip.tcl layout/strip_gds.tcl
	mkdir -p build
	LEAVES=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > build/magic_$*.log 2>&1 || { cat build/magic_$*.log; exit 1; }
	@test -s $@ -a -s build/lef/$*.lef -a -s build/mag/$*.mag -a -s build/gds/$*_strip.gds || { echo "magic wrote no views of $*"; exit 1; }

schematics: $(foreach leaf,$(LEAVES),build/spice/$(leaf).spice) $(foreach tile,$(TILES),build/spice/$(tile).spice)

$(foreach tile,$(TILES),build/spice/$(tile).spice): build/spice/%.spice: config/%.tcl netlist/tile.tcl layout/tile_dict.tcl layout/output_load.tcl
	mkdir -p build/spice
	tclsh netlist/tile.tcl $< $@

build/spice/%.spice: cells/%.spice
	mkdir -p build/spice
	cp $< $@

extracted: layout
	signoff extract $(CONFIG) $(LEAVES)

tile_extracted: extracted schematics
	signoff extract $(CONFIG) line_detector

hand: $(PYTHON)
	mkdir -p build/analysis
	$(PYTHON) -m analysis.hand > build/analysis/hand.txt
	cat build/analysis/hand.txt

bench-tiler:
	tclsh layout/bench_tiler.tcl 20 40 80 160 320

tracks: $(PYTHON) tiles
	$(PYTHON) -m analysis.tracks --csv analysis/tracks.csv $(foreach tile,$(TILES),build/tile/$(tile)/$(tile).mag)

mismatch: $(PYTHON)
	$(PYTHON) -m analysis.mismatch

wta_op: $(PYTHON) extracted
	$(PYTHON) -m analysis.wta_op

# the drawn element's loop table; it exits non-zero when a point is below 45 degrees or a kick is lost
wta_loop: $(PYTHON) extracted
	mkdir -p analysis/wta_loops
	$(PYTHON) -m analysis.wta_loop --csv analysis/wta_loops/wta_loop_drawn.csv

wta_study: $(PYTHON) extracted
	mkdir -p analysis/wta_loops
	$(PYTHON) -m analysis.wta_study --csv analysis/wta_sizing.csv --loops build/wta_study
	$(PYTHON) -m analysis.wta_loop --candidate chosen --csv analysis/wta_loops/wta_loop_chosen.csv

# outside CI: the extracted tile at tt, a few minutes of one core each
tile_op: $(PYTHON) tile_extracted
	$(PYTHON) -m analysis.tile_bench

tile_settle: $(PYTHON) tile_extracted
	$(PYTHON) -m analysis.tile_settle

mirror_study: $(PYTHON)
	$(PYTHON) -m analysis.mirror_study

noise: $(PYTHON)
	$(PYTHON) -m analysis.noise

mirror_loop: $(PYTHON) extracted
	$(PYTHON) -m analysis.mirror --netlist build/extracted/input_mirror.spice --csv analysis/mirror_loop.csv

$(CHARACTERISED): $(PYTHON) extracted
	$(PYTHON) -m analysis.$@

review:
	mkdir -p build/review
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' analysis/review/output_load_fall.sp > build/review/output_load_fall.sp
	cd build/review && ngspice -b output_load_fall.sp | grep ' = '

test: $(PYTHON) extracted
	PYTHON=$(PYTHON) tests/run

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
