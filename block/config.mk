export DESIGN_NAME = glean_bank
export DESIGN_NICKNAME = glean_bank
export PLATFORM = ihp-sg13g2

export BLOCK_DIR = $(GLEAN_ROOT)/block
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/glean_bank.v
export SDC_FILE = $(BLOCK_DIR)/glean_bank.sdc

# the site LEF must come before the cells that name it
export GLEAN_CELLS = glean_lsdn_ss_x1 glean_lsup_ss_x1
export ADDITIONAL_LEFS = $(GLEAN_ROOT)/lef/glean_site.lef $(GLEAN_CELLS:%=$(GLEAN_ROOT)/lef/%.lef)
export ADDITIONAL_GDS = $(GLEAN_CELLS:%=$(GLEAN_ROOT)/build/gds/%.gds)
export ADDITIONAL_SITES = GleanSite

# this platform reads the three corner lists and ignores ADDITIONAL_LIBS
export ADDITIONAL_TYP_LIBS = $(GLEAN_ROOT)/lib/glean_typ_1p20V_3p30V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(GLEAN_ROOT)/lib/glean_slow_1p08V_3p00V_125C.lib
export ADDITIONAL_FAST_LIBS = $(GLEAN_ROOT)/lib/glean_fast_1p32V_3p60V_m40C.lib

# the three-net ring needs 23.5 um outside the core
export DIE_AREA = 0 0 160 160
export CORE_AREA = 30 30 130 130
export PLACE_DENSITY = 0.5

# kit buffers on the 3.3 V nets would pass DRC and LVS unseen
export DONT_BUFFER_PORTS = 1
export HIGH_VOLTAGE_PORTS = din_hv* dout_hv*
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# column offsets from the core's left edge, in um
export GLEAN_COLUMNS = down 17.76 up 55.20
export POST_MACRO_PLACE_TCL = $(BLOCK_DIR)/place.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/vddh.tcl

# the kit's decap cells break M1.b beside other cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
