#!/bin/sh
# usage: sh xschem/equivalence.sh REVISION [CELL...]
set -u

revision=${1:?usage: sh xschem/equivalence.sh REVISION [CELL...]}
shift
cells=${*:-"disc gm calcmp mirror dac_ref dac_array"}
out=build/equivalence
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
mkdir -p "$out/old" "$out/new" "$HOME/.xschem"
git rev-parse --verify -q "$revision^{commit}" >/dev/null || { echo "no revision $revision"; exit 1; }

netlist() {
    xschem -n -s -q -x --rcfile "$rcfile" --tcl 'set top_is_subckt 1; set undo_type memory' \
        -o "$2" "$1" >"$2/$3.log" 2>&1
    grep -q "^\.subckt $3 " "$2/$3.spice"
}

# instance and subcircuit lines, continuation lines joined, comments dropped
lines() {
    awk '/^\+/ { line = line " " substr($0, 2); next }
         { if (line != "") print line; line = $0 }
         END { if (line != "") print line }' "$1" | grep -v '^\*' | grep -v '^$' | sort
}

status=0
for cell in $cells; do
    rm -f "$out/old/$cell.spice" "$out/new/$cell.spice"
    git show "$revision:xschem/$cell.sch" >"$out/old/$cell.sch" || { echo "$cell: FAIL, not in $revision"; status=1; continue; }
    if ! netlist "$out/old/$cell.sch" "$out/old" "$cell" || ! netlist "xschem/$cell.sch" "$out/new" "$cell"; then
        echo "$cell: FAIL, xschem wrote no subcircuit"
        status=1
        continue
    fi

    report=$out/$cell.lvs
    rm -f "$report"
    netgen -batch lvs "$out/old/$cell.spice $cell" "$out/new/$cell.spice $cell" "$setup" "$report" \
        >"$out/$cell.netgen.log" 2>&1
    verdict=$(grep '^Final result' "$report" | tail -1)
    lvs=FAIL
    if grep -q 'Circuits match uniquely' "$report" && ! grep -qi 'property errors were found' "$report" \
        && ! grep -q 'Netlists do not match' "$report"; then
        lvs=PASS
    fi

    lines "$out/old/$cell.spice" >"$out/$cell.old.sorted"
    lines "$out/new/$cell.spice" >"$out/$cell.new.sorted"
    if diff "$out/$cell.old.sorted" "$out/$cell.new.sorted" >"$out/$cell.diff"; then
        text=same
    else
        text=differ
        lvs=FAIL
    fi

    echo "$cell: $lvs, netgen: ${verdict:-no verdict}; sorted netlists $text (against $revision)"
    [ "$lvs" = PASS ] || status=1
done
exit $status
