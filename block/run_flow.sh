#!/usr/bin/env bash
# Run the OpenROAD block flow. Usage: block/run_flow.sh TOP VERILOG SDC LIB OUTDIR
set -euo pipefail
# the kit files the flow uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
tclsh "$(dirname "$0")/../tcl/kit.tcl" require block_flow || exit 2
[ $# -eq 5 ] || { echo "usage: run_flow.sh TOP VERILOG SDC LIB OUTDIR" >&2; exit 1; }
export SEHOLD_TOP=$1 SEHOLD_VERILOG=$2 SEHOLD_SDC=$3 SEHOLD_LIB=$4 SEHOLD_OUT=$5
export SEHOLD_KIT_TECH_LEF=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SEHOLD_LEF="views/lef/sehold_tech.lef views/lef/sehold.lef"
export SEHOLD_RCX=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
cells=$(grep '^MACRO' views/lef/sehold.lef | awk '{print $2}')
cdl=""
for c in $cells; do
    [ -r build/cdl/$c.cdl ] || { echo "run_flow.sh: missing CDL build/cdl/$c.cdl for LEF macro $c" >&2; exit 1; }
    cdl="$cdl build/cdl/$c.cdl"
done
export SEHOLD_CDL="${cdl# }"
mkdir -p "$SEHOLD_OUT"
openroad -no_init -no_splash -exit block/flow.tcl 2>&1 | tee "$SEHOLD_OUT/flow.log"
[ "${PIPESTATUS[0]}" -eq 0 ] || { echo "run_flow.sh: OpenROAD flow failed, see $SEHOLD_OUT/flow.log" >&2; exit 1; }
