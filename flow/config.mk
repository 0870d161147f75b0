# OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2) for the trim's decoder
# sescap_trim (rtl/sescap_trim.sv). Run it with `make flow` from the project's root
# (mk/flow.mk), which passes this file by its absolute path and points WORK_HOME into
# build/flow, so that the installed flow is never written to.
#
# Paths here count from this file's own folder: ORFS runs in $FLOW_HOME.
TRIM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TRIM_ROOT := $(patsubst %/,%,$(dir $(TRIM_FLOW_DIR)))

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = sescap_trim
export DESIGN_NICKNAME = sescap_trim

export VERILOG_FILES = $(TRIM_ROOT)/rtl/sescap_trim.sv
export SDC_FILE      = $(TRIM_FLOW_DIR)/constraint.sdc
# SystemVerilog (always_comb, int loops, size casts): the slang frontend built into yosys.
export SYNTH_HDL_FRONTEND = slang

# Floorplan: sized by CORE_UTILIZATION alone the block comes out too small for the
# platform's power grid (PDN-0185, TopMetal2 straps; kit notes, Logic). These areas
# passed for a 6-to-64 decoder.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# Timing at the two corners of the kit's Liberty, so that repair sees both
# (signoff help closing, every kit).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# The platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on
# Metal1 to Metal5, and a layer adjustment of 0.3 (signoff help closing, ihp-sg13g2).
export MAKE_TRACKS   = $(TRIM_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl

# No decap cells among the fillers (signoff help closing, ihp-sg13g2).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No antenna diode anywhere (design review G4): the decoder's trim inputs come from
# the chip's logic, another supply domain, and may sit at 1.2 V while the decoder's
# supply (the rail) is off; sg13g2_antennanp's p+ diode would conduct from such an
# input into the decoder's supply. So the cell is never used, the flow's diode repair
# is off after global and after detailed routing, and antennas are repaired by layer
# changes only (repair_antennas -jumper_only, flow/antenna_jumpers.tcl, after global
# routing). tools/flow_figures.py checks the final netlist and layout hold none.
export DONT_USE_CELLS += sg13g2_antennanp
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_GLOBAL_ROUTE_TCL = $(TRIM_FLOW_DIR)/antenna_jumpers.tcl

# No buffer on the ports: each select line drives the gate of one small PMOS tap
# switch (2 um x 0.13 um) next to the block, and each trim bit comes from the chip's
# logic; a buffer on each of the 70 ports would double the cells that the regulator's
# benches simulate at transistor level, for no drive that a line needs. The flow's
# repair still buffers any net whose fanout or slew needs it.
export DONT_BUFFER_PORTS = 1
