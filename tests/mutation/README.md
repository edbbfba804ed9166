# Mutation tests

A check that has never failed proves nothing. Each line of
`tests/gate.d/mutation.list` damages a copy of the built library at test time
(under `build/mutation/<test>/`, never committed), runs one of the gate's
checks on the damaged copy and on the undamaged cell in the same run, and
passes only if the check fails on the damage **for the right reason** (the
named rule, net, pin or ring) and passes on the original.

    make mutation                              # the mutation lines of the gate
    make mutation MUT_CELLS="sehold_buf_x2"    # restrict the damaged cells
    make mutation-report                       # same on 2 cores -> reports/mutation.md (measured times)
    bash tests/mutation/m3_cut.sh              # one test alone; logs in build/mutation/m3_cut/

Cells: every registered cell (`tcl/manifest.tcl list`) that the damage applies
to; each test prints the cells it skipped and why (e.g. a fill cell has no
gate). A test with nothing to damage fails.

| line | damage (`scripts/mutate.py`) | check | right reason asserted |
|---|---|---|---|
| mut1_drc_spacing_cut | `spacing`: one Metal1 polygon (never a rail) and, in a second copy, one GatPoly polygon moved towards its nearest neighbour to 0.12 um (rule 0.18). All copies and all undamaged cells in ONE GDS, ONE DRC run | `scripts/drc_check.py` (kit run_drc.py --no_density), judged by `drc_judge.py` from the lyrdb | `M1.b` / `Gat.b` marker touching each damage box; zero violations on every undamaged cell |
| mut2_lvs_only_contact_removed | `contact`: the only contact of a gate bar erased (gate floats) | `scripts/lvs_klayout.py`; Magic re-extraction (`extract.sh`) + `scripts/lvs_netgen.sh` | lvsdb `net mismatch ... schematic <net>`; netgen `Net: <net>` among the mismatched nets (net = the pin label on that Metal1) |
| mut3_lvs_sim_inner_node_cut | `cut`: the first unlabelled Metal1 net from a drain to gates cut between the contacts (buffer stage link, tie X node, flop slave node S) | both LVS flows as above; `sim/run_sim.tcl CELL tt --pex` on the re-extracted C netlist, or for clocked cells `bench/ff/func.tcl CELL tt --netlist ... --expect-fail` | an inner (non-port) schematic net named by both LVS; a `FAIL vector` line / Q mismatching cycles vs the Verilog model |
| mut4_lef_pin_moved | `lefpin`: a pin's RECTs shifted 0.30 um (off a 0.26 um strip; a rail RECT leaves the cell). Pass k moves pin k of every cell: every pin of every cell each run | `scripts/lef_vs_layout.py` | `FAIL <cell> <pin> off-shape` for exactly the moved pin |
| mut5_liberty_checked_delay_halved | `libdelay --all`: in a copy of the tt 27 C Liberty, the value resim checks (first cell_rise table, mid point [3][3]) halved in every cell that has a delay table | `char/resim.tcl -lib` (run from a private root, see m5_liberty.sh) | `FAIL <cell> cell_rise` for each halved cell, `ok` for the untouched ones; undamaged Liberty: all within 10 % |
| mut7_sync_d_clk_swapped | every cell with ports D and CLK: `swapnets` in a copy of the CDL (schematic side) and `swaplabels` in a copy of the GDS (layout side, re-extracted) | both LVS flows on both sides; `bench/ff/func.tcl --expect-fail` on the label-swapped re-extraction | KLayout: a pin/net pair layout CLK / schematic D (`lvsdb_names.py`: the deck says "don't match" but its cross reference pairs the swapped nets by topology); netgen: pin rows D/CLK marked `**Mismatch**`; func: Q mismatching cycles |
| mut6_ring_gap | `ringgap`: a 0.30 um slot cut through the mid-cell ptap, then ntap, segment | `scripts/ring_check.py` | `FAIL <cell> <ptap/ntap> open` (or `split` for solid tap diffusion) |

Mutation 7 runs on every cell with D and CLK ports: the synchronisers enter
it as they are registered (at the time of writing only sehold_acff_x1 was).

A finding of mutation 3: on sehold_acff_x1 the inner-node cut separates the
drain of the slave keeper PMOS (MP_I4, S pull-up) from node S. Both LVS flows
name net S, but the flop functional check at a constant 200 MHz clock did not
see it (0 of 51 cycles wrong): S is still written through the NMOS pass gate
and holds its level dynamically for half a period. bench/ff/func.tcl then
gained stretched clock phases (retention); with it the cut is caught (Q wrong
on a held cycle).

Limit of the Liberty check, shown by hand with `mutate.py libdelay`: resim.tcl
re-simulates one point per cell (cell_rise [3][3]) of the tt 27 C file only.
Halving `cell_fall[3][3]` of sehold_inv_x1, or `cell_rise[0][0]` of
sehold_buf_x2, is NOT caught (resim passes). Mutation 5 therefore halves the
point the check samples; it proves that the check can fail, not that the
whole Liberty is verified.

Where a check does not apply: removing a gate contact breaks no kit DRC rule,
so mutation 2 has no DRC part; a gap in a guard ring wider than Act.b (0.21 um)
is DRC-clean and leaves the netlist unchanged (the ring is still tied to its
rail through the rail contacts), so only the ring check can see it (shown by
hand: `drc_check.py` reports 0 violations and `lvs_klayout.py` matches on
`mutate.py ringgap` copies of inv_x1 and buf_x2).

## Damage of your own, by hand

    /opt/eda/bin/python scripts/mutate.py            # lists the damages
    /opt/eda/bin/python scripts/mutate.py contact build/gds/sehold_inv_x1.gds sehold_inv_x1 /tmp/d.gds
    /opt/eda/bin/python scripts/drc_check.py /tmp/d.gds sehold_inv_x1 /tmp/drc [--expect M1.b]
    /opt/eda/bin/python scripts/lvs_klayout.py --layout=/tmp/d.gds --netlist=build/cdl/sehold_inv_x1.cdl --topcell=sehold_inv_x1 --run_dir=/tmp/lk
    bash tests/mutation/extract.sh /tmp/d.gds sehold_inv_x1 /tmp/x      # Magic: lvs + C-extracted netlists
    bash scripts/lvs_netgen.sh --spice /tmp/x/sehold_inv_x1.lvs.spice --cdl build/cdl/sehold_inv_x1.cdl --top sehold_inv_x1 --out /tmp/ln
    tclsh sim/run_sim.tcl sehold_inv_x1 tt --pex /tmp/x/sehold_inv_x1.pex.spice
    /opt/eda/bin/python scripts/ring_check.py /tmp/d.gds sehold_inv_x1
    /opt/eda/bin/python scripts/lef_vs_layout.py MY.lef build/gds/sehold.gds [cell...]

Each check exits 0 on pass, 1 on a fault it names, 2 on bad input.
