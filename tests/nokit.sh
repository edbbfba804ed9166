#!/usr/bin/env bash
# nokit: every entry point that needs the IHP SG13G2 kit, run the way the gate
# or the README runs it, must stop with exit 2 before it writes anything and
# name what is missing (issue 12). The kit files of each tool are listed once,
# in tcl/kit.tcl; the file named below is one the tool surely opens, stated
# here on its own so that the test does not read the table it checks.
#
#   bash tests/nokit.sh TOOL empty   PDK_ROOT is a fresh empty folder: the message must be
#                                    "kit file missing: <that folder>/ihp-sg13g2/<file>"
#   bash tests/nokit.sh TOOL blank   PDK_ROOT="" : "PDK_ROOT is set but empty"
#   bash tests/nokit.sh TOOL unset   no PDK_ROOT : "PDK_ROOT is not set"
#   TOOL: build drc lvs_klayout lvs_netgen extract char resim sim ff_bench meta
#         block xcheck xor_kit doc_example, or all
# Outputs the commands are told to write go to a fresh temporary folder, which
# must still hold nothing afterwards (no stamp, GDS, run folder or result file).
# The build runs its Makefile cell rule with B=<temporary folder>, so build/ is
# not touched. With no PDK_ROOT at all, make uses its documented default
# (/opt/pdk, Makefile): the build has no "unset" case.
set -u
cd "$(dirname "$0")/.."
KPY=${KPY:-/opt/eda/bin/python}
C=sehold_inv_x1
FF=sehold_acff_x1
LIB=views/lib/sehold_tt_1p20V_27C.lib
ALL="build drc lvs_klayout lvs_netgen extract char resim sim ff_bench meta block xcheck xor_kit doc_example"
tool=${1:-}; mode=${2:-}
case "$mode" in empty|blank|unset) ;; *) echo "usage: bash tests/nokit.sh TOOL|all empty|blank|unset" >&2; exit 2 ;; esac
nbad=0; nok=0

# the file the message must name, relative to $PDK_ROOT/ihp-sg13g2: the first
# kit file of the tool's entry in the one table (tcl/kit.tcl)
want_file() {
    local kt=$1
    case $1 in ff_bench|meta) kt=bench ;; esac
    case " $ALL " in *" $1 "*) ;; *) return 1 ;; esac
    PDK_ROOT=/KIT tclsh tcl/kit.tcl files "$kt" | sed -n 1p | sed 's|^/KIT/ihp-sg13g2/||'
}

# the commands of TOOL, one a line, with $T (temporary outputs) filled in
commands() {
    case $1 in
        build)       echo "env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory B=$T/b $T/b/stamp/$C.stamp" ;;
        drc)         echo "$KPY scripts/drc_check.py build/gds/$C.gds $C $T/drc" ;;
        lvs_klayout) echo "$KPY scripts/lvs_klayout.py --layout=build/gds/$C.gds --netlist=build/cdl/$C.cdl --topcell=$C --run_dir=$T/lvs" ;;
        lvs_netgen)  echo "bash scripts/lvs_netgen.sh --spice build/spice/$C.lvs.spice --cdl build/cdl/$C.cdl --top $C --out $T/lvs"
                     echo "bash scripts/lvs_netgen.sh --spice build/spice/sehold_fill_1.lvs.spice --cdl build/cdl/sehold_fill_1.cdl --top sehold_fill_1 --out $T/lvs_fill" ;;
        extract)     echo "bash tests/mutation/extract.sh build/gds/$C.gds $C $T/ext" ;;
        char)        echo "tclsh char/char.tcl -cell $C -corner tt_1p20V_27C -work $T/work -out $T/frag/$C.frag" ;;
        resim)       echo "tclsh char/resim.tcl -cells $C" ;;
        sim)         echo "tclsh sim/run_sim.tcl $C tt --out $T/sim" ;;
        ff_bench)    echo "tclsh bench/ff/func.tcl $FF tt"
                     echo "tclsh bench/ff/ff.tcl $FF $T/ff/$FF.txt" ;;
        meta)        echo "tclsh bench/meta/gate.tcl remeasure $FF tt 27"
                     echo "tclsh bench/meta/meta.tcl $FF tt 27 rise $T/meta/case.txt" ;;
        block)       echo "bash block/gate.sh"
                     echo "bash block/run_flow.sh cdc_bank tests/cases/block/cdc_bank.v tests/cases/block/cdc_bank.sdc $LIB $T/pnr" ;;
        xcheck)      echo "tclsh xcheck/xcheck.tcl -lib $LIB" ;;
        xor_kit)     echo "$KPY scripts/xor_kit.py build/gds/sehold.gds" ;;
        doc_example) echo "bash block/doc_example.sh" ;;
    esac
}

one() {  # one TOOL
    local t=$1 rel want cmd out rc d
    rel=$(want_file "$t") || { echo "FAIL unknown tool '$t' (known: $ALL)"; nbad=$((nbad+1)); return; }
    if [ "$mode" = unset ] && [ "$t" = build ]; then
        # make has a documented default (Makefile: PDK_ROOT ?= /opt/pdk): with
        # PDK_ROOT unset the build must use exactly that
        local p; p=$(env -u PDK_ROOT -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -s \
                     --eval 'nokit-print-pdk: ; @echo $(PDK_ROOT)' nokit-print-pdk)
        if [ "$p" = /opt/pdk ]; then echo "ok   build unset: make uses its documented default PDK_ROOT=/opt/pdk"; nok=$((nok+1))
        else echo "FAIL build unset: make's PDK_ROOT is '$p', not the documented /opt/pdk"; nbad=$((nbad+1)); fi
        return
    fi
    T=$(mktemp -d); d=$(mktemp -d)
    case $mode in
        empty) want="kit file missing: $d/ihp-sg13g2/$rel" ;;
        blank) want="PDK_ROOT is set but empty" ;;
        unset) want="PDK_ROOT is not set" ;;
    esac
    while IFS= read -r cmd; do
        case $mode in
            empty) out=$(env PDK_ROOT="$d" $cmd 2>&1); rc=$? ;;
            blank) out=$(env PDK_ROOT= $cmd 2>&1); rc=$? ;;
            unset) out=$(env -u PDK_ROOT $cmd 2>&1); rc=$? ;;
        esac
        printf '%s\n' "+ $cmd" "$out" | sed 's/^/    /'
        local why=""
        [ "$rc" = 2 ] || why="exit $rc, expected 2"
        printf '%s\n' "$out" | grep -qF "$want" || why="${why:+$why; }no '$want' in the message"
        # nothing may be written: the temporary output folder stays empty, the empty kit folder too
        local left; left=$(find "$T" "$d" -mindepth 1 2>/dev/null | head -5)
        [ -z "$left" ] || why="${why:+$why; }left behind: $(echo $left)"
        if [ -z "$why" ]; then echo "ok   $t $mode: exit 2, '$want'"; nok=$((nok+1))
        else echo "FAIL $t $mode: $cmd: $why"; nbad=$((nbad+1)); fi
    done < <(commands "$t")
    rm -rf "$T" "$d"
}

if [ "$tool" = all ]; then for t in $ALL; do one "$t"; done; else one "$tool"; fi
echo "nokit $tool $mode: $nok ok, $nbad failed"
[ $nok -gt 0 ] && [ $nbad = 0 ]
