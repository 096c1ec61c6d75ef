DRAWN := glean_lsdn_ss_x1 glean_lsup_ss_x1
CONFIG := signoff/glean.toml
PYTHON_EXE ?= python3

GDS := $(DRAWN:%=build/gds/%.gds)
BUILT_LEF := $(DRAWN:%=build/lef/%.lef)
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)

CHAR_SOURCES := char/char.tcl char/decks.tcl char/tables.tcl char/liberty.tcl cells/library.tcl sizing/runner.tcl \
	signoff/glean.limits.toml $(DRAWN:%=lef/%.lef)

.PHONY: all layout extract lef-update lib lib-update study test unit arrange signoff clean
.DELETE_ON_ERROR:

# the layout build deletes its own targets under the cell's lock, and make must not delete
# a GDS or LEF that a concurrent build of the cell has just written
.PRECIOUS: build/gds/%.gds build/lef/%.lef

all: layout extract lib

layout: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl cells/$$*/$$*.cdl cells/template.tcl cells/draw.tcl \
		cells/build.sh sizing/runner.tcl
	sh cells/build.sh $*

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract $(CONFIG) $*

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

study:
	tclsh sizing/gates.tcl

# the views tests simulate the extracted netlists
unit: extract
	tclsh tests/all.tcl

arrange: layout
	$(PYTHON_EXE) tests/arrange_drc.py --run-dir build/arrange $(GDS)

signoff: layout lib
	signoff run $(CONFIG)

test: unit arrange signoff

clean:
	rm -rf build
