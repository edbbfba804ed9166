# Every limit of the gate, and the cases that pin it

A limit is pinned when a case made at test time just past it (on each side and
of each kind) must fail, for the reason the check names, and its twin just
inside must pass, in the same gate line. The values live where the check
reads them (named in the second column); the cases derive their distances
from those values, never from numbers typed in twice. Gate lines are in
`tests/gate.d/*.list`; `make test` runs them all.

| limit (value, owner) | judged by | just past: must fail | just inside: must pass | gate line |
|---|---|---|---|---|
| Liberty entry vs independent re-simulation: `max(abs, rel x sim)` per kind (delay, transition, constraint, mpw, capacitance, leakage, power, level, current; `xcheck/tolerances.tcl`) | `xcheck/xcheck.tcl` | for one entry of every type per cell kind and flop pin: sim + 1.01 x band and sim - 1.01 x band, each FAILs naming cell, pin, entry; the issue-11 damaged copies (swapped rise/fall, unateness, setup for hold, min for max, x2) | sim +- 0.99 x band | `xcheck_tt_27C_with_limits` |
| Report figures (reports/cells.md, reports/flops.md) vs re-measurement, same table | `xcheck/reports.tcl` | one figure of every kind at +-1.01 x band | +-0.99 x band | `xcheck_reports_with_limits` |
| One Liberty arc within `TOL` 10 %, error = sim/table - 1 (`char/resim.tcl`) | `char/resim.tcl` | a copy with table = sim / (1 +- 1.1 x TOL): error +-11.00 %, a FAIL of that cell; buf_x2 A->Y and acff_x1 CLK->Q, tt 27 C | +-9.00 % (1 +- 0.9 x TOL) | `limit_resim_tolerance` (and `lib_resim_catches_halved_delay`) |
| Verilog specify numbers and behavioural-check parameters (`views/verilog/sehold_specify.vh`, included by `sehold.v`) equal the tt 27 C Liberty to the printed 1 ps | `char/verilog_delays.tcl -check` | a copy with one number 1 ps up, and one 1 ps down, for: path delay rise and fall (inv_x1), CLK->Q rise and fall, `$setup`, `$hold` (0.000 -> -0.001 too), `$width` high and low (acff_x1), `T_SETUP`, `T_HOLD` (tgff_x1); a `sehold.v` with a number typed instead of its macro, or with another cell's macro | the unchanged files | `limit_verilog_delays_1ps` |
| Metastability re-measure: tau within `TOL_TAU` 1 %, T0 within `TOL_T0_DEC` 0.1 decade, CLK->Q within `TOL_TCQ` 1 ps, rise and fall (`bench/meta/gate.tcl`) | `gate::compare` | report copies with tau +-1.1 % (rise, fall), T0 +-0.11 decade, CLK->Q +-1.1 ps: each caught for that quantity and direction only | +-0.9 %, +-0.09 decade, +-0.9 ps | `meta_planted_limits_acff_x1_tt_27` (the re-measure itself: `meta_remeasure_acff_x1_tt_27`) |
| Tie output within 2 % of its rail (`TIE_HI` 0.98, `TIE_LO` 0.02, `sim/run_sim.tcl`) | `sim/run_sim.tcl` | tiehi at 2.1 % below VDD, tielo at 2.1 % above VSS, tt and ss | 1.9 % | `limit_tie_level` |
| Fill/tap supply current below `LEAK_MAX` 1 nA | `sim/run_sim.tcl` | 1.1 nA in each direction, fill_1/2/4 and tap, tt and ss | 0.9 nA | `limit_fill_leak` |
| Logic levels of combinational outputs, `HI` 0.9 / `LO` 0.1 VDD (`sim/run_sim.tcl`) | `sim/run_sim.tcl` | the output net renamed and the port driven by an ideal source that keeps the function: high level 0.89 VDD, low level 0.11 VDD (those samples `-> X`); inv_x1 and buf_x2, tt and ss | 0.91 / 0.09 VDD | `limit_logic_level` |
| Flop Q levels `QHI` 0.9 / `QLO` 0.1 VDD at the sample instants (`bench/ff/func.tcl`) | `bench/ff/func.tcl` | Q through an ideal source: high 0.89 VDD (23 of 51 cycles `extracted Q=X`), low 0.11 VDD (28 of 51); tgff_x1 at tt | 0.91 / 0.09 VDD: all 51 cycles match | `limit_ff_q_level` |
| A latch holds through a 200 us clock stop at ss 1.08 V 125 C while D sits at the complement of its value (`bench/ff/func.tcl` `PAUSE`) | `bench/ff/func.tcl` | the keeper of every flop latch (acff_x1, tgff_x1: M and S) and of each synchroniser's stage-1 master and slave (M1, S1) cut in a copy of the extracted netlist (`bench/ff/plant_keeper.tcl`, keepers from the CDL's `*.KEEPER` lines): a dynamic node, 3 to 23 mismatching cycles | the uncut netlists | `ff_keeper_cut_*` (12 lines); `ff_func_ss_*` |
| Kit DRC rules, 5 nm each side: M1.b 0.18, Gat.b 0.18, Act.b 0.21 (space), M1.a 0.16, Gat.a 0.13, Act.a 0.15 (width), values read from the kit's rule JSON | kit `run_drc.py --no_density` via `scripts/drc_check.py` | a gap 5 nm under each space rule, a bar 5 nm under each width rule: that rule's marker at that place, nothing else | the same shapes exactly at the rule: no marker | `limit_drc_edges` |
| LEF PORT RECT inside the layout pin shape (drawing and pin purpose), exact to 1 nm | `scripts/lef_vs_layout.py` | each of the four edges moved 5 nm out (inv_x1 A, tgff_x1 D, sync2_tgff CLK on Metal3); a RECT 5 nm past the pin-purpose shape | the edges exactly on the shape's edge | `limit_lef_pin_edge` |
| Guard ring one closed loop (ptap = Activ and pSD outside NWell, ntap = Activ in NWell outside pSD) | `scripts/ring_check.py` | the ring's Activ cut by a 5 nm slot across a side leg and across the rail leg, ptap and ntap, inv_x1 and tgff_x1: `FAIL <cell> <ring> open` | the two pieces exactly touching (0 nm slot) | `limit_ring_edges` |
| Devices inside their ring's hole (the hole as the loop stands) | `scripts/ring_check.py` | a device piece wholly outside the ring, 5 nm away: `device-outside`; its edge on the ring's outer edge or 5 nm past it: `device-outside` and `open` | its edge on the hole's inner edge; 5 nm into the ring; 1 nm short of the outer edge (a device overlapping the ring is left to DRC and LVS) | `limit_ring_edges` |
| No cell equals a kit cell (Activ/GatPoly/Metal1 XOR empty at aligned origins or prBoundary corners; bbox/area pre-filter) | `scripts/xor_kit.py` | a copy of sg13g2_inv_1: exact; fragmented; moved by (5,0), (0,5), (-5,-5), (1235,-2460) nm: `FAIL ... xor equals sg13g2_inv_1` | one Metal1, GatPoly, Activ edge 5 nm out or in; one Metal1 and one Activ shape moved 5 nm with bbox and area kept (the XOR alone decides) | `limit_xor_kit_edges` |
| Behavioural setup, hold, width high/low of the six flop models (`T_*` = tt 27 C Liberty; fire on elapsed < limit, compared in whole ps) | `char/check_behav_edges.tcl` with `tests/cases/lib/timing_checks_tb.v -DSEHOLD_TB_EDGES` | limit - 1 ps, at 20 absolute times each: exactly one violation of that check; zero limits forced to 0.2 ns: 199 ps | exactly the limit: silent (0 ps for a zero limit) | `limit_behav_timing_edges` |
| Block STA: worst setup slack >= 0 and worst hold slack >= 0 (tt 27 C, SPEF, propagated clock) | `block/sta.tcl` | clock period = P - WNS - 5 ps (slack -5 ps, "setup violated"); hold uncertainty raised so hold slack is -5 ps ("hold violated"); each reported slack must be within 1 ps of the target | slack +5 ps for each | `block_pnr_drc_lvs_sta` (steps `sta_setup_just_past`, `sta_setup_just_inside`, `sta_hold_just_past`, `sta_hold_just_inside`) |
| A goal is met (`<=`, `>=`, absolute or relative to a kit figure; `spec/goals.tcl`) | `spec/judge.tcl` | figures 1 % past their goal on the wrong side for `<=`, `>=`, relative goals; a figure missing from its report ("not measured") | figures exactly at their goal | `goals_judge_limits` |
| An item of the brief is built when every piece of its evidence holds (`spec/goals.tcl` items, `spec/evidence.tcl`) | `spec/judge.tcl` | on copies of the repository with a throw-away cell (a renamed sehold_tgff_x1) and the evidence of items still to come, one piece short at a time: absent from the build list, CDL absent or one pin short, LEF macro absent, a pin renamed, on the 5.04 um SITE where 10.08 is declared, SIZE not 10.08 high, absent from every Liberty file, from one corner, its hold arc renamed, no Verilog module, no specify block, no datasheet, a wrong datasheet heading, a gate line renamed, naming another cell, commented out, no block instance, the SITE 10.04 um high, a report not saying its make target, the target missing, one report row with "-", a fault line without `--expect-fail`: each NOT BUILT naming that piece, the item beside it still built; claims without evidence (a `status built` key: refused; the build list alone, commented-out gate lines, a datasheet alone): NOT BUILT | the full evidence: built; the double-height macro on the 10.08 um SITE: built; the plain copy judged exactly as the repository | `goals_items_limits` |
| No release while the unmet list holds a row | `spec/release.tcl` (`make release`) | the real list; a planted "not measured" row; a row 1 % past; an item one piece of evidence short; no TAG; every goal met but the lists not committed: each refuses and tags nothing (temporary clone) | every goal met (a figure exactly at its goal, an item built, an option not built), lists committed: tags | `goals_release_refuses_with_rows` |
| A missing kit stops every entry point with exit 2 naming the path (`tcl/kit.tcl`) | each entry point | PDK_ROOT empty folder, blank, unset | the real kit (every other gate line) | `nokit_*` |
| The per-cell gate lines equal those the manifest asks for (`tests/gate.d/cells.list` vs `tests/gate_cells.tcl` from `cells/cells.tcl`), line for line | `tclsh tests/gate_cells.tcl --check` | a copy of the list with one line dropped (sync3_tgff's S1 keeper cut), and one with a line no cell asks for: each exits 1 naming the line | the committed list | `gate_cells_check_detects_missing_line`, `gate_cells_check_detects_extra_line` (the list itself: `lvs_sim_lines_cover_all_cells`) |
| The Python and Tcl readers of the layer/rule table and of LEF print the same lines (`scripts/readers_agree.py`) | `scripts/readers_agree.py` | the Tcl reader handed a copy of `views/lef/sehold.lef` with one RECT coordinate moved by the limit step (5 nm, `tech/sehold_values.json` `limit_step`): exit 1 naming the line | the same LEF for both | `tables_readers_agree_planted_5nm` (the real comparison: `tables_readers_agree`) |
| No two gate lines of one name (they would run at once into one log; `tests/gate.sh`) | `tests/gate.sh` | a copy of the gate whose only list holds one name twice (`tests/cases/gate/dups.list`): refused, exit 1, naming it | the same lines with the names apart (`tests/cases/gate/apart.list`): 2 passed | `gate_refuses_duplicate_names` |
