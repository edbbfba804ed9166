#!/usr/bin/env bash
# Gate check: OpenSTA reads every corner Liberty in views/lib/ with no
# warning and reports a timing path through each registered cell of
# tests/cases/lib/sta_cells.v (flops: CLK->Q and a setup check at D).
# LIBDIR=dir checks the Liberty files of another directory.
set -u
cd "$(dirname "$0")/.."
corners=$(tclsh tcl/corners.tcl lib)  # the Liberty corners: tcl/corners.tcl
out=build/char/sta; mkdir -p $out
cells=$(tclsh char/kinds.tcl) || { echo "FAIL: cannot list cells"; exit 1; }
export CELLS="$cells" NETLIST=tests/cases/lib/sta_cells.v
bad=0
for c in $corners; do
    lib=${LIBDIR:-views/lib}/sehold_$c.lib
    bad0=$bad
    [ -f $lib ] || { echo "FAIL $c: $lib missing"; bad=$((bad+1)); continue; }
    LIB=$lib sta -no_init -exit char/sta_check.tcl > $out/$c.log 2>&1
    rc=$?
    w=$(grep -Ei '^(warning|error)|warning:|error:' $out/$c.log)
    [ $rc -eq 0 ] || { echo "FAIL $c: sta exit $rc"; bad=$((bad+1)); }
    [ -z "$w" ] || { echo "FAIL $c: sta printed:"; echo "$w" | head; bad=$((bad+1)); }
    while read -r cell kind; do
        case $kind in
        comb) pins="Y" ;; flop) pins="Q D" ;; *) pins="" ;;
        esac
        if [ -z "$pins" ]; then
            grep -qx "LINKED $cell" $out/$c.log || { echo "FAIL $c: $cell not linked"; bad=$((bad+1)); }
        fi
        for p in $pins; do
            n=$(awk -v c=$cell -v p=$p '$1=="PATH" && $2==c && $3==p {print $4}' $out/$c.log)
            [ "${n:-0}" -gt 0 ] || { echo "FAIL $c: no path through $cell/$p"; bad=$((bad+1)); }
        done
    done <<< "$cells"
    if grep -q '^MISSING' $out/$c.log; then grep '^MISSING' $out/$c.log | sed "s/^/FAIL $c: /"; bad=$((bad+1)); fi
    [ $bad -eq $bad0 ] && echo "ok $c: read without warnings, $(grep -c '^PATH' $out/$c.log) paths, $(grep -c '^LINKED' $out/$c.log) untimed cells linked"
done
[ $bad -eq 0 ] && echo "PASS: all corners" || { echo "logs in $out/"; exit 1; }
