# xcheck: the Liberty re-measured by an independent simulation

`xcheck/` checks a Liberty file the way a user would: it reads what the file
claims and re-measures it on the extracted netlists with the kit models. It
shares no code with `char/` (which wrote the Liberty) or `bench/`. It has its
own Liberty reader (`liberty.tcl`), netlist preparation, deck writer and
ngspice runner (`spice.tcl`), and benches (`bench.tcl`, `flop.tcl`). It
measures differently too. Every deck dumps its waveforms with `wrdata`, and
crossings, slews and integrals are computed in Tcl. char/ uses ngspice
`.meas`.

    make xcheck LIB=views/lib/sehold_tt_1p20V_27C.lib            # every cell, two points per table
    make xcheck LIB=... XCHECK_POINTS=gate XCHECK_CELLS="sehold_tgff_x1"
    make xcheck-limits LIB=views/lib/sehold_tt_1p20V_27C.lib     # the cases just past the limits
    make xcheck-all                                              # all views/lib corners -> reports/xcheck.md
    make xcheck-reports                                          # reports/cells.md, reports/flops.md re-measured (reports.tcl)

One line per entry: `ok|FAIL cell pin entry point liberty=.. sim=.. ratio=..`
(ratio = liberty / sim). `note:` lines say where a swap (rise/fall,
setup/hold, mean/min/max) could not be told apart because the two simulated
values lie within one tolerance of each other. Exit 0 when all entries are ok,
1 on a FAIL, 2 on a tool or input error (a missing kit names the missing file).

## What it reads from the file

- Cells, pins, `direction`, `clock : true`, `function`, `timing_type`,
  `timing_sense`, `related_pin`, `when`, table templates (`variable_1/2`) and
  indices. A cell is *clocked* if an output has a `rising_edge` or
  `falling_edge` arc, a *tie* if it has outputs and no inputs, and a *fill* if
  it has no signal pins.
- The header: `operating_conditions` (VDD, temperature), the model corner
  (`Corner: mos_xx`), the thresholds (`input/output_threshold_pct_*`,
  `slew_lower/upper_threshold_pct_*`, `slew_derate_from_library`, 1 only), the
  constraint criterion ("CLK->Q grows by at most N %", "load X pF"), and which
  aggregate `cell_leakage_power` is ("the mean|minimum|maximum of"). A header
  that does not state one of these stops the suite.

## What it measures

Stimuli are linear ramps whose lower-to-upper threshold time is the table
slew. Every bench is one instance with its own VDD and VSS sources.

| entry | bench |
|---|---|
| cell_rise/fall, rise/fall_transition (combinational) | input up and down at the point's slew, output loaded by the point's load; 50 % to 50 %, 20-80 % |
| timing_sense, timing_type (combinational) | output edge directions after the input rise and fall |
| cell_rise/fall, transitions (clocked) | flush, capture with data 3 ns early, Q at the latency's edge; CLK 50 % to Q 50 % |
| timing_type, timing_sense (clocked), latency | D moves in the high phase; Q must move once, within half a period after a rising edge; latency = edges from capture to Q (measured, not read) |
| setup_rising / hold_rising rise/fall_constraint | bisection (11 halvings of -1.5..2.5 ns after checking both ends) of the D offset at which CLK->Q stays within the header's push-out of its data-early value, Q ends at the new value and crosses 50 % once. Keyed by the D edge: setup by the edge before CLK, hold by the edge after it (hold rise = D went 1->0 before the edge and rises back after it) |
| min_pulse_width rise/fall_constraint | the same criterion on the width of the high pulse of the Q edge (rise) or the low phase before it (fall), 0.02..4.02 ns; the larger of the Q-rise and Q-fall limits |
| capacitance, rise/fall_capacitance | charge from the pin's source over one edge / VDD (comb: at the table's middle point; CLK: D held, middle passive slew; D: CLK low) |
| internal_power (comb) | mean of the VDD and VSS energies of the window, less leakage (the window's last 0.5 ns) and less the load's C VDD^2/2 |
| internal_power of the D pin | D away and back while CLK is low, from both levels (mean), 10 ns windows with their leakage from the last 2 ns |
| internal_power (clocked) | the energy of the edge that moves Q against the sum of every group that applies to that event (Q's arc + the CLK groups whose `when` holds before the edge); CLK rise/fall with D held at Q against the CLK groups whose `when` holds |
| leakage_power | each `when` state (flops: flushed to Q, CLK and D set, then 20 ms with 0.5 ms steps); the smallest and the largest state are judged, and the header's aggregate over all states |
| tie cells | output level with the output open, and the static supply power |
| fill, tap | the static supply power against `cell_leakage_power` |

`-points full` checks two table points (index 1 and n-2) of every table. `gate`
checks the first of these. Constraints and pulse widths are checked at one
point (index 1, 1) in both modes.

## Tolerances

One table, `tolerances.tcl`, states every limit once: kind, relative and
absolute part, unit, and the reason for it. An entry passes when
|liberty - sim| <= max(abs, rel x |sim|). Each limit must catch a factor of 2,
a swapped rise/fall pair (where the pair differs by more than the limit; the
suite prints where it does not), a flipped sense, setup filed as hold, and
min or max filed as the mean. Each must also sit above the disagreement of
two honest benches. `tclsh xcheck/tolerances.tcl` prints the table.

The cases just past each limit are run in the gate (`limits.tcl`). For one
entry of every entry type (per cell kind, and per pin of a flop), copies of
the Liberty are written with the checked value at sim +1.01 and -1.01 times
the band, and each must FAIL on that cell, pin and entry. Copies at sim +0.99
and -0.99 times the band must pass. A name entry (sense, edge type, a tie's
function) gets a wrong name and must FAIL. The damaged copies of issue 11 must
each FAIL on their cell, pin and entry: buf_x8 cell_rise and cell_fall
swapped, positive_unate on inv_x1, tgff_x1 setup and hold swapped, inv_x1 Cin
x2, buf_x8 leakage x10, inv_x1 internal power x0.5. Every copy is checked by
a separate xcheck process, and its simulations must all come from the cache of
the original run. A copy that needed a new simulation is an error, because its
verdict must rest on the same measurement.

## Numerics

ngspice with the kit's PSP models, `reltol=1e-5`, gear integration, one
thread a run. Decks that only time edges (the searches, the latency run)
use a 50 ps maximum step: 10 ps gives the same timing within 0.5 %. Decks
whose supply or pin charge is integrated (combinational arcs, CLK->Q with
the Q edge energy, the clock with D held, the D pin) use 5 ps. With gear,
the trapezoid integral of the dumped currents matches the simulator's own
charge only when the steps are small. At 50 ps the clock energy of
sehold_sync3_acff at ff -40 C (about 1 fJ) came out 0.1 fJ high, and the
suite failed the Liberty for its own error. At 10, 5 and 2 ps it converges:
the 5 ps value is 0.5 % from the 2 ps one, and the 2 ps one is 0.1 % from
the Liberty. 2 ps itself stopped ngspice ("timestep too small") at a 1 ns
ramp corner. The runner treats an aborted transient as an error, never as a
result: ngspice still runs the rest of the control block after an abort.

## Cache

`xsp::run` keys a deck by its text (crc32 and length, then compared in full).
ngspice is deterministic, so the same deck text gives the same waveforms.
The cache lives under the work folder (default `build/xcheck/<lib>/cache`).
A deck never depends on a Liberty *value*, only on the cell, the corner and
the table indices, so damaged copies reuse the original's simulations.

## Cost (measured)

- Gate lines alone on 2 cores (`GATE_ONLY=xcheck GATE_JOBS=2 taskset -c 0,1
  bash tests/gate.sh`, empty caches): 1806 s wall, 40.7 min CPU.
  xcheck_tt_27C_with_limits 1181 s (147 limit cases), xcheck_ss_1p08V_125C
  892 s, xcheck_ff_1p32V_m40C 914 s, xcheck_reports_with_limits 448 s (72
  limit cases), two lines at a time.
- One corner at two points per table (`make xcheck`), 8 cores, empty cache:
  230-315 s. The long pole is sehold_sync3_tgff, whose decks run one after
  another inside its own process.
