# ORFS design config of the crosstalk test design (tests/cases/xtalk/route.sh runs it).
export DESIGN_NAME = xtalk_lines
export DESIGN_NICKNAME = xtalk_lines
export PLATFORM = ihp-sg13g2
export XTALK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(XTALK_DIR)xtalk_lines.v
export SDC_FILE = $(XTALK_DIR)xtalk_lines.sdc
# A wide die: the victim lines run 300 um to 1 mm from driver to receiver.
export DIE_AREA = 0 0 1160 320
export CORE_AREA = 25 25 1135 295
export PLACE_DENSITY = 0.3
# place.tcl: the drivers, receivers and aggressors fixed, and left untouched (not buffered or sized)
export PRE_FLOORPLAN_TCL = $(XTALK_DIR)place.tcl
export POST_FLOORPLAN_TCL = $(XTALK_DIR)place.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export TNS_END_PERCENT = 0
# No filler cells: they change no wire, and their 23 000 names made the SPEF 520 KB (limit 200).
export FILL_CELLS =
