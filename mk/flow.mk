# The trim's decoder sescap_trim: RTL, testbench, OpenROAD flow and its netlists.
#
#   make flow        the routed block from rtl/sescap_trim.sv through the installed
#                    OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2, flow/config.mk):
#                    build/flow/results/ihp-sg13g2/sescap_trim/base/6_final.{gds,v,odb}.
#                    Every output goes under build/flow; the installed flow is never
#                    written to. FLOW_CORES (default: nproc) sets its threads.
#   make trim-tb     the self-checking testbench tests/tb_sescap_trim.sv in Icarus on the
#                    RTL and on the routed gate netlist (tools/trim_tb.sh): prints
#                    rtl_failures, rtl_unknown, gl_failures, gl_unknown
#   make trim-figures   the flow's figures for sign-off (tools/flow_figures.py)
#   build/netlist/sescap_trim.spice   the routed netlist as one .subckt of the kit's
#                    cells, for ngspice (tools/verilog_to_spice.py); part of make netlist
#
# Included from the top Makefile; paths are relative to the repository root. Needs
# yosys, openroad and klayout as the flow finds them, iverilog, and the kit under
# $PDK_ROOT.

export FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= $(shell nproc)
TRIM_WORK := build/flow
TRIM_RESULTS := $(TRIM_WORK)/results/ihp-sg13g2/sescap_trim/base
TRIM_FINAL := $(TRIM_RESULTS)/6_final.gds $(TRIM_RESULTS)/6_final.v $(TRIM_RESULTS)/6_final.odb
TRIM_FLOW_SRC := rtl/sescap_trim.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
	flow/fastroute.tcl flow/antenna_jumpers.tcl
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: flow trim-tb trim-figures

flow: $(TRIM_RESULTS)/.done

# One run of the whole flow whenever a source changed: the stages' own files are
# cleared first, so that no stage is taken from an older run. The flow runs with a
# private HOME (klayout and openroad may write there) and its log is kept.
$(TRIM_RESULTS)/.done: $(TRIM_FLOW_SRC)
	@test -d "$(FLOW_HOME)/platforms/ihp-sg13g2" || { echo "make flow: no ORFS with ihp-sg13g2 at FLOW_HOME=$(FLOW_HOME)"; exit 1; }
	rm -rf $(TRIM_WORK)/logs $(TRIM_WORK)/objects $(TRIM_WORK)/reports $(TRIM_WORK)/results
	@mkdir -p $(TRIM_WORK)
	@home=$$(mktemp -d); set -o pipefail; \
	HOME=$$home $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(TRIM_WORK) \
	  NUM_CORES=$(FLOW_CORES) finish > $(TRIM_WORK)/flow.log 2>&1; \
	rc=$$?; rm -rf $$home; \
	if [ $$rc -ne 0 ]; then tail -n 40 $(TRIM_WORK)/flow.log; echo "make flow: the flow failed (log: $(TRIM_WORK)/flow.log)"; exit 1; fi
	@for f in $(TRIM_FINAL); do test -s $$f || { echo "make flow: $$f missing"; exit 1; }; done
	touch $@
	@echo "make flow: $(TRIM_RESULTS)/6_final.gds, 6_final.v, 6_final.odb"

$(TRIM_FINAL): $(TRIM_RESULTS)/.done ;

trim-tb: flow
	bash tools/trim_tb.sh

trim-figures: flow
	python3 tools/flow_figures.py

# The routed netlist for ngspice, one .subckt that calls the kit's cells.
$(NETLIST_DIR)/sescap_trim.spice: $(TRIM_RESULTS)/.done tools/verilog_to_spice.py $(STDCELL_SPICE)
	@mkdir -p $(NETLIST_DIR)
	python3 tools/verilog_to_spice.py --verilog $(TRIM_RESULTS)/6_final.v \
	  --cells $(STDCELL_SPICE) --out $@

netlist: $(NETLIST_DIR)/sescap_trim.spice

# The routed netlist for ngspice's d_cosim (spice/sescap_trim_dsim.spice): the gate
# netlist with the kit's cell models behind the scalar-port wrapper sim/sescap_trim_dsim.v,
# compiled by Icarus. The kit's models draw one known message a specify path (Icarus
# ignores specify blocks: zero delays); any other line of the compiler stops the build.
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
STDCELL_UDP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
DSIM_VVP := build/dsim/sescap_trim_dsim.vvp
$(DSIM_VVP): $(TRIM_RESULTS)/.done sim/sescap_trim_dsim.v $(STDCELL_V) $(STDCELL_UDP)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s sescap_trim_dsim -o $@.tmp sim/sescap_trim_dsim.v $(TRIM_RESULTS)/6_final.v \
	  $(STDCELL_V) $(STDCELL_UDP) > $@.log 2>&1 || { cat $@.log; exit 1; }
	@if grep -v -F "sorry: ifnone with an edge-sensitive path is not supported." $@.log | grep -q .; then \
	  cat $@.log; echo "iverilog reported the lines above"; rm -f $@.tmp; exit 1; fi
	mv $@.tmp $@

netlist: $(DSIM_VVP)

# The trim search bench's logic (sescap/trim_search.py): its successive-approximation
# register with the decoder's routed gate netlist behind sim/sescap_trim_search.v, for
# d_cosim. The same compiler check as the decoder's vvp above.
SEARCH_VVP := build/dsim/sescap_trim_search.vvp
$(SEARCH_VVP): $(TRIM_RESULTS)/.done sim/sescap_trim_search.v $(STDCELL_V) $(STDCELL_UDP)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s sescap_trim_search -o $@.tmp sim/sescap_trim_search.v $(TRIM_RESULTS)/6_final.v \
	  $(STDCELL_V) $(STDCELL_UDP) > $@.log 2>&1 || { cat $@.log; exit 1; }
	@if grep -v -F "sorry: ifnone with an edge-sensitive path is not supported." $@.log | grep -q .; then \
	  cat $@.log; echo "iverilog reported the lines above"; rm -f $@.tmp; exit 1; fi
	mv $@.tmp $@

netlist: $(SEARCH_VVP)
