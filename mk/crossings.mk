# The crossing corners (issue 16, item 3): each block's shortest bench once at the corners
# inside the specification's ranges that its five sign-off corners do not pair
# (signoff/crossings.corners.toml), outside CI. No target that CI runs depends on it.
#
#   make crossings    every bench of CROSSING_BENCHES through signoff/crossings.toml and
#                     of CROSSING_CORE_BENCHES through signoff/crossings-core.toml, at the
#                     typical corner (the tree's own reference) and every crossing corner,
#                     no mismatch, three jobs; each bench's printed lines go to
#                     $(CROSSING_OUT)/<bench>.log and its spec/values.csv to
#                     $(CROSSING_OUT)/<bench>.values.csv, the table of every row to
#                     $(CROSSING_OUT)/table.md (tools/crossings.py). Fails when any run
#                     fails (tools/crossings.py check): a row that is missed is a figure
#                     in the table, not a failure.
#   make crossings-table  the table alone, from the last run's files (with another
#                     CROSSING_REF, say)
#
# Overrides, e.g. the four enable benches at the five sign-off corners:
#   make crossings CROSSING_CORNERS=tt,ss_cold,ss_hot,ff_cold,ff_hot \
#     CROSSING_BENCHES="enable iq_off en_ramp en_sweep" CROSSING_CORE_BENCHES= \
#     CROSSING_OUT=build/crossings-five
#
# CROSSING_REF names sign-off runs' values.csv files, whose five corners the table sets
# beside the crossings (by default the last `make`'s, where there is one).
#
# Included from the top Makefile; paths are relative to the repository root.

CROSSING_OUT ?= build/crossings
CROSSING_REF ?= $(wildcard build/signoff/sescap/spec/values.csv build/signoff/core/spec/values.csv)
CROSSING_JOBS ?= 3
CROSSING_BENCHES ?= dc iq loop load_step psr line startup ilim_onset enable iq_off \
  en_ramp en_sweep trim_scan load_step_zero release_edges rel_trip
CROSSING_CORE_BENCHES ?= ea_alone hpf_tau
CROSSING_CORNERS ?= tt,$(shell sed -n 's/^name = "\(x_[^"]*\)"$$/\1/p' signoff/crossings.corners.toml | paste -sd, -)
# The loop bench (about 20 s a run) at no load and 5 mA only, each at the trim codes of
# the rows trim_pm and trim_fb_pole: six runs a corner.
CROSSING_AT_loop ?= --at iload=0,5e-3 --at code=-32,0,31
# The release bench (about 12 s a run) to no load, the harder release, at the reset code
# and at +31, whose settled output is highest, with edges of 0.5, 2 and 5 us: six runs a
# corner.
CROSSING_AT_release_edges ?= --at edge=5e-7,2e-6,5e-6 --at ifinal=0 --at code=0,31
# The table reads each row at its own points: the rows that set no code at the reset code.
CROSSING_TABLE_ARGS ?= --default code=0

.PHONY: crossings crossings-table

crossings: venv netlist layout
	@mkdir -p $(CROSSING_OUT)
	@rm -f $(CROSSING_OUT)/*.log $(CROSSING_OUT)/*.values.csv $(CROSSING_OUT)/times.txt $(CROSSING_OUT)/table.md
	@status=0; start=$$(date +%s); \
	for spec in $(CROSSING_BENCHES:%=signoff/crossings.toml:%) $(CROSSING_CORE_BENCHES:%=signoff/crossings-core.toml:%); do \
	  config=$${spec%%:*}; b=$${spec##*:}; t0=$$(date +%s); at=; \
	  case $$b in loop) at="$(CROSSING_AT_loop)" ;; release_edges) at="$(CROSSING_AT_release_edges)" ;; esac; \
	  echo "== $$b at $(CROSSING_CORNERS)"; \
	  signoff sim $$config $$b --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) \
	    $$at > $(CROSSING_OUT)/$$b.log 2>&1; rc=$$?; \
	  cat $(CROSSING_OUT)/$$b.log; \
	  name=$$(basename $$config .toml); \
	  cp build/signoff/$$name.sim.$$b/spec/values.csv $(CROSSING_OUT)/$$b.values.csv 2>/dev/null || rm -f $(CROSSING_OUT)/$$b.values.csv; \
	  $(PYTHON) tools/crossings.py check $(CROSSING_OUT)/$$b.log --rc $$rc --bench $$b --corners $(CROSSING_CORNERS) || status=1; \
	  echo "$$b $$(( $$(date +%s) - t0 )) s" >> $(CROSSING_OUT)/times.txt; \
	done; \
	echo "total $$(( $$(date +%s) - start )) s" >> $(CROSSING_OUT)/times.txt; \
	$(MAKE) --no-print-directory crossings-table || status=1; \
	[ $$status -eq 0 ] || echo "make crossings: a run failed (see above)"; \
	exit $$status

# The table alone, from the logs and values.csv files of the last `make crossings`.
crossings-table: venv
	@logs=$$(for f in $(CROSSING_OUT)/*.log; do printf -- '--log %s ' $$f; done); \
	$(PYTHON) tools/crossings.py table $(CROSSING_OUT)/*.values.csv $$logs \
	  --corners $(CROSSING_CORNERS) $(CROSSING_TABLE_ARGS) \
	  $(CROSSING_REF:%=--ref %) > $(CROSSING_OUT)/table.md; \
	rc=$$?; cat $(CROSSING_OUT)/table.md; exit $$rc
