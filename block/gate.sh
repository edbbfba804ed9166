#!/usr/bin/env bash
# The sehold block gate: place and route tests/cases/block/cdc_bank with
# OpenROAD, then rail check (and its damage tests), merge to GDS, kit DRC,
# kit LVS (and its damage test), OpenSTA on the extracted SPEF, and write the
# report build/block/cdc_bank/report.md. Each step's log is in that folder;
# the first failing step stops the gate and says why.
# Usage: bash block/gate.sh   (from the repository root, after `make`)
set -uo pipefail
cd "$(dirname "$0")/.."
# the kit files the block flow uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
tclsh tcl/kit.tcl require block || exit 2
: "${PDK_ROOT:?PDK_ROOT not set}"
KPY=${KPY:-/opt/eda/bin/python}
TOP=cdc_bank
NCH=40
OUT=build/block/$TOP
LIB_REAL=views/lib/sehold_tt_1p20V_27C.lib
# the flops of the block and the cells without timing: from the manifest (cells/cells.tcl)
FLOPS=$(tclsh tcl/manifest.tcl list -bench block | xargs)
UNTIMED=" $(tclsh tcl/manifest.tcl list -kind fill,tap | xargs) "
TECH_LEF=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LEFS="$TECH_LEF views/lef/sehold_tech.lef views/lef/sehold.lef"
DRC_MP=${BLOCK_DRC_MP:-2}

rm -rf "$OUT"; mkdir -p "$OUT"
T0=$(date +%s)
declare -A STEP_T
step() {   # step NAME command... : run, time, stop on failure
    local name=$1; shift
    local t=$(date +%s)
    echo "[block] $name"
    if ! "$@" > "$OUT/$name.log" 2>&1; then
        echo "[block] FAIL in step '$name' ($(( $(date +%s) - t )) s); last lines of $OUT/$name.log:"
        tail -n 25 "$OUT/$name.log" | sed 's/^/    /'
        exit 1
    fi
    STEP_T[$name]=$(( $(date +%s) - t ))
}

# ---- inputs: every flop, its netlist and the committed Liberty must exist.
# Nothing stands in for a missing piece (no buffer for a flop, no
# uncharacterised Liberty, no untimed black box): a gap stops the gate.
inputs() {
    local f m bad=0
    for f in $FLOPS; do
        grep -qx "$f" <<< "$macros" || { echo "flop $f is not a MACRO of views/lef/sehold.lef"; bad=1; }
        [ -r build/cdl/$f.cdl ] || { echo "flop $f has no netlist build/cdl/$f.cdl (run make)"; bad=1; }
    done
    [ -r "$LIB" ] || { echo "the committed Liberty $LIB is not readable"; return 1; }
    # every timed library cell in the Liberty (fill and tap carry no timing
    # arcs and are not judged here; sta.tcl still needs a Liberty cell for
    # every instance of its netlist)
    for m in $macros; do
        case $UNTIMED in *" $m "*) continue;; esac
        grep -q "cell *( *\"\?$m\"\? *)" "$LIB" || { echo "no Liberty cell for $m in $LIB"; bad=1; }
    done
    [ $bad = 0 ] || return 1
    echo "flops: $FLOPS; Liberty: $LIB has every library cell but fill/tap"
}
macros=$(awk '$1=="MACRO"{print $2}' views/lef/sehold.lef)
LIB=$LIB_REAL
VERILOG=tests/cases/block/$TOP.v
step inputs inputs
# the committed design must be what its generator writes
step design_matches_generator bash -c "tclsh tests/cases/block/gen_cdc_bank.tcl $NCH $OUT/gen.v && diff -u $VERILOG $OUT/gen.v"
echo "design $VERILOG" > "$OUT/inputs.txt"
echo "liberty $LIB" >> "$OUT/inputs.txt"

# ---- place and route
step flow block/run_flow.sh $TOP "$VERILOG" tests/cases/block/$TOP.sdc "$LIB" "$OUT/pnr"

# ---- every library cell is in the routed block
cover() {
    local miss=""
    for m in $macros; do grep -Eq "^ *- [^ ]+ $m \+ (SOURCE [A-Z]+ \+ )?(PLACED|FIXED)" "$OUT/pnr/$TOP.def" || miss="$miss $m"; done
    echo "library cells: $(wc -w <<< "$macros"); placed in $TOP: $(( $(wc -w <<< "$macros") - $(wc -w <<< "$miss") ))"
    [ -z "$miss" ] || { echo "cells of views/lef/sehold.lef not placed in the block:$miss"; return 1; }
}
step cell_coverage cover

# ---- rail check, and proof that it fails on a flipped row and a cell off its rail
rails() { SEHOLD_RC_LEFS="$LEFS" SEHOLD_RC_DEF=$1 openroad -no_init -no_splash -exit block/rail_check.tcl; }
step rail_check rails "$OUT/pnr/$TOP.def"
damage() {
    local mode=$1 d=$OUT/damaged_$1.def
    python3 block/damage_def.py "$mode" "$OUT/pnr/$TOP.def" "$d" || return 1
    if rails "$d"; then echo "rail check PASSED a damaged DEF ($mode): it cannot fail"; return 1; fi
    echo "rail check failed on the damaged DEF ($mode), as it must"
}
step rail_check_catches_flipped_row damage flip_row
step rail_check_catches_off_rail damage off_rail

# ---- merge, DRC, LVS
step merge_gds "$KPY" block/merge_gds.py "$OUT/pnr/$TOP.def" $TOP build/gds/sehold.gds block/sehold_block.map "$OUT/$TOP.gds" $LEFS
lvsnet() { cat $(for m in $macros; do echo build/cdl/$m.cdl; done) "$1" > "$2"; }
lvsnet "$OUT/pnr/$TOP.cdl" "$OUT/lvs_netlist.cdl"
step lvs "$KPY" block/signoff.py lvs "$OUT/$TOP.gds" $TOP "$OUT/lvs_netlist.cdl" "$OUT/lvs"
lvs_damage() {
    "$KPY" block/signoff.py lvs-mutate "$OUT/pnr/$TOP.cdl" "$OUT/mutated.cdl" || return 1
    lvsnet "$OUT/mutated.cdl" "$OUT/lvs_mutated_netlist.cdl"
    if "$KPY" block/signoff.py lvs "$OUT/$TOP.gds" $TOP "$OUT/lvs_mutated_netlist.cdl" "$OUT/lvs_mutated"; then
        echo "LVS PASSED a netlist with two outputs swapped: it cannot fail"; return 1
    fi
    echo "LVS failed on the mutated netlist, as it must"
}
step lvs_catches_swapped_nets lvs_damage
step drc "$KPY" block/signoff.py drc "$OUT/$TOP.gds" $TOP "$OUT/drc" "$DRC_MP"

# ---- timing
sta_run() {
    SEHOLD_LIB=$LIB SEHOLD_TOP=$TOP SEHOLD_NETLIST=$OUT/pnr/$TOP.v SEHOLD_SDC=tests/cases/block/$TOP.sdc \
    SEHOLD_SPEF=$OUT/pnr/$TOP.spef SEHOLD_STA_RPT=$OUT/sta.rpt sta -no_init -exit block/sta.tcl
}
step sta sta_run
# Limit cases of the STA check, built at test time from the undamaged run's
# own slacks (sta.rpt, unrounded): each must fail just past the limit (worst
# slack -5 ps) and pass just inside it (+5 ps), and the slack the damaged run
# reports must be within 1 ps of the intended one, or the construction is off
# and the step fails.
#   setup: the clock period moves the setup slack of every path 1:1 (posedge
#          flops only, single-cycle; the output delay is taken from the same
#          clock edge), so period = P0 - WNS0 + target.
#   hold:  set_clock_uncertainty -hold U replaces the SDC's uncertainty U0 in
#          every hold check, so U = U0 + WHS0 - target.
rptval() { awk -v k="$2" '$1==k{print $2; f=1} END{exit !f}' "$1" || { echo "no '$2' in $1"; return 1; }; }
sta_limit() {   # sta_limit setup|hold TARGET_PS
    local kind=$1 tps=$2 base=tests/cases/block/$TOP.sdc tag=${1}_${2}ps
    local sdc=$OUT/sta_$tag.sdc rpt=$OUT/sta_$tag.rpt log=$OUT/sta_$tag.log
    local t p0 ws0 wh0 u0 knob v st
    t=$(awk -v x="$tps" 'BEGIN{printf "%.6f", x/1000}')
    p0=$(rptval "$OUT/sta.rpt" clock_period_full_ns) || return 1
    ws0=$(rptval "$OUT/sta.rpt" setup_wns_full_ns) || return 1
    wh0=$(rptval "$OUT/sta.rpt" hold_wns_full_ns) || return 1
    if [ $kind = setup ]; then
        [ "$(grep -c -- '-period [0-9.]*' $base)" = 1 ] || { echo "$base: not exactly one '-period' to change"; return 1; }
        knob=$(awk -v p=$p0 -v w=$ws0 -v t=$t 'BEGIN{printf "%.6f", p - w + t}')
        sed "s/-period [0-9.]*/-period $knob/" $base > "$sdc"
        knob="period $knob ns (undamaged $p0 ns, worst setup slack $ws0 ns)"
    else
        # the SDC's one uncertainty, for setup and hold alike
        [ "$(grep -c '^ *set_clock_uncertainty' $base)" = 1 ] || { echo "$base: not exactly one set_clock_uncertainty"; return 1; }
        u0=$(awk '$1=="set_clock_uncertainty"{ if ($2 !~ /^[0-9.]+$/) exit 1; print $2 }' $base) \
            || { echo "$base: set_clock_uncertainty has options (-setup/-hold): the construction assumes one plain value"; return 1; }
        knob=$(awk -v u=$u0 -v w=$wh0 -v t=$t 'BEGIN{printf "%.6f", u + w - t}')
        { cat $base; echo "set_clock_uncertainty -hold $knob [get_clocks clk]"; } > "$sdc"
        knob="hold uncertainty $knob ns (undamaged $u0 ns, worst hold slack $wh0 ns)"
    fi
    rm -f "$rpt"
    SEHOLD_LIB=$LIB SEHOLD_TOP=$TOP SEHOLD_NETLIST=$OUT/pnr/$TOP.v SEHOLD_SDC=$sdc \
        SEHOLD_SPEF=$OUT/pnr/$TOP.spef SEHOLD_STA_RPT=$rpt sta -no_init -exit block/sta.tcl > "$log" 2>&1
    st=$?
    v=$(rptval "$rpt" ${kind}_wns_full_ns) || { tail -5 "$log"; return 1; }
    local line="$kind ${tps} ps: $knob -> worst $kind slack $v ns (setup $(rptval "$rpt" setup_wns_full_ns), hold $(rptval "$rpt" hold_wns_full_ns))"
    echo "$line"
    if ! awk -v v=$v -v t=$t 'BEGIN{d = v - t; if (d < 0) d = -d; exit !(d <= 0.001)}'; then
        echo "FAIL: the reported $kind slack $v ns is not within 1 ps of the intended $t ns: the construction is off"; return 1
    fi
    if [ $tps -lt 0 ]; then
        [ $st != 0 ] || { echo "FAIL: STA PASSED with worst $kind slack $v ns: it cannot fail"; return 1; }
        grep -q "sta.tcl: FAIL: $kind violated" "$log" || { echo "FAIL: STA failed, but not for '$kind violated':"; grep FAIL "$log"; return 1; }
        echo "STA failed, as it must: $(grep 'sta.tcl: FAIL' "$log")"
        echo "$line: fails (as it must)" >> "$OUT/sta_limits.txt"
    else
        [ $st = 0 ] && grep -q '^sta.tcl: PASS' "$log" || { echo "FAIL: STA did not pass just inside the $kind limit:"; grep FAIL "$log"; return 1; }
        echo "STA passed, as it must"
        echo "$line: passes (as it must)" >> "$OUT/sta_limits.txt"
    fi
}
rm -f "$OUT/sta_limits.txt"
step sta_setup_just_past sta_limit setup -5
step sta_setup_just_inside sta_limit setup 5
step sta_hold_just_past sta_limit hold -5
step sta_hold_just_inside sta_limit hold 5
sed 's/^/    /' "$OUT/sta_limits.txt"

# ---- report
T=$(( $(date +%s) - T0 ))
{ for k in "${!STEP_T[@]}"; do echo "step_s $k ${STEP_T[$k]}"; done; echo "total_s $T"; } > "$OUT/times.txt"
step report tclsh block/report.tcl "$OUT" "$OUT/report.md"
echo "[block] PASS: $TOP placed, routed, rail-checked, DRC and LVS clean, timing met ($T s)"
