#!/usr/bin/env bash
# Gate checks with Yosys on the corner Liberty files in views/lib/ (LIBDIR=dir
# for another directory).
#   check_yosys.sh read       every corner reads (read_liberty -lib) with no warning
#   check_yosys.sh dfflibmap  synthesising tests/cases/lib/dff.v, dfflibmap maps
#                             the $dff onto a sehold flop in every corner
set -u
cd "$(dirname "$0")/.."
mode=${1:-}
corners=$(tclsh tcl/corners.tcl lib)  # the Liberty corners: tcl/corners.tcl
out=build/char/yosys; mkdir -p $out
bad=0
for c in $corners; do
    lib=${LIBDIR:-views/lib}/sehold_$c.lib
    [ -f $lib ] || { echo "FAIL $c: $lib missing"; bad=$((bad+1)); continue; }
    case $mode in
    read)
        yosys -q -l $out/read.$c.log -p "read_liberty -lib $lib" > /dev/null 2>&1
        rc=$?
        w=$(grep -i 'warning\|error' $out/read.$c.log)
        if [ $rc -ne 0 ] || [ -n "$w" ]; then echo "FAIL $c: yosys exit $rc"; echo "$w" | head -5; bad=$((bad+1))
        else echo "ok $c: read_liberty without warnings ($(grep -c '^  cell (' $lib) cells)"; fi ;;
    dfflibmap)
        yosys -l $out/map.$c.log -p "read_verilog tests/cases/lib/dff.v; synth -top dff; dfflibmap -liberty $lib; opt_clean; stat; write_verilog -noattr $out/map.$c.v" > /dev/null 2>&1
        rc=$?
        cell=$(grep -o 'sehold_[a-z0-9_]*' $out/map.$c.v 2>/dev/null | sort -u | tr '\n' ' ')
        left=$(grep -c '\$_DFF\|\$dff' $out/map.$c.v 2>/dev/null)
        if [ $rc -ne 0 ] || [ -z "$cell" ] || [ "${left:-1}" -ne 0 ]; then
            echo "FAIL $c: dfflibmap did not map the \$dff onto a sehold flop (exit $rc, cells: ${cell:-none}, unmapped: ${left:-?})"
            grep -i 'error\|no .*cell\|dfflibmap' $out/map.$c.log | head -5
            bad=$((bad+1))
        else echo "ok $c: \$dff -> $cell"; fi ;;
    *) echo "usage: check_yosys.sh read|dfflibmap"; exit 2 ;;
    esac
done
[ $bad -eq 0 ] && echo "PASS: all corners ($mode)" || { echo "logs in $out/"; exit 1; }
