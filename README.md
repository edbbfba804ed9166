# sehold

Synchroniser and reset-cell library for the IHP SG13G2 130 nm open process
kit, built in Tcl on Magic's device generators. Every cell carries its own
ptap1/ntap1 guard rings on a 5.04 µm (12-track) template with a 0.48 µm site.

## The two commands

On a fresh machine of this kind (Magic, netgen, KLayout, ngspice, OpenROAD,
Yosys, Icarus, the kit in `$PDK_ROOT=/opt/pdk`):

    make            # builds the library (all cells, GDS, LEF, netlists)
    make test       # runs the gate; prints "N passed, N failed"

`make -j$(nproc)` parallelises the build; the gate runs its checks in
parallel on all cores (`GATE_JOBS=n` to change). `.ci/run` runs these two
commands after installing and checking what they need (below). Where a tool
the brief names was not served here the nearest one is noted below.

### Goals, release and CI

    make unmet            # reports/unmet.md: every goal of spec/goals.tcl not met and every
                          # item of the brief not built (reports/goals.md: every goal and
                          # item with its status), printed
    make release TAG=vX   # regenerates the list; refuses (exit 1, printing its rows) while
                          # it holds a row; else tags HEAD (git tag)

`spec/goals.tcl` is the spec: one entry per figure, with its goal (absolute,
or relative to a kit cell's figure in the same report) and the report, row
and column it is measured in; `spec/judge.tcl` reads the figures from the
reports (a figure it cannot find is "not measured", a row it cannot parse an
error). Neither target simulates anything: rerun the report targets first.

The spec also declares every **item** the brief asks to exist, each with the
evidence that proves it built (`item ID {kind .. what .. evidence {..}}`; the
evidence types in `spec/evidence.tcl`): every cell (Release 1 from
`cells/cells.tcl`, and the reset synchronisers, reset filter, DICE-ACFF flop
and sync2 still to come, with their pins, kind and site height), its views
(Liberty at every corner with the entries of its kind, Verilog with specify,
datasheet), metastability rows of every synchroniser, the reports (power
versus activity, critical charge, shmoo maps, spacing, the mixed block), the
planted faults CI must catch, the double-height SITE, the spacing rule and the
CI check that the committed Liberty is current. The evidence is what a user
would look for: the cell in `cells/cells.tcl`, `cdl/`, `views/lef/sehold.lef`
(pins, site height), every `views/lib` file; gate lines of its own in
`tests/gate.d/` (both LVS flows, function at tt and ss; a planted fault's line
must carry `--expect-fail`/`--expect-mismatch`); the block's design; a report
that names the make target that wrote it and holds the rows asked for. An
item is built only when every piece holds: no key can set its status. Every
item not built is a row of `reports/unmet.md` naming the evidence missing,
counted by kind above the tables; the brief's options (BCDMR-ACFF, MTBF in
the Liberty) are listed below them and do not hold a release.

`.ci/run` stands on its own: `apt-get update`, then `apt-get install -y
--no-upgrade make git tcl tcllib python3 bash coreutils findutils grep sed mawk
diffutils util-linux`; it checks, and never installs, the preinstalled tools
(magic, netgen, klayout, ngspice, openroad, sta, yosys, iverilog, vvp) and the
kit in `$PDK_ROOT/ihp-sg13g2`, naming a missing one and exiting 1; it runs
`/opt/eda/bin/python -m pip install klayout` for the interpreter the KLayout
scripts use (a no-op when present); then `make -j$(nproc)`, `make test`, prints
the goals not met (`make unmet`, which never fails CI) and ends with the
gate's `N passed, N failed` line. `.ci/run setup` runs the install and checks
alone.

## Layout of the repository

| path | what |
|---|---|
| `tcl/template.tcl` | the template: every constant (rails, rings, wells, device rows) and the layout procedures |
| `cells/cells.tcl` | **the cell manifest**: every cell declared once (kind, builder and parameters, pins with direction and role, function, latency, reset, drive, kit counterpart, the benches that apply); every cell list, Make variable, bench, characteriser branch, report and per-cell gate line asks it (`tcl/manifest.tcl`; Python: `scripts/manifest.py` reading the JSON export `build/manifest.json`). Adding a cell: `docs/adding-a-cell.md` |
| `cells/*.tcl` | one short layout source per cell family (`cells/ff_styles.tcl`: each flop style's placement as one dict) |
| `tcl/corners.tcl` | the one corner table (processes, supplies, Liberty and calibration corners, the gate's check temperatures) |
| `tcl/build.tcl` | Magic batch entry: builds one cell, writes GDS, LEF, extracted netlists |
| `tcl/kit.tcl` | the one table of which kit files each tool opens, and the check every entry point runs first |
| `tcl/extract.tcl` | the one Magic extraction (`extract::cell CELL OUTDIR {lvs pex}`): the build, the re-extraction of a GDS (`tests/mutation/extract.sh`) and the kit reference cells (`tcl/kit_extract.tcl`, one folder `build/kit/`, rule in `mk/kit.mk`) |
| `tcl/spice.tcl` | the one netlist preparation (`spice::prep`: continuations, `pre_layout=0`, `.subckt` wrapping of a kit deck) and ngspice runner (`spice::run`, `spice::start`/`spice::wait`, `spice::batch`) of the characteriser and the benches (not of `xcheck/`, which stays independent) |
| `tcl/icarus.tcl` | the one Icarus runner (`icarus::run`: `iverilog -g2012` with `views/verilog` on the include path, then `vvp`) |
| `tcl/lef.tcl`, `scripts/lefinfo.py` | the one LEF reader of each language (`scripts/readers_agree.py`: both read the same, a gate line) |
| `tech/sehold_values.json`, `tcl/kitrules.tcl`, `scripts/kitlayers.py` | the one table of GDS layers (from the kit's `sg13g2.lyp`, by the kit's layer names) and rule values (from the kit's rule-value JSON, by its keys; values the kit lacks stated with their source), with its Tcl and Python readers |
| `cdl/<cell>.cdl` | hand-written schematics (never derived from layout) |
| `views/lef/` | `sehold_tech.lef` (SITE) and `sehold.lef` (all macros), regenerated by `make`, committed |
| `views/verilog/sehold.v` | functional models with specify blocks; they include `sehold_specify.vh` (their specify numbers, generated by `make verilog-delays`) and `sehold_checks.vh` (the flops' behavioural timing checks) from the same folder: compile with `-I views/verilog` |
| `scripts/` | checks (DRC, LVS, XOR, LEF-vs-layout, rings), usable by hand on any file |
| `sim/` | the simulation gate per cell (`run_sim.tcl`: ngspice on the extracted netlist against the Verilog model) and its limit cases (`limits.tcl`) |
| `tests/gate.sh`, `tests/gate.d/*.list` | the gate: one check per line; `tests/gate.d/cells.list` holds the lines per cell, generated from the manifest by `make gate-lines` (`tests/gate_cells.tcl`; the gate checks it is current) |
| `spec/` | `goals.tcl` (the goals and the brief's items), `judge.tcl` (`make unmet`), `evidence.tcl` (what proves an item built), `release.tcl` (`make release`), their gate checks (`selftest.tcl`, `itemtest.tcl` with `testlib.tcl`, `gate.tcl`) |
| `docs/` | `template.md` (the template and why), other notes |
| `reports/` | short generated reports, each naming the make target that made it |

Build outputs (never committed) land in `build/`: `build/gds/<cell>.gds`,
`build/gds/sehold.gds`, `build/cdl/<cell>.cdl`, `build/lef/<cell>.lef`,
`build/spice/<cell>.lvs.spice` (Magic extraction for netgen) and
`build/spice/<cell>.pex.spice` (Magic C-extracted netlist for simulation).

## Cells

Release 1: `sehold_inv_x1/_x2/_x4`, `sehold_buf_x2/_x8`, `sehold_tiehi`,
`sehold_tielo`, `sehold_fill_1/_2/_4`, `sehold_tap`; the flip-flops
`sehold_acff_x1` (single-phase adaptive-coupling, no clock buffer) and
`sehold_tgff_x1` (transmission-gate master-slave), and the synchronisers
`sehold_sync2_acff`, `sehold_sync3_acff`, `sehold_sync2_tgff`,
`sehold_sync3_tgff` (two or three stages in one cell, first stage widened for
fast resolution). Circuits, placement and widths: `docs/flops.md`.

The synchronisers join their stages' clock columns on Metal3 (a short bar,
LEF OBS on Metal3); every other cell uses Metal1 and Metal2 only. Cell
wiring is found by `tcl/route.tcl` at build time; the ACFF synchronisers take
the longest (several minutes each; `make -j` builds cells in parallel).

A bad cell specification stops the build with an error that names the
parameter (`tests/bad_input.sh` shows each case); a failed build leaves the
previous good output untouched.

## Checks, by hand

All run from the repository root after `make`.

    # kit KLayout DRC (--no_density) judged from the lyrdb, on any GDS
    /opt/eda/bin/python scripts/drc_check.py X.gds TOP RUN_DIR [--expect RULE]
    # the abutment array used by the gate
    /opt/eda/bin/python scripts/drc_layout.py build/drc/drc_test.gds build/gds/sehold.gds views/lef/sehold.lef

Layout checks (any GDS/LEF; exit 1 and "FAIL <cell> <what> <reason>" lines on a fault):

    /opt/eda/bin/python scripts/xor_kit.py build/gds/sehold.gds [cell...]      # no cell equals a kit cell (Activ/GatPoly/Metal1 XOR)
    /opt/eda/bin/python scripts/lef_vs_layout.py views/lef/sehold.lef build/gds/sehold.gds [cell...]  # LEF pins on layout pin shapes, SIZE, SITE
    /opt/eda/bin/python scripts/ring_check.py build/gds/sehold.gds [cell...]   # ptap/ntap rings: one closed loop around their devices

LVS and simulation (run by `make test`; alone: `make lvs`, `make sim`):

    scripts/lvs_klayout.py CELL            kit KLayout LVS (judged from log + lvsdb)
    scripts/lvs_klayout.py --layout=X.gds --netlist=X.cdl --topcell=TOP [--run_dir=D] [--expect-mismatch]
    scripts/lvs_netgen.sh CELL             Magic extraction + netgen (fails on property errors)
    scripts/lvs_netgen.sh --spice X.spice --cdl X.cdl --top TOP [--gds X.gds] [--out D] [--expect-mismatch]
    sim/run_sim.tcl CELL tt|ss [--pex F] [--verilog F]  extracted netlist vs views/verilog/sehold.v
    scripts/tap_conn.py X.gds TOP          wells/taps on the right rails

Fill and tap cells have no devices, and the kit's KLayout deck purges
device-less circuits, so both LVS flows check them between two
`sehold_inv_x1` (`scripts/lvs_harness.py`).

Reports:

    make report-cells   # reports/cells.md: FO4 delay, Cin, tie level/drive beside the kit cells (mos_tt, 1.2 V, 27 C)
    make pictures       # build/pictures/<cell>.png, KLayout render with the kit colours

### Mutation tests

Each check of the gate is also run on damaged copies made at test time in
`build/mutation/` (`scripts/mutate.py`); a mutation test passes only if the
check fails on the damage for the named reason (rule, net, pin, ring) and
passes on the undamaged cell in the same run (`tests/mutation/README.md`).

    make mutation                              # the seven mut* gate lines
    make mutation MUT_CELLS="sehold_buf_x2"    # restrict the damaged cells
    make mutation-report                       # on 2 cores -> reports/mutation.md (measured times)

Every limit the gate judges (a tolerance, a rule value, a level, a slack)
also has cases made at test time just past it, which must fail, and just
inside it, which must pass: `tests/limits.md` lists each limit, where its
value lives and the gate line that pins it.

Storage loops: the flop check (`bench/ff/func.tcl`) stops the clock for
200 us in both phases of eight cycles and holds D at the complement of the
stored value meanwhile, so a latch that holds only on its capacitance flips at
ss 1.08 V 125 C. Each flop latch and each synchroniser's stage-1 master and
slave declare their keeper in the CDL (`*.KEEPER stage=1 NODE DEVICES`);
`bench/ff/plant_keeper.tcl` cuts it in a copy of the extracted netlist (the
devices found by matching the CDL against the extraction,
`bench/ff/netmap.tcl`), and the `ff_keeper_cut_*` lines require the check to
fail on it:

    tclsh bench/ff/plant_keeper.tcl --list sehold_sync2_tgff 1     # M1 S1
    tclsh bench/ff/plant_keeper.tcl sehold_sync2_tgff M1 build/spice/sehold_sync2_tgff.pex.spice /tmp/cut.spice
    tclsh bench/ff/func.tcl sehold_sync2_tgff ss --netlist /tmp/cut.spice --expect-fail

Damage of your own, any file:

    /opt/eda/bin/python scripts/mutate.py      # spacing, contact, cut, ringgap, swaplabels, swapnets, libdelay, lefpin, drcpack
    bash tests/mutation/extract.sh X.gds TOP DIR     # Magic re-extraction -> DIR/TOP.lvs.spice, DIR/TOP.pex.spice
    tclsh bench/ff/func.tcl TOP tt --netlist DIR/TOP.pex.spice [--expect-fail]
    tclsh char/resim.tcl -lib X.lib [-cells "a b"]

### Liberty, datasheets (heavy: not in the gate; the gate re-measures every cell with xcheck)

    make -j8 lib        # characterise all cells at 7 corners -> views/lib/sehold_<corner>.lib (ngspice; prints wall time)
    make -j8 lib-hold   # re-run only the hold searches of the clocked cells into the committed Liberty
    make lib-seed       # split the committed Liberty into fragments: a following make lib characterises only new cells
    make -j6 lib-cal    # calibration: characterise kit sg13g2_inv_1 / sg13g2_dfrbp_1 (extracted from the kit GDS into build/)
    make lib-report     # reports/liberty.md: sehold vs kit at typ/slow/fast, calibration errors
    make pictures datasheets   # docs/datasheets/<cell>.md (+ PNGs under build/)
    make verilog-delays # views/verilog/sehold_specify.vh: the specify numbers sehold.v includes, from the tt 27 C Liberty
    make gate-lines     # tests/gate.d/cells.list: the gate's lines per cell, from the manifest (cells/cells.tcl)

Hold constraints are keyed by the D edge after the clock (`hold_rising`
`rise_constraint`: D rises after CLK), setup by the D edge before it; the
Liberty header says so.

### Independent re-simulation of the Liberty (xcheck)

`xcheck/` re-measures a Liberty file with its own benches, sharing no code
with `char/` (method, tolerances and their reasons: `xcheck/README.md`):

    make xcheck LIB=views/lib/sehold_tt_1p20V_27C.lib      # one line per entry: ok|FAIL cell pin entry point liberty= sim= ratio=
    make xcheck-limits LIB=views/lib/sehold_tt_1p20V_27C.lib   # copies just past every limit, and damaged copies, must fail
    make xcheck-all     # every corner, two points per table -> reports/xcheck.md
    make xcheck-reports # reports/cells.md and reports/flops.md figures re-measured

The gate runs it on every cell of tt 27 C (with the limit cases), ss 1.08 V
125 C and ff 1.32 V -40 C, and on the two reports.

Icarus Verilog 13 ignores `$setup`/`$hold`/`$width`; the flop models carry
behavioural checks under `` `define SEHOLD_BEHAV_CHECKS`` that Icarus runs.

### Flip-flop report, metastability, block (heavy targets; the gate runs a reduced sample)

    make report-flops   # reports/flops.md: CLK->Q, setup, hold, CLK cap, clock energy, leakage of
                        # every sehold flop/sync beside sg13g2_dfrbp_1 / dfrbpq_1 (extracted at run time)
    make metastability  # reports/metastability.md: tau, T0, fit range, MTBF per cell/corner/temperature
                        # (86 ngspice cases, META_JOBS=n in parallel; plots in build/meta/plots/)
    make meta-case CELL=sehold_sync2_tgff CORNER=tt TEMP=27 DIR=rise   # one case
    tclsh bench/meta/gate.tcl remeasure CELL tt 27    # re-measure one row against the committed report
    make report-block   # reports/block.md: OpenROAD place and route of tests/cases/block/cdc_bank
                        # (every sehold cell), kit DRC and LVS of the merged GDS, OpenSTA with SPEF

The gate re-measures one metastability row (see `tests/gate.d/meta.list`) and
runs the whole block flow; `docs/using-sehold.md` tells how to use sehold in
an OpenROAD flow of your own.

## Measured times (this machine: 8 cores; CI: 2 cores)

| what | command | time |
|---|---|---|
| build, clean checkout | `make -j8` | about 10 min (the ACFF synchronisers' routing is the long pole: 3-6 min each) |
| gate, last CI run (2 cores, `.ci/run`: build + gate) | `.ci/run` | 1359 s in all (that run failed 4 checks, fixed since; it had no metastability re-measure yet) |
| Liberty, 7 corners x 17 cells | `make -j8 lib` | 6117 s wall, shared with the metastability sweep on the same 8 cores; each synchroniser takes 15-35 min per corner |
| metastability sweep, 86 cases | `make metastability` | 6939 s wall on 8 cores (shared with `make lib`); the ACFF synchronisers' 24 cases were re-run after their landing change (7-15 min each; one at the tight tolerances, 862 s) |
| flop report, 8 cells | `make report-flops FF_JOBS=4` | 460 s (216 s with FF_JOBS=3 after the hold naming fix, kit flops included) |
| hold tables only, 7 corners x 6 clocked cells | `make -j6 lib-hold` | 1156 s wall (6 jobs) |
| independent re-simulation of all 7 corners, two points per table | `make xcheck-all XCHECK_JOBS=8` | 230-315 s per corner uncached (8 cores); 1350 s for the run in reports/xcheck.md (two corners partly cached) |
| the gate's xcheck lines alone (3 corners, limit cases, reports), 2 cores | `GATE_ONLY=xcheck GATE_JOBS=2 taskset -c 0,1 bash tests/gate.sh` | 1806 s wall (40.7 min CPU): tt 27 C + limits 1181 s, ss 125 C 892 s, ff -40 C 914 s, reports + limits 448 s |

An unchanged cell keeps its GDS/LEF/netlist time stamps when rebuilt, so
`make lib`, `make metastability` and `make report-flops` redo only the cells
whose layout changed.

## Tools

Everything the brief names is served here and used where it lies: Magic
8.3 (layout, extraction), netgen and the kit's KLayout LVS, the kit's KLayout
DRC, ngspice 45 with the kit's PSP models, OpenROAD/OpenSTA, Yosys, Icarus
Verilog 13. Schematics are hand-written CDL (not xschem). Icarus does not run
`$setup`/`$hold`/`$width`, hence the behavioural checks in the models.

The kit is looked for in `$PDK_ROOT/ihp-sg13g2` (`make` and `.ci/run` default
`PDK_ROOT` to `/opt/pdk`; the scripts run alone need it set). Every entry point
that uses the kit first checks that the kit files it opens are there and
otherwise stops with exit 2, naming each missing path (or saying that
`PDK_ROOT` is unset or empty) before it writes anything. The files per tool
are listed once, in `tcl/kit.tcl` (`tclsh tcl/kit.tcl tools` prints them;
`tclsh tcl/kit.tcl require TOOL` is the check the Python and bash tools call);
`tests/nokit.sh` and `tests/gate.d/nokit.list` run each entry point without a kit.
