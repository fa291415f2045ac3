# tdc16_ans: the 16-slice converter from anstick's row cells, placed and routed by the ORFS flow
# (make block runs it; the netlist comes from flow/tdc_netlist.py)

ANSTICK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = tdc16_ans
export PLATFORM = sky130hd

# a structural netlist of library cells: synthesis is skipped
export SYNTH_NETLIST_FILES = $(ANSTICK_ROOT)/build/tdc16_ans/tdc16_ans.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(ANSTICK_ROOT)/flow/tdc16_ans/constraint.sdc

# committed abstracts and timing, rebuilt layouts
export ADDITIONAL_LEFS = $(ANSTICK_ROOT)/lef/ans_tap_1.lef $(ANSTICK_ROOT)/lef/ans_delay_1.lef \
	$(ANSTICK_ROOT)/lef/ans_trimdelay_1.lef
export ADDITIONAL_LIBS = $(ANSTICK_ROOT)/lib/anstick__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(ANSTICK_ROOT)/build/gds/ans_tap_1.gds $(ANSTICK_ROOT)/build/gds/ans_delay_1.gds \
	$(ANSTICK_ROOT)/build/gds/ans_trimdelay_1.gds

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# every instance is kept as the netlist gives it (dont_touch before the floorplan); the resizer and the
# clock tree find nothing that they may change, and no step adds buffers, diodes or port buffers
export PRE_FLOORPLAN_TCL = $(ANSTICK_ROOT)/flow/tdc16_ans/keep.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export REMOVE_ABC_BUFFERS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export SKIP_LAST_GASP = 1

# the platform sets TAP_CELL_NAME after this file is read, so the tap is named in the design's own script
export TAPCELL_TCL = $(ANSTICK_ROOT)/flow/tdc16_ans/tapcell.tcl

export OR_SEED = 1
