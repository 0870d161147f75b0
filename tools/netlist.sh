#!/usr/bin/env bash
# Netlist one xschem schematic of a leaf cell into OUTDIR/<cell>.spice, with
# the IHP SG13G2 kit's xschemrc, as a .subckt whose ports follow the symbol
# beside the schematic.
#
# Usage: tools/netlist.sh xschem/<cell>.sch OUTDIR
#
# Needs xschem and PDK_ROOT (the kit is $PDK_ROOT/ihp-sg13g2).  The kit's
# xschemrc, the HOME that xschem runs with and the lock that serialises runs of
# xschem come from tools/xschem_env.sh.
# The xschem log is kept as OUTDIR/<cell>.xschem.log.  Any error, a missing
# symbol or a line outside the .subckt in the netlist fails the run.
set -euo pipefail

out=
# On any failure no netlist is left behind, so make does not take a bad one for up to date.
die() { echo "netlist.sh: error: $*" >&2; [ -z "$out" ] || rm -f "$out"; exit 1; }

[ $# -eq 2 ] || die "usage: $0 SCHEMATIC.sch OUTDIR"
sch=$1
outdir=$2
[ -f "$sch" ] || die "schematic not found: $sch"
case "$sch" in *.sch) ;; *) die "not a .sch file: $sch" ;; esac
cell=$(basename "$sch" .sch)
schdir=$(cd "$(dirname "$sch")" && pwd)
sch_abs=$schdir/$cell.sch
[ -f "$schdir/$cell.sym" ] || die "symbol $schdir/$cell.sym not found: xschem takes the .subckt port order from it"

source "$(dirname "${BASH_SOURCE[0]}")/xschem_env.sh"
xschem_setup

mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
out=$outdir/$cell.spice
log=$outdir/$cell.xschem.log
rm -f "$out" "$log"

tmphome=$(mktemp -d "${TMPDIR:-/tmp}/sescap-xschem-home.XXXXXX")
trap 'rm -rf "$tmphome"' EXIT
xschem_home "$tmphome"

rc=0
(
    cd "$outdir"
    HOME=$run_home flock "$lock" timeout 300 \
        xschem -n -s -q -x -r --pipe \
            --rcfile "$rcfile" \
            --tcl 'set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1; set undo_type memory' \
            -o "$outdir" -N "$cell.spice" "$sch_abs" </dev/null
) >"$log" 2>&1 || rc=$?

if [ "$rc" -ne 0 ]; then
    cat "$log" >&2
    die "xschem exited $rc on $sch (log: $log)"
fi
[ -s "$out" ] || { cat "$log" >&2; die "xschem wrote no netlist for $sch (log: $log)"; }
if grep -n -i -E 'not found|error|IS MISSING|warning' "$log" >&2; then
    die "xschem reported the lines above on $sch (log: $log)"
fi
if grep -n 'IS MISSING' "$out" >&2; then
    die "netlist $out lacks the devices above"
fi

# The file must hold the .subckt alone: signoff includes it as a cell netlist.
awk -v f="$out" '
    /^[ \t]*$/ || /^\*/ { next }
    tolower($1) == ".subckt" { n++; if (inside) bad = bad NR ": nested .subckt\n"; inside = 1; next }
    tolower($1) == ".ends" { if (!inside) bad = bad NR ": .ends outside a .subckt\n"; inside = 0; next }
    !inside { bad = bad NR ": outside the .subckt: " $0 "\n"; next }
    /^\./ { bad = bad NR ": directive inside the .subckt: " $0 "\n" }
    END {
        if (n != 1) bad = bad "found " n + 0 " .subckt lines, expected 1\n"
        if (inside) bad = bad "the .subckt has no .ends\n"
        if (bad != "") { printf "%s", bad > "/dev/stderr"; exit 1 }
    }' "$out" || die "netlist $out is not a single .subckt (lines above)"

echo "netlist.sh: $sch -> $out"
