#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# compare_leaves.sh   Leaf netlists of a revision against the work tree
# ---------------------------------------------------------------------------
# Usage: xschem/compare_leaves.sh REVISION [FOLDER]
# Netlists the six leaves of REVISION and of the work tree with xschem and
# compares each pair with netgen, flattened. Prints one table row a leaf.
set -euo pipefail
cd "$(dirname "$0")/.."

revision=${1:?revision to compare against}
folder=${2:-build/compare}
leaves=(limiter level_shifter driver pa_switch cap_bank bias_en)
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
xschem_run=(xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory')

rm -rf "$folder"
mkdir -p "$folder/old/xschem" "$folder/old/netlist" "$folder/new" "$HOME/.xschem"
git archive "$revision" xschem | tar -x -C "$folder/old"

# Old and new netlists
for leaf in "${leaves[@]}"; do
    "${xschem_run[@]}" --rcfile "$folder/old/xschem/xschemrc" -o "$folder/old/netlist" \
        "$folder/old/xschem/$leaf.sch" > "$folder/old/netlist/$leaf.log" 2>&1
    "${xschem_run[@]}" --rcfile xschem/xschemrc -o "$folder/new" \
        "xschem/$leaf.sch" > "$folder/new/$leaf.log" 2>&1
done

# One comparison a leaf
printf '%-14s %12s %12s  %s\n' leaf old new verdict
status=0
for leaf in "${leaves[@]}"; do
    report=$folder/$leaf.out
    netgen -batch lvs "$folder/old/netlist/$leaf.spice $leaf" "$folder/new/$leaf.spice $leaf" \
        "$setup" "$report" > "$folder/$leaf.log" 2>&1 || true
    counts=$(awk -v leaf="$leaf" '
        $0 ~ "^Circuit 1: " leaf "[ |]" { inside = 1 }
        inside && /^Number of devices:/ { split($0, half, "|"); sub(/.*: */, "", half[1]); sub(/.*: */, "", half[2]);
                                           print half[1] + 0, half[2] + 0; exit }' "$report")
    verdict=$(grep -E '^(Final result|Netlists do not match|Property errors)' "$report" | tail -1 || true)
    [ -n "$counts" ] || counts="? ?"
    [ -n "$verdict" ] || verdict="no verdict in $report"
    read -r old new <<< "$counts"
    printf '%-14s %12s %12s  %s\n' "$leaf" "$old" "$new" "$verdict"
    grep -q 'Property errors were found' "$report" && status=1
    grep -q '^Final result: Circuits match uniquely' "$report" || status=1
done
exit $status
