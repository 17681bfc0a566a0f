# OpenROAD-flow-scripts design config: a small design with PALET cells on ihp-sg13g2.
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<outside the repo's sources>
# (`make flow-example` in the PALET checkout does this into build/orfs/).
export DESIGN_NAME     = palet_example
export DESIGN_NICKNAME = palet_example
export PLATFORM        = ihp-sg13g2

# the PALET checkout (holds views/ and build/gds/); `make flow-example` sets it
ifeq ($(PALET_ROOT),)
  $(error PALET_ROOT is not set: export PALET_ROOT=<the PALET checkout> (it holds views/palet.lef and build/gds/))
endif
export PALET_ROOT
PALET_EXAMPLE = $(PALET_ROOT)/examples/orfs

# hand netlist: the dual-edge flops are dont_use for synthesis, so synthesis is skipped
export VERILOG_FILES       = $(PALET_EXAMPLE)/palet_example.v
export SYNTH_NETLIST_FILES = $(PALET_EXAMPLE)/palet_example.v
export SDC_FILE            = $(PALET_EXAMPLE)/constraint.sdc
# keep the hand-instantiated cells (no unbuffering or resizing of u_*)
export PRE_FLOORPLAN_TCL   = $(PALET_EXAMPLE)/keep.tcl

# ---- what a design adds to use PALET cells ---------------------------------------
export ADDITIONAL_LEFS      += $(PALET_ROOT)/views/palet.lef
export ADDITIONAL_TYP_LIBS  += $(PALET_ROOT)/views/palet_typ_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS += $(PALET_ROOT)/views/palet_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(PALET_ROOT)/views/palet_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       += $(sort $(wildcard $(PALET_ROOT)/build/gds/palet_*.gds))
# PALET logic cells are tapless: palet_tap columns at most 81 sites apart
export TAPCELL_TCL           = $(PALET_EXAMPLE)/tapcell.tcl
export PALET_TAP_PITCH_SITES = 81
# only needed for the double-height 3.3 V cells (palet_lsup_*, palet_iso*), not used here:
# export ADDITIONAL_SITES = PaletDoubleSite
# -----------------------------------------------------------------------------------

# the platform's TopMetal1/2 power ring and straps need a die of about 120 um or more
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 20 20 110 110
export PLACE_DENSITY = 0.5
