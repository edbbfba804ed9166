#!/usr/bin/env bash
# nokit: the independent Liberty suite (xcheck/) with no kit stops with exit 2
# and names what is missing.
#   bash tests/nokit_xcheck.sh empty   PDK_ROOT is an empty folder
#   bash tests/nokit_xcheck.sh unset   PDK_ROOT is not set
set -u
cd "$(dirname "$0")/.."
lib=views/lib/sehold_tt_1p20V_27C.lib
case "${1:-}" in
  empty) d=$(mktemp -d); out=$(PDK_ROOT=$d tclsh xcheck/xcheck.tcl -lib $lib 2>&1); rc=$?; rmdir "$d"
         want="kit file missing: $d/ihp-sg13g2/libs.tech/ngspice/.spiceinit" ;;
  unset) out=$(env -u PDK_ROOT tclsh xcheck/xcheck.tcl -lib $lib 2>&1); rc=$?
         want="PDK_ROOT is not set" ;;
  *) echo "usage: bash tests/nokit_xcheck.sh empty|unset" >&2; exit 2 ;;
esac
echo "$out"
[ "$rc" = 2 ] || { echo "FAIL: exit $rc, expected 2"; exit 1; }
printf '%s\n' "$out" | grep -qF "$want" || { echo "FAIL: no '$want' in the message"; exit 1; }
echo "PASS: exit 2, '$want'"
