#!/usr/bin/env bash
# Runs the Tcl flow printed in docs/using-sehold.md (section 10), taken out of
# the page as it stands, on tests/cases/block/tiny.v; then the rail check on
# its DEF and a check that the router left no violation. Keeps the doc honest.
set -uo pipefail
cd "$(dirname "$0")/.."
# the kit files the documented flow uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
tclsh tcl/kit.tcl require doc_example || exit 2
OUT=build/block/doc_example
rm -rf "$OUT"; mkdir -p "$OUT"
awk '/^```tcl$/{f=1;next} /^```$/{f=0} f' docs/using-sehold.md > "$OUT/flow.tcl"
[ -s "$OUT/flow.tcl" ] || { echo "doc_example: no \`\`\`tcl block in docs/using-sehold.md"; exit 1; }
LIB=views/lib/sehold_tt_1p20V_27C.lib
[ -r "$LIB" ] || { echo "doc_example: FAIL: the committed Liberty $LIB is not readable"; exit 1; }
export SEHOLD=$PWD LIB DESIGN=tiny DESIGN_V=tests/cases/block/tiny.v DESIGN_SDC=tests/cases/block/tiny.sdc OUT
echo "exit 0" >> "$OUT/flow.tcl"
openroad -no_init -no_splash -exit "$OUT/flow.tcl" > "$OUT/flow.log" 2>&1 \
    || { tail -20 "$OUT/flow.log"; echo "doc_example: FAIL: the documented flow stopped (see $OUT/flow.log)"; exit 1; }
for f in tiny.def tiny.cdl tiny.spef; do
    [ -s "$OUT/$f" ] || { echo "doc_example: FAIL: the documented flow wrote no $f"; exit 1; }
done
v=$(grep -o 'Number of violations = [0-9]*' "$OUT/flow.log" | tail -1 | awk '{print $NF}')
[ "$v" = 0 ] || { echo "doc_example: FAIL: detailed_route ended with '${v:-no count}' violations"; exit 1; }
SEHOLD_RC_LEFS="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef views/lef/sehold_tech.lef views/lef/sehold.lef" \
SEHOLD_RC_DEF=$OUT/tiny.def openroad -no_init -no_splash -exit block/rail_check.tcl > "$OUT/rail.log" 2>&1 \
    || { tail -20 "$OUT/rail.log"; echo "doc_example: FAIL: rail check on the documented flow's DEF"; exit 1; }
tail -2 "$OUT/rail.log"
echo "doc_example: PASS (docs/using-sehold.md flow routed tiny with 0 violations, rails correct)"
