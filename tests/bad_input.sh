#!/usr/bin/env bash
# Bad input stops the build with an error naming the bad parameter, and a
# failed build leaves the previous good output untouched.
set -u
cd "$(dirname "$0")/.."
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
d=build/badinput; rm -rf $d; mkdir -p $d/gds
fail=0
expect() {  # cell, regex the error must match
    out=$(SEHOLD_EXTRA=tests/cases/bad_cells.tcl SEHOLD_CELL=$1 SEHOLD_BUILD=$PWD/$d $MAGIC tcl/build.tcl 2>&1); rc=$?
    msg=$(printf '%s\n' "$out" | grep -m1 '^ERROR')
    if [ $rc -ne 0 ] && printf '%s' "$msg" | grep -Eq "$2"; then echo "ok   $1: $msg"
    else echo "FAIL $1: rc=$rc msg='$msg' (wanted /$2/)"; fail=1; fi
}
expect sehold_inv_x3  "unknown cell 'sehold_inv_x3'"
expect bad_wide_nmos  "nmos finger width 0.95 out of range"
expect bad_narrow     "nmos finger width 0.10* out of range"
expect bad_nf         "nmos nf '0'"
expect bad_sites      "width must be a positive whole number of sites, got '2.5'"
expect bad_fit        "does not fit"
expect bad_tie        "tie level must be hi or lo, got 'middle'"
expect bad_offgrid    "off the 5 nm grid"
expect bad_sync_style  "synchroniser style 'dice' must be acff or tgff"
expect bad_sync_stages "stages '1' must be an integer >= 2"
expect bad_sync_narrow "30 sites are too narrow for 2 tgff stages"
# a good file is not replaced by a failed build of the same name
printf 'GOOD' > $d/gds/bad_fit.gds
expect bad_fit "does not fit"
if [ "$(cat $d/gds/bad_fit.gds)" = GOOD ] && [ -z "$(ls $d | grep tmp)" ]; then echo "ok   failed build left the good file and no temp files"
else echo "FAIL failed build touched the good file or left temp files: $(ls $d)"; fail=1; fi
exit $fail
