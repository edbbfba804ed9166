#!/usr/bin/env bash
# LVS with Magic extraction + netgen (kit setup file), judged from netgen's report.
#
# PASS needs, in the netgen report: the final result "Circuits match uniquely.",
# "Cell pin lists are equivalent.", and no "Property errors", no "do not match",
# no "Netlists do not match", no pin mismatch. (netgen prints "Circuits match
# uniquely" as its final line even after "Property errors were found".)
#
# Cells without devices (fill, tap): netgen says "has no elements ... Not checked",
# so the cell is compared in a harness (scripts/lvs_harness.py: REF | CELL | REF,
# only the cell's VDD/VSS labels kept), extracted here with Magic from the GDS.
# The cell's own extracted netlist must also have exactly the ports VDD and VSS.
#
# usage: lvs_netgen.sh CELL
#        lvs_netgen.sh [--expect-mismatch] [--gds X.gds] --spice X.spice --cdl X.cdl --top TOP [--out DIR]
# Exit: 0 pass, 1 check failed, 2 bad input / tool error.
set -u
# the kit files this flow uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
tclsh "$(dirname "$0")/../tcl/kit.tcl" require lvs_netgen || exit 2
KIT=$PDK_ROOT/ihp-sg13g2
SETUP=$KIT/libs.tech/netgen/ihp-sg13g2_setup.tcl
MAGICRC=$KIT/libs.tech/magic/ihp-sg13g2.magicrc
KPY=${KPY:-/opt/eda/bin/python}
REPO=$(cd "$(dirname "$0")/.." && pwd)
REF=${LVS_REF:-sehold_inv_x1}
die() { echo "lvs_netgen: ERROR: $*"; exit 2; }

expect=0; spice=; cdl=; top=; out=; gds=
while [ $# -gt 0 ]; do
    case $1 in
        --expect-mismatch) expect=1 ;;
        --spice) spice=$2; shift ;;
        --cdl) cdl=$2; shift ;;
        --top) top=$2; shift ;;
        --out) out=$2; shift ;;
        --gds) gds=$2; shift ;;
        -h|--help) sed -n '2,17p' "$0"; exit 0 ;;
        -*) die "unknown option $1" ;;
        *) [ -z "$top" ] || die "extra argument $1"; top=$1 ;;
    esac
    shift
done
[ -n "$top" ] || die "give CELL or --top TOP"
spice=${spice:-$REPO/build/spice/$top.lvs.spice}
cdl=${cdl:-$REPO/build/cdl/$top.cdl}
out=${out:-$REPO/build/lvs/netgen/$top}
gds=${gds:-$REPO/build/gds/$top.gds}
[ -f "$spice" ] || die "extracted spice not found: $spice"
[ -f "$cdl" ] || die "CDL not found: $cdl"
spice=$(readlink -f "$spice"); cdl=$(readlink -f "$cdl"); gds=$(readlink -f "$gds" 2>/dev/null || echo "$gds")
rm -rf "$out"; mkdir -p "$out"; out=$(readlink -f "$out")

# subckt ports and device count of TOP in a netlist file
ports_of() { awk -v t="$2" 'BEGIN{IGNORECASE=1} /^\+/ && on {sub(/^\+/,""); printf " %s", $0; next} {on=0} tolower($1)==".subckt" && tolower($2)==tolower(t) {on=1; for(i=3;i<=NF;i++) if ($i !~ /=/) printf " %s", $i}' "$1" | tr ' ' '\n' | grep . | sort | tr '\n' ' '; }
ndev_of() { awk -v t="$2" 'BEGIN{IGNORECASE=1; n=0} tolower($1)==".subckt" && tolower($2)==tolower(t) {on=1; next} on && tolower($1) ~ /^\.ends/ {on=0} on && $1 ~ /^[MmXxRrCcDdQq]/ {n++} END{print n}' "$1"; }

sp=$(ports_of "$cdl" "$top"); lp=$(ports_of "$spice" "$top")
[ -n "$sp" ] || die "subckt $top not found (or has no ports) in $cdl"
[ -n "$lp" ] || die "subckt $top not found (or has no ports) in $spice"
nd=$(ndev_of "$cdl" "$top")
echo "cell $top: schematic ports [$sp] devices $nd; layout ports [$lp]"

verdict() {  # $1 = netgen report; prints reasons, sets v_out=match|mismatch|error
    local rep=$1
    [ -s "$rep" ] || { echo "  no netgen report $rep"; v_out=error; return; }
    grep -n "Property errors\|property error\|do not match\|Netlists do not match\|Mismatch\|mismatch\|Top level cell failed pin matching\|pin lists.*altered\|Not checked\|disconnected" "$rep" | head -20 | sed 's/^/  report: /'
    local final; final=$(grep -A1 "^Final result" "$rep" | tr '\n' ' ')
    echo "  final: $final"
    if grep -q "Circuits match uniquely" <<<"$final" && grep -q "Cell pin lists are equivalent" "$rep" \
       && ! grep -qi "property errors\|do not match\|not checked\|failed pin matching\|altered to match" "$rep"; then
        v_out=match
    elif grep -qi "do not match\|property errors\|failed pin matching\|Netlists do not match\|mismatch" "$rep"; then
        v_out=mismatch
    else
        v_out=error
    fi
}

run_netgen() {  # lay.spice laytop sch.cdl schtop report
    echo "+ netgen -batch lvs \"$1 $2\" \"$3 $4\" $SETUP $5"
    (cd "$out" && netgen -batch lvs "$1 $2" "$3 $4" "$SETUP" "$5" > "$5.log" 2>&1) || echo "  netgen exit $?"
}

if [ "$nd" -gt 0 ]; then
    run_netgen "$spice" "$top" "$cdl" "$top" "$out/$top.out"
    verdict "$out/$top.out"; v=$v_out
else
    # device-less cell: own ports must be VDD VSS on both sides, then the harness
    v=match
    [ "$sp" = "VDD VSS " ] || { echo "  schematic ports [$sp] are not exactly VDD VSS"; v=mismatch; }
    [ "$lp" = "VDD VSS " ] || { echo "  extracted ports [$lp] are not exactly VDD VSS (shorted or missing rail?)"; v=mismatch; }
    [ -f "$gds" ] || die "device-less cell $top: the harness needs its GDS, not found: $gds (give --gds)"
    hg=$out/h.gds; hc=$out/h.cdl; ht=${top}_harness
    "$KPY" "$REPO/scripts/lvs_harness.py" "$gds" "$top" "$REPO/build/gds/$REF.gds" "$REF" "$REPO/cdl/$REF.cdl" "$hg" "$hc" \
        || die "harness build failed for $top"
    # the build's one extraction procedure (tcl/extract.tcl), LVS kind
    cat > "$out/ext.tcl" <<EOT
source $REPO/tcl/extract.tcl
gds read $hg
if {[catch {extract::cell $ht $out lvs} msg]} { puts "ERROR: \$msg" }
quit -noprompt
EOT
    rm -f "$out/$ht.lvs.spice"
    (cd "$out" && magic -dnull -noconsole -rcfile "$MAGICRC" ext.tcl > ext.log 2>&1)
    [ -s "$out/$ht.lvs.spice" ] || die "Magic extraction of harness failed: see $out/ext.log"
    echo "no devices in $top: comparing harness $REF | $top | $REF (Magic-extracted $out/$ht.lvs.spice)"
    run_netgen "$out/$ht.lvs.spice" "$ht" "$hc" "$ht" "$out/$ht.out"
    verdict "$out/$ht.out"; hv=$v_out
    [ "$v" = match ] && v=$hv
    [ "$hv" = error ] && v=error
fi

if [ $expect = 1 ]; then
    [ "$v" = mismatch ] && { echo "PASS: mismatch reported, as expected"; exit 0; }
    echo "FAIL: expected a mismatch, got: $v"; exit 1
fi
[ "$v" = match ] && { echo "PASS: $top netgen LVS: circuits match uniquely, no property errors"; exit 0; }
echo "FAIL: $top netgen LVS: $([ "$v" = mismatch ] && echo 'netlists do not match' || echo 'no clear verdict / tool error') (report in $out)"
exit 1
