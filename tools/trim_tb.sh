#!/usr/bin/env bash
# The trim decoder's self-checking testbench (tests/tb_sescap_trim.sv) in Icarus,
# on the RTL (rtl/sescap_trim.sv) and on the flow's routed gate netlist (6_final.v)
# with the kit's cell models. Prints, for signoff:
#   rtl_failures, rtl_unknown, gl_failures, gl_unknown
# (the testbench's header says what each counts). A wrong select line is a figure;
# a missing file, a compile error, a run that printed no figure or a failed
# `make flow` is an error: exit 1, with the reason on stderr.
#
# Usage, from the project's root: bash tools/trim_tb.sh [--rtl-only]
#   --rtl-only   the RTL alone (no flow needed): prints rtl_failures, rtl_unknown
# RTL=path     another RTL file in place of rtl/sescap_trim.sv (tests)
# Runs `make flow` first (a no-op when the routed block is up to date), so that the
# gate netlist is never stale. Work files go to $SIGNOFF_DIR, else build/tb/.
set -euo pipefail
cd "$(dirname "$0")/.."

die() { echo "trim_tb.sh: error: $*" >&2; exit 1; }

rtl_only=0
case "${1:-}" in
  --rtl-only) rtl_only=1 ;;
  "") ;;
  *) die "unknown argument: $1" ;;
esac

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rtl=${RTL:-rtl/sescap_trim.sv}
tb=tests/tb_sescap_trim.sv
gl=build/flow/results/ihp-sg13g2/sescap_trim/base/6_final.v
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
udp=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
# Work files: the sign-off run's own folder when there is one, else build/tb.
out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out"

command -v iverilog >/dev/null || die "iverilog is not on PATH"
command -v vvp >/dev/null || die "vvp is not on PATH"
for f in "$tb" "$rtl"; do [ -f "$f" ] || die "$f is missing"; done

# One run: compile, simulate, and pass on exactly the two figures of its prefix.
run() {
  local prefix=$1; shift
  local vvp_file=$out/$prefix.vvp log=$out/$prefix.log
  rm -f "$vvp_file" "$log"
  iverilog -g2012 -s tb_sescap_trim -DPREFIX="$prefix" -o "$vvp_file" "$@" >"$out/$prefix.compile.log" 2>&1 \
    || { cat "$out/$prefix.compile.log" >&2; die "iverilog failed on the $prefix design"; }
  # The kit's cell models draw one known message a specify path (Icarus ignores
  # specify blocks unless -gspecify: the gate run has zero delays); any other line
  # of the compiler, a warning included, stops the run.
  if grep -v -F "sorry: ifnone with an edge-sensitive path is not supported." "$out/$prefix.compile.log" | grep -q .; then
    grep -v -F "sorry: ifnone with an edge-sensitive path is not supported." "$out/$prefix.compile.log" >&2
    die "iverilog reported the lines above on the $prefix design"
  fi
  vvp -n "$vvp_file" >"$log" 2>&1 || { cat "$log" >&2; die "vvp failed on the $prefix design"; }
  local n=0 name
  for name in failures unknown; do
    grep -E "^${prefix}_${name} = [0-9]+$" "$log" || { cat "$log" >&2; die "the $prefix run printed no ${prefix}_${name}"; }
    n=$((n + 1))
  done
  # Lines of wrong selects, for the log reader (stderr keeps stdout to the figures).
  grep '^#' "$log" | head -n 20 >&2 || true
}

run rtl "$tb" "$rtl"
[ "$rtl_only" -eq 1 ] && exit 0

# The flow's lock, held from `make flow` to the end of the run, so that a bench that
# runs beside this one (trim_flow) never remakes the block while it is read here.
mkdir -p build
exec 9>build/flow.lock
flock 9
make --no-print-directory flow >"$out/make_flow.log" 2>&1 || { tail -n 40 "$out/make_flow.log" >&2; die "make flow failed"; }
for f in "$gl" "$cells" "$udp"; do [ -f "$f" ] || die "$f is missing"; done
# The gate netlist must be the flow's, made of the kit's cells: not the RTL again.
grep -q "sg13g2_" "$gl" || die "$gl instantiates no sg13g2 cell"
run gl "$tb" "$gl" "$cells" "$udp"
