DRAWN := glean_lsdn_ss_x1 glean_lsup_ss_x1
CONFIG := signoff/glean.toml
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

GDS := $(DRAWN:%=build/gds/%.gds)
BUILT_LEF := $(DRAWN:%=build/lef/%.lef)
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)

.PHONY: all layout extract lef-update study test unit arrange signoff clean
.DELETE_ON_ERROR:

all: layout extract

layout: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl cells/$$*/$$*.cdl cells/template.tcl sizing/runner.tcl
	@mkdir -p build/gds build/lef build/magic/$*
	cd build/magic/$* && $(MAGIC) $(CURDIR)/cells/$*/$*.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract $(CONFIG) $*

lef-update: $(BUILT_LEF)
	cp $(BUILT_LEF) lef/

study:
	tclsh sizing/gates.tcl

unit:
	tclsh tests/all.tcl

arrange: layout
	$(PYTHON_EXE) tests/arrange_drc.py --run-dir build/arrange $(GDS)

signoff: layout
	signoff run $(CONFIG)

test: unit arrange signoff

clean:
	rm -rf build
