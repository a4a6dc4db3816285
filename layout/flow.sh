#!/usr/bin/env bash
# flow.sh [draw | drc lvs pex merge] -- make layout: draws isldsm_amp1 in Magic, then KLayout DRC,
# netgen LVS against the xschem netlist, a capacitance-only extraction, and that extraction with its
# parallel fingers merged, matched again by netgen (all four unless named; "draw" alone stops after the
# GDS; merge needs pex). Everything goes to build/layout.
set -euo pipefail
cell=isldsm_amp1
out=build/layout
here=$(cd "$(dirname "$0")" && pwd)
[ -n "${PDK_ROOT:-}" ] || { echo "flow.sh: PDK_ROOT is not set" >&2; exit 2; }
kit=$PDK_ROOT/ihp-sg13g2/libs.tech
python=${PYTHON_EXE:-python3}
rc=$kit/magic/ihp-sg13g2.magicrc
rm -rf "$out"
mkdir -p "$out"

step() {
    local name=$1 start=$SECONDS
    shift
    "$@"
    echo "$name: $((SECONDS - start)) s"
}

# the schematic without its wire-load estimates, which the extraction replaces
schematic() {
    sed '/^CW_/d' build/netlist/$cell.spice > $out/${cell}_schematic.spice
    if grep -q '^[Cc]' $out/${cell}_schematic.spice; then
        echo "flow.sh: ideal capacitors left in the schematic" >&2
        return 1
    fi
}

draw() {
    (cd $out && magic -dnull -noconsole -rcfile "$rc" "$here/$cell.tcl" > draw.log 2>&1)
    if grep -E '^Error|invalid command|can.t read|expected' $out/draw.log; then
        echo "flow.sh: the layout script stopped, see $out/draw.log" >&2
        return 1
    fi
    $python "$here/finish_gds.py" $out/${cell}_magic.gds $out/$cell.gds
    $python - $out/$cell.gds $cell <<'PY'
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.cell(sys.argv[2]).dbbox()
print(f"layout: {box.width():.2f} x {box.height():.2f} um")
PY
}

drc() {
    $python "$kit/klayout/tech/drc/run_drc.py" --path=$out/$cell.gds --topcell=$cell --run_dir=$out/drc \
        --mp=1 --no_density > $out/drc.log 2>&1 || true
    local report
    report=$(ls $out/drc/*_full.lyrdb 2>/dev/null) || { echo "flow.sh: DRC left no report, see $out/drc.log" >&2; return 1; }
    for part in main sg13g2_maximal; do
        grep -q "completed in" $out/drc/*_$part.log || { echo "flow.sh: DRC ($part) did not finish, see $out/drc.log" >&2; return 1; }
    done
    local errors
    errors=$(grep -c '<item>' "$report" || true)
    echo "DRC errors: $errors"
    [ "$errors" -eq 0 ]
}

lvs() {
    (cd $out && EXTRACT=lvs magic -dnull -noconsole -rcfile "$rc" "$here/extract.tcl" > extract_lvs.log 2>&1)
    grep -q EXTRACTED $out/extract_lvs.log || { echo "flow.sh: extraction failed, see $out/extract_lvs.log" >&2; return 1; }
    (cd $out && netgen -batch lvs "${cell}_lvs.spice $cell" "${cell}_schematic.spice $cell" "$here/netgen.tcl" \
        lvs.report > netgen.log 2>&1)
    if grep -q "Circuits match uniquely" $out/netgen.log && ! grep -qi "property errors" $out/lvs.report; then
        echo "LVS: match, $(grep 'Circuit 1 contains' $out/netgen.log | tail -2 | sed 's/,.*//; s/Circuit 1 contains //' | paste -sd ' ')"
    else
        echo "LVS: no match, see $out/lvs.report" >&2
        return 1
    fi
}

pex() {
    (cd $out && EXTRACT=pex magic -dnull -noconsole -rcfile "$rc" "$here/extract.tcl" > extract_pex.log 2>&1)
    grep -q EXTRACTED $out/extract_pex.log || { echo "flow.sh: extraction failed, see $out/extract_pex.log" >&2; return 1; }
    awk '/^C/ { v = $4; u = substr(v, length(v)); n = v + 0
                s = (u == "f") ? 1 : (u == "a") ? 1e-3 : (u == "p") ? 1e3 : 1e15
                total += n * s; count++ }
         END { printf "extracted capacitance: %.1f fF in %d capacitors\n", total, count }' $out/${cell}_pex.spice
}

# the extraction with parallel fingers merged (merge.py), which signoff simulates (its 'extracted'):
# matched by netgen against the schematic, whose net and device names it then takes
merge() {
    [ -s $out/${cell}_pex.spice ] || { echo "flow.sh: merge needs the pex step's $out/${cell}_pex.spice" >&2; return 1; }
    python3 "$here/test_merge.py" > $out/test_merge.log 2>&1 || { echo "flow.sh: merge.py fails its tests, see $out/test_merge.log" >&2; return 1; }
    python3 "$here/merge.py" devices $out/${cell}_pex.spice $out/${cell}_schematic.spice $out/${cell}_merged_devices.spice
    cat > $out/netgen_merged.tcl <<EOF
lvs "${cell}_merged_devices.spice $cell" "${cell}_schematic.spice $cell" $here/netgen.tcl lvs_merged.report
print
quit
EOF
    (cd $out && netgen -batch source netgen_merged.tcl > netgen_merged.log 2>&1) || true
    if ! grep -q "^Final result: Circuits match uniquely" $out/lvs_merged.report 2>/dev/null \
        || grep -qi "property errors" $out/lvs_merged.report; then
        echo "flow.sh: the merged extraction does not match the schematic, see $out/lvs_merged.report" >&2
        return 1
    fi
    python3 "$here/merge.py" named $out/${cell}_pex.spice $out/${cell}_schematic.spice $out/netgen_merged.log \
        $out/${cell}_merged.spice
}

checks=${*:-drc lvs pex merge}
[ "$checks" = draw ] && checks=
step schematic schematic
step draw draw
for check in $checks; do
    case $check in
        drc|lvs|pex|merge) step $check $check ;;
        *) echo "flow.sh: no step $check (draw, drc, lvs, pex, merge)" >&2; exit 2 ;;
    esac
done
