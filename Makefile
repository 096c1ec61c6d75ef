DRAWN := glean_lsdn_ss_x1 glean_lsup_ss_x1
CONFIG := signoff/glean.toml
PYTHON_EXE ?= python3

GDS := $(DRAWN:%=build/gds/%.gds)
BUILT_LEF := $(DRAWN:%=build/lef/%.lef)
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
KIT_CELLS := sg13g2_LevelUp sg13g2_LevelDown
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)

CHAR_SOURCES := char/char.tcl char/decks.tcl char/tables.tcl char/liberty.tcl cells/library.tcl sizing/runner.tcl \
	signoff/glean.limits.toml $(DRAWN:%=lef/%.lef)

.PHONY: all layout extract kit lef-update lib lib-update block block-check study comparison test unit arrange signoff clean
.DELETE_ON_ERROR:

# the layout build deletes its own targets under the cell's lock, and make must not delete
# a GDS or LEF that a concurrent build of the cell has just written
.PRECIOUS: build/gds/%.gds build/lef/%.lef

all: layout extract kit lib block

layout: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl cells/$$*/$$*.cdl cells/template.tcl cells/draw.tcl \
		cells/build.sh sizing/runner.tcl
	sh cells/build.sh $*

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract $(CONFIG) $*

kit: $(KIT_EXTRACTED)

# the kit's comparison cells, which the toggle bench simulates beside the library's own
$(KIT_EXTRACTED) &: signoff/kit.toml tests/fixtures/sg13g2_LevelDown.cdl
	signoff extract signoff/kit.toml $(KIT_CELLS)

lef-update: $(BUILT_LEF)
	cp $(BUILT_LEF) lef/

lib: build/char/summary.txt
	tclsh char/char.tcl --judge build/char/summary.txt

build/char/summary.txt: $(EXTRACTED) $(CHAR_SOURCES)
	tclsh char/char.tcl $(DRAWN)

lib-update: build/char/summary.txt
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	tclsh char/check.tcl lib/*.lib

NUM_CORES ?= $(shell nproc)
BLOCK_SOURCES := $(filter-out block/check.tcl block/figures.tcl,$(wildcard block/*)) cells/library.tcl lef/glean_site.lef $(DRAWN:%=lef/%.lef) \
	lib/glean_typ_1p20V_3p30V_25C.lib lib/glean_slow_1p08V_3p00V_125C.lib lib/glean_fast_1p32V_3p60V_m40C.lib
BLOCK_RESULTS := build/block/results/ihp-sg13g2/glean_bank/base
HIGH_VOLTAGE_PORTS := $(shell sed -n 's/^export HIGH_VOLTAGE_PORTS = //p' block/config.mk)

block: build/block/figures.txt block-check

# the flow's own make must not inherit this one's flags and variables
build/block/6_final.odb: $(GDS) $(BLOCK_SOURCES)
	yosys -q -p "read_verilog block/glean_bank.v"
	rm -rf build/block
	mkdir -p build/block
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -C build/block -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk GLEAN_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/build/block \
		NUM_CORES=$(NUM_CORES) > build/block/flow.log 2>&1 || { tail -40 build/block/flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.sdc $(BLOCK_RESULTS)/6_final.spef \
		$(BLOCK_RESULTS)/6_final.v build/block/
	cp $(BLOCK_RESULTS)/6_final.odb build/block/6_final.odb

build/block/figures.txt: build/block/6_final.odb block/figures.tcl
	BLOCK_FOLDER=build/block openroad -no_init -no_splash -exit block/figures.tcl > $@.new
	mv $@.new $@
	cat $@

block-check: build/block/6_final.odb
	BLOCK_ODB=build/block/6_final.odb HIGH_VOLTAGE_PORTS='$(HIGH_VOLTAGE_PORTS)' \
		openroad -no_init -no_splash -exit block/check.tcl

study:
	tclsh sizing/gates.tcl

comparison: extract kit
	tclsh sizing/highest_rate.tcl
	tclsh sizing/static_current.tcl

# the views tests simulate the extracted netlists, and the bank tests read the routed block
unit: extract kit block
	tclsh tests/all.tcl

arrange: layout
	$(PYTHON_EXE) tests/arrange_drc.py --run-dir build/arrange $(GDS)

signoff: layout kit lib block
	signoff run $(CONFIG)

test: unit arrange block signoff

clean:
	rm -rf build
