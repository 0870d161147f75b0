# Drawn blocks: Magic Tcl scripts and their GDS.
#
#   make layout       build/gds/<cell>.gds from every layout/<cell>.tcl: Magic with the
#                     kit's rcfile and an empty HOME, then tools/gds_extblock.py, which
#                     adds the EXTBlock layer that Magic leaves off IHP's poly resistors
#   make layout-png   docs/<cell>-layout.png from each GDS (tools/layout_png.py); the
#                     PNGs are committed, the GDS never (build/ is ignored)
#
# Included from the top Makefile; paths are relative to the repository root. Each
# script writes build/gds/<cell>.gds itself; the rule fails when Magic stops on an
# error, when the GDS is missing or when the EXTBlock fix fails.

LAYOUT_DIR ?= layout
GDS_DIR ?= build/gds
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# Python with the klayout module ($PYTHON_EXE on this machine).
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

LAYOUT_SCRIPTS := $(wildcard $(LAYOUT_DIR)/*.tcl)
LAYOUT_CELLS := $(LAYOUT_SCRIPTS:$(LAYOUT_DIR)/%.tcl=%)
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(GDS_DIR)/%.gds)
LAYOUT_PNG := $(LAYOUT_CELLS:%=docs/%-layout.png)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Magic reads its script, then the console, whose input is empty: a script that stops
# on an error writes no GDS. A Tcl error in the log fails the rule as well.
$(GDS_DIR)/%.gds: $(LAYOUT_DIR)/%.tcl tools/gds_extblock.py
	@mkdir -p $(GDS_DIR)
	@rm -f $@
	@home=$$(mktemp -d); \
	HOME=$$home magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(GDS_DIR)/$*.magic.log 2>&1; \
	rc=$$?; rm -rf $$home; \
	if [ $$rc -ne 0 ] || [ ! -s $@ ] || grep -qE '^(Error|invalid command|can.t read|wrong # args)' $(GDS_DIR)/$*.magic.log; then \
	  tail -n 20 $(GDS_DIR)/$*.magic.log; echo "make layout: Magic failed on $< (log: $(GDS_DIR)/$*.magic.log)"; \
	  rm -f $@; exit 1; fi
	$(KLAYOUT_PYTHON) tools/gds_extblock.py $@ || { rm -f $@; exit 1; }

layout-png: $(LAYOUT_PNG)

docs/%-layout.png: $(GDS_DIR)/%.gds tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py $< $@
