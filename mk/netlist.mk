# Leaf cells: their xschem schematics, netlists and pictures.
#
# The design source of each leaf is its schematic xschem/<cell>.sch, drawn by hand
# with the reason for each size beside the device; xschem/<cell>.sym holds the
# port order of its .subckt.
#
#   make netlist          netlist each schematic with xschem and the kit's xschemrc
#                         into build/netlist/<cell>.spice (tools/netlist.sh)
#   make schematic-png    render each schematic on white into docs/<cell>-schematic.png
#                         (tools/schematic_png.sh; needs rsvg-convert, Debian package
#                         librsvg2-bin). The PNGs are generated files, committed for
#                         the docs: this target made them.
#
# Included from the top Makefile; paths are relative to the repository root.
# Neither target needs the Python environment, so both work on a fresh clone.

CELLS ?= sescap_ea sescap_hpf sescap_pass sescap_bias sescap_ilim
SCHEMATIC_DIR ?= xschem
NETLIST_DIR ?= build/netlist
PNG_DIR ?= docs

CELL_NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)
CELL_PNGS := $(CELLS:%=$(PNG_DIR)/%-schematic.png)

.PHONY: netlist schematic-png

# xschem runs one at a time: tools/netlist.sh holds a lock around each run.
$(NETLIST_DIR)/%.spice: $(SCHEMATIC_DIR)/%.sch $(SCHEMATIC_DIR)/%.sym tools/netlist.sh tools/xschem_env.sh
	bash tools/netlist.sh $(SCHEMATIC_DIR)/$*.sch $(NETLIST_DIR)

netlist: $(CELL_NETLISTS)

$(PNG_DIR)/%-schematic.png: $(SCHEMATIC_DIR)/%.sch $(SCHEMATIC_DIR)/%.sym tools/schematic_png.sh tools/xschem_env.sh
	bash tools/schematic_png.sh $(SCHEMATIC_DIR)/$*.sch $@

schematic-png: $(CELL_PNGS)
