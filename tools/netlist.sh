#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# netlist.sh: xschem leaf schematics to SPICE subcircuits
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/netlist
mkdir -p "$out" "$HOME/.xschem"

# The kit's xschemrc picks its models by $PDK, which this machine sets to another kit.
export PDK=ihp-sg13g2
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc

if [ $# -gt 0 ]; then
    cells=("$@")
else
    cells=()
    for sch in "$root"/cells/*.sch; do cells+=("$(basename "$sch" .sch)"); done
fi

# Each netlist is written aside and moved in only when complete, so a failed
# cell never leaves a truncated subcircuit for a running bench.
status=0
for cell in "${cells[@]}"; do
    tmp=$(mktemp -d)
    (cd "$root/cells" && xschem -n -s -q -x --rcfile "$rc" \
        --tcl 'set top_is_subckt 1; set undo_type memory' \
        -o "$tmp" -N "$cell.spice" "$cell.sch" >"$out/$cell.log" 2>&1) || true
    if grep -q "^\.subckt $cell " "$tmp/$cell.spice" 2>/dev/null \
        && grep -q '^\.ends' "$tmp/$cell.spice"; then
        mv "$tmp/$cell.spice" "$out/$cell.spice"
    else
        echo "netlist: $cell failed, see $out/$cell.log" >&2
        status=1
    fi
    rm -rf "$tmp"
done
exit $status
