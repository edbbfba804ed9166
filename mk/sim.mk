# LVS and simulation checks (the same lines the gate runs; see tests/gate.d/cells.list, the lines
# per cell generated from the manifest, and tests/gate.d/lvs.list, sim.list).
#   make gate-lines   regenerate tests/gate.d/cells.list from cells/cells.tcl (commit it)
.PHONY: lvs sim gate-lines
lvs: all
	GATE_ONLY='lvs_' bash tests/gate.sh
sim: all
	GATE_ONLY='sim_' bash tests/gate.sh
gate-lines:
	tclsh tests/gate_cells.tcl --write
