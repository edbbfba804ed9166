#!/usr/bin/env bash
# Fails if a registered cell (tcl/list_cells.tcl) lacks its LVS or simulation gate lines.
cd "$(dirname "$0")/.."
bad=0
for c in $(tclsh tcl/list_cells.tcl); do
    for k in lvs_klayout lvs_netgen; do
        grep -q "^${k}_$c|" tests/gate.d/lvs.list || { echo "missing gate line ${k}_$c in tests/gate.d/lvs.list"; bad=1; }
    done
    # combinational cells: sim/run_sim.py (sim.list); clocked cells (a CLK
    # pin in their CDL): the flop functional check bench/ff/func.tcl (ff.list)
    if grep -qiE '^\.subckt +'"$c"' .*\bCLK\b' "cdl/$c.cdl"; then
        for k in tt ss; do
            grep -q "^ff_func_${k}_$c|" tests/gate.d/ff.list || { echo "missing gate line ff_func_${k}_$c in tests/gate.d/ff.list"; bad=1; }
        done
        # every stage-1 keeper the CDL declares (*.KEEPER stage=1) is cut in a gate line
        nk=$(tclsh bench/ff/plant_keeper.tcl --list "$c" 1) || { echo "$c: no keeper declared in cdl/$c.cdl"; bad=1; }
        for n in $nk; do
            grep -q "^ff_keeper_cut_${c}_$n|" tests/gate.d/ff.list || { echo "missing gate line ff_keeper_cut_${c}_$n in tests/gate.d/ff.list"; bad=1; }
        done
    else
        for k in tt ss; do
            grep -q "^sim_${k}_$c|" tests/gate.d/sim.list || { echo "missing gate line sim_${k}_$c in tests/gate.d/sim.list"; bad=1; }
        done
    fi
done
[ $bad = 0 ] && echo "PASS: every cell has KLayout LVS, netgen LVS and tt/ss simulation (or flop functional and stage-1 keeper-cut) gate lines"
exit $bad
