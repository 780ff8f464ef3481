#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# netlist.sh    Batch SPICE netlists of the xschem schematics
# ----------------------------------------------------------------------------

set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
all_cells=(nmos_tub pmos_well guard_nmos stack_n4 stack_p4 adapt leg ladder tapgen)

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

# Arguments
out_dir=$root/build/netlist
while getopts "o:" option; do
    case $option in
        o) out_dir=$OPTARG ;;
        *) fail "usage: netlist.sh [-o DIR] [CELL...]" ;;
    esac
done
shift $((OPTIND - 1))
if [ $# -gt 0 ]; then
    cells=("$@")
else
    cells=("${all_cells[@]}")
fi

# Environment
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
export PDK=ihp-sg13g2
[ -r "$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc" ] || fail "kit xschemrc not found under \$PDK_ROOT"
command -v xschem > /dev/null || fail "xschem not found"
[ -n "${HOME:-}" ] || fail "HOME is not set"
mkdir -p "$HOME/.xschem" "$out_dir"
out_dir=$(cd "$out_dir" && pwd)

log=$(mktemp)
trap 'rm -f "$log"' EXIT

# Netlists
for cell in "${cells[@]}"; do
    [[ $cell =~ ^[A-Za-z0-9_]+$ ]] || fail "bad cell name '$cell'"
    schematic=$here/$cell.sch
    netlist=$out_dir/$cell.spice
    [ -f "$schematic" ] || fail "$cell: no schematic $schematic"
    rm -f "$netlist"

    # Runs started together can fail with the disk undo buffer, so it is kept in memory.
    if ! (cd "$here" && xschem -n -s -q -x --rcfile "$here/xschemrc" \
            --tcl 'set undo_type memory; set top_is_subckt 1' \
            -o "$out_dir" -N "$cell.spice" "$schematic") > "$log" 2>&1 < /dev/null; then
        cat "$log" >&2
        fail "$cell: xschem failed"
    fi

    # xschem exits 0 even when a symbol is missing, so the netlist itself is checked.
    [ -s "$netlist" ] || { cat "$log" >&2; fail "$cell: netlist not written or empty"; }
    grep -qi "^\.subckt[[:space:]]\+$cell\([[:space:]]\|$\)" "$netlist" \
        || fail "$cell: no .subckt $cell line in $netlist"
    grep -qi '^\.ends' "$netlist" || fail "$cell: no .ends line in $netlist"
    if grep -q 'IS MISSING' "$netlist"; then
        grep 'IS MISSING' "$netlist" >&2
        fail "$cell: symbol missing in $netlist"
    fi
    grep -qi '^[a-z]' "$netlist" || fail "$cell: no device in $netlist"
    echo "netlist.sh: $netlist"
done
