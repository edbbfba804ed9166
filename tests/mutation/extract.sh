#!/usr/bin/env bash
# Magic re-extraction of any GDS with the build's extraction commands:
#   tests/mutation/extract.sh X.gds TOP OUTDIR  ->  OUTDIR/TOP.lvs.spice (netgen LVS)
#                                                   OUTDIR/TOP.pex.spice (C-extracted, simulation)
# then e.g.  bash scripts/lvs_netgen.sh --spice OUTDIR/TOP.lvs.spice --cdl build/cdl/TOP.cdl --top TOP
#            tclsh sim/run_sim.tcl TOP tt --pex OUTDIR/TOP.pex.spice
set -u
# the kit files Magic uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
tclsh "$(dirname "$0")/../../tcl/kit.tcl" require extract || exit 2
[ $# = 3 ] || { echo "usage: extract.sh X.gds TOP OUTDIR"; exit 2; }
[ -f "$1" ] || { echo "extract.sh: GDS '$1' not found"; exit 2; }
mkdir -p "$3"
MUT_GDS=$1 MUT_CELL=$2 MUT_OUT=$3 magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$(dirname "$0")/extract.tcl" > "$3/$2.extract.log" 2>&1
if [ -s "$3/$2.lvs.spice" ] && [ -s "$3/$2.pex.spice" ] && ! grep -q '^ERROR' "$3/$2.extract.log"; then
    echo "wrote $3/$2.lvs.spice $3/$2.pex.spice"
else
    grep '^ERROR' "$3/$2.extract.log"; echo "extract.sh: extraction of $2 from $1 failed (see $3/$2.extract.log)"; exit 1
fi
