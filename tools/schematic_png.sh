#!/usr/bin/env bash
# Render one xschem schematic to a PNG on a white background, for the docs.
#
# Usage: tools/schematic_png.sh xschem/<cell>.sch OUT.png
#
# xschem (with the kit's xschemrc and its light colour scheme) prints the
# schematic to an SVG; rsvg-convert (Debian package librsvg2-bin) turns it into
# a PNG at 0.8 pixel per schematic unit.  xschem's own full-view zoom leaves
# texts out of its box, so the area printed is the box of every wire, instance
# and text of the file, each text's width estimated from its longest line.
# The kit's xschemrc, HOME and the lock shared with tools/netlist.sh come from
# tools/xschem_env.sh.
set -euo pipefail

out=
die() { echo "schematic_png.sh: error: $*" >&2; [ -z "$out" ] || rm -f "$out"; exit 1; }

[ $# -eq 2 ] || die "usage: $0 SCHEMATIC.sch OUT.png"
sch=$1
out=$2
[ -f "$sch" ] || die "schematic not found: $sch"
command -v rsvg-convert >/dev/null || die "rsvg-convert not found on PATH (Debian package librsvg2-bin)"
source "$(dirname "${BASH_SOURCE[0]}")/xschem_env.sh"
xschem_setup

# The box: wire ends; instance origins with room for a symbol and its texts
# (120 units either side, 60 above and below); texts from their anchor, about
# 28 units a character and 55 units a line at size 1, leftwards when flipped.
box=$(awk '
    function take(x, y) {
        if (n++ == 0) { x1 = x; x2 = x; y1 = y; y2 = y }
        if (x < x1) x1 = x; if (x > x2) x2 = x; if (y < y1) y1 = y; if (y > y2) y2 = y
    }
    # One line of a text element; 1 at its last line, which ends in "} x y rot flip hsize vsize {".
    function text_line(s,    f, w, h) {
        lines++
        if (match(s, /\} -?[0-9.]+ -?[0-9.]+ [0-3] [01] [0-9.]+ [0-9.]+ \{/)) {
            if (RSTART - 1 > longest) longest = RSTART - 1
            split(substr(s, RSTART + 2), f, " ")
            w = longest * 28 * f[5]; h = lines * 55 * f[6]
            if (f[4] == 1) { take(f[1] - w, f[2]); take(f[1], f[2] + h) }
            else { take(f[1], f[2]); take(f[1] + w, f[2] + h) }
            return 1
        }
        if (length(s) > longest) longest = length(s)
        return 0
    }
    intext { if (text_line($0)) intext = 0; next }
    /^T \{/ { lines = 0; longest = 0; if (!text_line(substr($0, 4))) intext = 1; next }
    /^N / { take($2, $3); take($4, $5); next }
    /^C \{/ { take($3 - 120, $4 - 60); take($3 + 120, $4 + 60); next }
    END {
        if (n == 0) exit 1
        printf "%d %d %d %d\n", x1 - 40, y1 - 40, x2 + 40, y2 + 40
    }' "$sch") || die "no wire, instance or text found in $sch"
read -r x1 y1 x2 y2 <<<"$box"
width=$(( (x2 - x1) * 4 / 5 ))
height=$(( (y2 - y1) * 4 / 5 ))

tmp=$(mktemp -d "${TMPDIR:-/tmp}/sescap-schematic-png.XXXXXX")
trap 'rm -rf "$tmp"' EXIT
xschem_home "$tmp/home"
sch_abs=$(cd "$(dirname "$sch")" && pwd)/$(basename "$sch")
rc=0
HOME=$run_home flock "$lock" timeout 300 \
    xschem -x --rcfile "$rcfile" \
        --tcl 'set dark_colorscheme 0; set undo_type memory' \
        --command "xschem print svg {$tmp/out.svg} $width $height $x1 $y1 $x2 $y2; exit" \
        "$sch_abs" </dev/null >"$tmp/log" 2>&1 || rc=$?
if [ "$rc" -ne 0 ] || [ ! -s "$tmp/out.svg" ]; then
    cat "$tmp/log" >&2
    die "xschem printed no SVG for $sch (exit $rc)"
fi
if grep -n -i -E 'not found|error|IS MISSING' "$tmp/log" >&2; then
    die "xschem reported the lines above on $sch"
fi
mkdir -p "$(dirname "$out")"
rsvg-convert --background-color=white -o "$out" "$tmp/out.svg" || die "rsvg-convert failed on $sch"
echo "schematic_png.sh: $sch -> $out (${width}x${height})"
