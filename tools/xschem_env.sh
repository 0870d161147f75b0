# Sourced by tools/netlist.sh and tools/schematic_png.sh (not run on its own): what
# every run of xschem here needs. The caller defines die().
#
# xschem_setup: rcfile, the kit's xschemrc (PDK_ROOT must be set); PDK exported, as the
#   kit's xschemrc reads it to pick the kit's folder and this machine's may name another
#   kit; lock, the lock file that serialises runs of xschem, one at a time on the machine.
# xschem_home DIR: run_home, the HOME that xschem runs with. xschem exits 1 with no
#   output where HOME has no .xschem folder it can make, and crashes with HOME unset, so:
#   with HOME a writable folder, $HOME/.xschem is made if missing; otherwise DIR (a
#   folder the caller removes afterwards) is the run's private HOME.

xschem_setup() {
    command -v xschem >/dev/null || die "xschem not found on PATH"
    [ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
    rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
    [ -f "$rcfile" ] || die "kit xschemrc not found: $rcfile"
    export PDK=ihp-sg13g2
    lock=${TMPDIR:-/tmp}/sescap-xschem-$(id -u).lock
}

xschem_home() {
    if [ -n "${HOME:-}" ] && [ -d "$HOME" ] && [ -w "$HOME" ]; then
        mkdir -p "$HOME/.xschem"
        run_home=$HOME
    else
        mkdir -p "$1/.xschem"
        run_home=$1
    fi
}
