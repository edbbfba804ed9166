#!/usr/bin/env bash
# Mutation 5: a Liberty delay halved must be caught by the 10 % re-simulation
# check (char/resim.tcl). In a copy of views/lib/sehold_tt_1p20V_27C.lib,
# scripts/mutate.py libdelay halves the value that resim.tcl re-simulates --
# the mid point [3][3] of the first cell_rise table -- of EVERY cell that has
# a delay table (combinational cells, flops); cells without one (tie, fill,
# tap: resim checks leakage there) are left alone and must still pass.
# Asserted: resim passes on the undamaged Liberty; on the copy it exits 1 with
# a "FAIL <cell> cell_rise" line for each damaged cell and "ok" for the others.
# Limit of the check (not of this test): resim samples one point per cell at
# one corner, so a halved value elsewhere in a table (or cell_fall, or another
# corner's file) is not caught: see tests/mutation/README.md.
# resim.tcl writes to <root>/build/char/resim/<corner>, deleting it first, so
# this test runs it from a private root (symlinks to char/, tcl/, cells/,
# views/, build/spice/) to stay clear of the gate's own resim lines.
source "$(dirname "$0")/lib.sh"
workdir m5_liberty
LIB=views/lib/sehold_tt_1p20V_27C.lib
[ -f "$LIB" ] || { echo "FAIL: $LIB not found (make lib)"; exit 1; }
R=$W/root; mkdir -p "$R/char" "$R/build"
for f in char/*.tcl; do ln -s "$REPO/$f" "$R/$f"; done
for d in tcl cells views; do ln -s "$REPO/$d" "$R/$d"; done
ln -s "$REPO/build/spice" "$R/build/spice"
[ -d build/kit ] && ln -s "$REPO/build/kit" "$R/build/kit"
# the cells checked: every registered cell; one the Liberty does not hold is
# a failure here (nothing is skipped)
have=$(grep -oE '^\s*cell\s*\(\s*"?[A-Za-z0-9_]+' "$LIB" | sed -E 's/.*\(\s*"?//' | sort -u)
use=""
for c in $(cells); do
    if grep -qx "$c" <<<"$have"; then use="$use $c"; else bad "$c: registered but not in $LIB"; fi
done
use=${use# }
[ -n "$use" ] || { echo "FAIL: no registered cell in $LIB"; exit 1; }
if run_to "$W/orig.log" tclsh "$R/char/resim.tcl" -lib "$REPO/$LIB" -cells "$use"; then ok "undamaged $LIB: $(tail -1 "$W/orig.log")"
else bad "undamaged $LIB FAILS resim (see $W/orig.log)"; fi
mutate D libdelay "$LIB" "$W/damaged.lib" --all || { bad "could not damage $LIB"; finish mutation_liberty; }
echo "$D"
dmg=$(sed -n 's/^DAMAGE \([^ ]*\) libdelay.*/\1/p' <<<"$D")
run_to "$W/dmg.log" tclsh "$R/char/resim.tcl" -lib "$REPO/$W/damaged.lib" -cells "$use"; rc=$?
[ $rc = 1 ] || bad "resim on the damaged copy: exit $rc, expected 1 (see $W/dmg.log)"
for c in $use; do
    if grep -qw "$c" <<<"$dmg"; then
        l=$(grep -E -m1 "^FAIL $c +cell_rise" "$W/dmg.log")
        [ -n "$l" ] && ok "$c halved cell_rise caught: $(tr -s ' ' <<<"$l")" || bad "$c halved cell_rise NOT caught (see $W/dmg.log)"
    else
        grep -qE "^ok +$c[: ]" "$W/dmg.log" && ok "$c (not damaged) still passes" || bad "$c (not damaged) does not pass (see $W/dmg.log)"
    fi
done
finish mutation_liberty
