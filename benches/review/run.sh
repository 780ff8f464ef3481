#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    runs the second-review decks in ngspice batch mode
# ----------------------------------------------------------------------------

set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the kit installation}"
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

here=$(cd "$(dirname "$0")" && pwd)
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit
run_root=${REVIEW_RUN_DIR:-$(mktemp -d "${TMPDIR:-/tmp}/review.XXXXXX")}

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

command -v ngspice > /dev/null || fail "ngspice not found"
[ -f "$spiceinit" ] || fail "missing $spiceinit"

if [ $# -gt 0 ]; then
    decks=("$@")
else
    decks=("$here"/*.sp)
fi

# ============================================================================
# One run folder per deck
# ============================================================================

for deck in "${decks[@]}"; do
    [ -f "$deck" ] || fail "missing deck $deck"
    name=$(basename "$deck" .sp)
    dir=$run_root/$name
    mkdir -p "$dir"
    cp "$deck" "$dir/$name.sp"
    cp "$spiceinit" "$dir/.spiceinit"

    status=0
    (cd "$dir" && timeout 600 ngspice -b "$name.sp" > "$name.log" 2>&1) || status=$?
    [ "$status" -eq 0 ] || fail "$name: ngspice exit status $status, see $dir/$name.log"

    # ngspice batch mode exits 0 after most errors, so the log is read as well
    # A malformed element line is only a warning, and the element is dropped.
    if grep -Eiq 'error|aborted|timestep too small|singular matrix|ignored|not a valid' "$dir/$name.log"; then
        fail "$name: ngspice reported an error, see $dir/$name.log"
    fi

    figures=$(grep -E '^[a-z0-9_]+ = ' "$dir/$name.log" || true)
    [ -n "$figures" ] || fail "$name: no figures printed, see $dir/$name.log"
    if echo "$figures" | grep -Evq '^[a-z0-9_]+ = [-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'; then
        fail "$name: a figure is not a number, see $dir/$name.log"
    fi

    echo "$figures"
done
