# Flip-flops and synchronisers (issue 3)

Cells: `sehold_acff_x1`, `sehold_tgff_x1`, `sehold_sync2_acff`, `sehold_sync3_acff`,
`sehold_sync2_tgff`, `sehold_sync3_tgff`. Pins: `D` (input), `CLK` (input), `Q`
(output), `VDD`, `VSS`. All are positive-edge, no reset, no scan, on the 5.04 um
template with their own rings (docs/template.md).

Sources: `cells/ff_styles.tcl` (each style's placements, pins and keep-outs, one
dict per style read by the flops and the synchronisers), `cells/ff.tcl` (the
build stages), `tcl/route.tcl` (the
router that wires them), `cdl/<cell>.cdl` (hand-written schematics),
`views/verilog/sehold.v` (models; their behavioural timing checks are
`views/verilog/sehold_checks.vh`, their specify numbers the generated
`views/verilog/sehold_specify.vh`).

## ACFF (`sehold_acff_x1`)

The first paper (references/000_7f506f3f9d6f7149.txt, Section II, Fig. 2) describes the
ACFF of its reference [13] (K. T. Chen et al., "A 77% energy-saving
22-transistor single-phase-clocking D-flip-flop with adaptive-coupling
configuration in 40nm CMOS", ISSCC 2011) only in words: inverters for the input,
master and slave latches linked by PMOS or NMOS pass transistors, one clock
phase and no local clock buffer, AC elements that "weaken the connection
between the cross coupled inverters when the input of either inverter becomes 1
and the overwritten value is 0", and one output inverter after the slave's pass
transistors. The figure itself is not in the text we have. The topology below
is the 22-transistor circuit that satisfies every one of those statements; it
was checked in simulation (schematic and extracted, tt/ss/ff) before layout.

| device | type | W (um) | gate | between | role |
|---|---|---|---|---|---|
| I0 | N / P | 0.42 / 0.55 | D | DB, rail | input inverter, D -> DB |
| I0B | N / P | 0.42 / 0.55 | DB | DBB, rail | second input inverter, DB -> DBB |
| P1 | P | 0.50 | CLK | DB - M | master write, transparent at CLK = 0 |
| P2 | P | 0.50 | CLK | DBB - MB | master write |
| I1 | N / P | 0.42 / 0.50 | M | N1, rail | master inverter, M -> N1 |
| I2 | N / P | 0.42 / 0.50 | MB | N2, rail | master inverter, MB -> N2 |
| AC1 | N + P | 0.42 + 0.50 | DB | N1 - MB | AC element: NMOS and PMOS in parallel, common gate |
| AC2 | N + P | 0.42 + 0.50 | DBB | N2 - M | AC element |
| S1 | N | 0.42 | CLK | N1 - S | slave write, transparent at CLK = 1 |
| S2 | N | 0.42 | CLK | N2 - SB | slave write |
| I3 | N / P | 0.30 / 0.55 | S | SB, rail | slave inverter S -> SB |
| I4 | N / P | 0.30 / 0.30 | SB | S, rail | slave keeper SB -> S |
| IO | N / P | 0.74 / 1.12 | SB | Q, rail | output inverter (X1 drive, as the kit's inv_1) |

How it works. At CLK = 0 the PMOS passes copy DB to M and DBB (= D) to MB. A
PMOS passes a strong 1 and a weak 0, so of the two master nodes the one that
must rise is driven hard and the one that must fall only reaches |Vtp|. The
feedback that holds the old value is routed through the AC elements, whose
common gate is the data itself: the AC element that drives the node being
pulled up from 0 has DB/DBB = 0 on its gate, so only its PMOS conducts and it
can hold that node at 0 only weakly (to |Vtp|); the write wins without a fight.
Once the new value has propagated around the loop (MB -> I2 -> N2 -> AC2 -> M
-> I1 -> N1 -> AC1 -> MB) the AC elements conduct the new levels fully. At the
rising edge the PMOS passes close and the NMOS passes S1/S2 connect the master
inverter outputs N1/N2 (strong, full-swing nodes) to the slave; Q = !SB. The
clock drives exactly the four pass gates: no clock inverter toggles when D is
idle.

Sizing. The slave is written through NMOS passes from the master inverters, so
at the rising edge the master's inverters must overpower the slave's keepers:
a slave NMOS keeper pulls a master 1 down through an NMOS pass (which conducts
a 0 well). In simulation the master (PMOS 0.50) lost its state when the slave
NMOS keeper was 0.74 wide and kept it up to 0.60 at every corner (tt, ss
1.08 V 125 C, ff 1.32 V -40 C, sf, fs); the slave keepers are 0.30 (a factor 2
of margin). I3's PMOS (0.55) pulls SB up for a captured 0 and sets the Q fall
time; it only fights an NMOS path, which the same sweep showed safe up to 0.74.

## Layout method

Each flop style is described in `cells/ff_styles.tcl` as two device rows of diffusion
chains (`{k0 w {net gate net gate net ...}}`), every transistor a Magic
`sg13_lv_nmos`/`sg13_lv_pmos` generator instance (nf = 1) on the 0.51 um
contact-column grid. A chain shares diffusion and must have one width (a
narrower neighbour's poly end cap would sit 0.04 um from the wider diffusion:
Gat.d). Gate contacts (`NET/PAD`):

- `bar`: on the row's gate bar right at the gate (the two neighbouring contact
  columns then cannot rise into the bar),
- `l`, `r`, `cK`: on the gate bar over the column left / right of the gate or
  over column K, joined by a poly bar (only over columns, never across another
  gate's poly),
- `band`: in the band below the NMOS / above the PMOS diffusion (NMOS w <= 0.44,
  PMOS w <= 0.83, so that the contact keeps Cnt.e to the diffusion and the pad
  keeps M1.b to the neighbouring contact strips).

Nothing else is placed by hand: `tcl/route.tcl` wires every net on Metal1 and
Metal2. It works on a grid of x positions at 0.255 um (half the column pitch)
and eight y levels (below-N band 0.565, N row 1.045, N bar 1.55, channel 2.06
and 2.565, P bar 3.07, P row 3.62, above-P band 4.445). Every grid resource
(point, segment, via) has its drawn rectangles; resources of different nets
conflict when their rectangles break the kit's spacing (M1.b 0.18, M2.b 0.21,
V1.b 0.22). Nets are routed by negotiated congestion (PathFinder), each
connection an A* search, with a few deterministic restarts; the build fails
with a message when no conflict-free routing is found. Same-net gaps below the
spacing rule are closed. Metal2 carries internal nets only; the pins are Metal1
strips on the 0.48 um grid with a Metal2 keep-out along their access path (D:
whole column; CLK: from the bottom edge; Q: whole column), and the LEF carries
the internal Metal2 as OBS.

The clock: the four pass gates sit on both sides of one empty column (the
"clock column") and their poly runs along the gate bars to a contact on that
column in each row; the CLK pin is the Metal1 strip joining the two contacts
down the column. The clock net is therefore one short vertical wire.

## TGFF (`sehold_tgff_x1`)

The conventional positive-edge master-slave flip-flop with transmission gates
and its own clock inverters (`cdl/sehold_tgff_x1.cdl`, 24 transistors):

| device | type | W (um) | gate | between | role |
|---|---|---|---|---|---|
| C1 | N / P | 0.42 / 0.55 | CLK | CB, rail | clock inverter, CB = !CLK |
| C2 | N / P | 0.42 / 0.55 | CB | CP, rail | clock inverter, CP = CLK buffered |
| I0 | N / P | 0.42 / 0.55 | D | DB, rail | input inverter |
| T1 | N + P | 0.42 + 0.55 | CB / CP | DB - M | master TG, transparent at CLK = 0 |
| I1 | N / P | 0.42 / 0.55 | M | MB, rail | master inverter |
| K1 | N + N / P + P | 0.42 / 0.55 | MB, CP / MB, CB | M | master keeper: clocked inverter MB -> M, on at CLK = 1 |
| T2 | N + P | 0.42 + 0.55 | CP / CB | MB - S | slave TG, transparent at CLK = 1 |
| I2 | N / P | 0.42 / 0.55 | S | SB, rail | slave inverter |
| K2 | N + N / P + P | 0.42 / 0.55 | SB, CB / SB, CP | S | slave keeper, on at CLK = 0 |
| IO | N / P | 0.74 / 1.12 | SB | Q, rail | output inverter (X1 drive) |

The keepers are clocked inverters (the clock device next to the held node), so
a latch is never written against its own keeper. Widths: the kit's minimum
logic sizing of this template (NMOS 0.42, PMOS 0.55: the same as the ACFF's
input inverters), X1 output.

Placement (`cells/ff_styles.tcl`, the `tgff` style's `rows`): the input inverter, master TG, master
keeper and I1 share one diffusion chain per row (columns 0-5), the clock
inverters sit in 7-9 with the CLK pad on the clock column 10 (CLK pin
x = 5.76, between the rows), the slave chain in 12-16 and the output inverter
in 18-19; columns 6, 11 and 17 are left empty for the wiring (without them
the router found no conflict-free wiring at 20 or 22 sites). The stack node
between a keeper's two devices has no other connection; its contact strip is
widened over the neighbouring gates to the Metal1 minimum area (M1.d).
Poly never crosses the channel: the ptap/ntap ring segments run there, and a
gate across them would form a device on the ring (first tried, KLayout DRC
flagged it at once).

## Synchronisers (`sehold_sync2_acff`, `sehold_sync3_acff`, `sehold_sync2_tgff`, `sehold_sync3_tgff`)

N flop stages of one style in one cell (`cells/sync.tcl`), one CLK pin, D in,
Q out, no reset, no scan. Stage s is the flop's own placement shifted right
by (s-1) x 18 contact columns, its nets renamed NET<s>
(`cdl/sehold_sync<N>_<style>.cdl` lists the devices per stage). A stage before
the last has no output inverter: the next stage's input inverter reads its
slave node S<s>, which carries Q of a flop (Q = !SB = S), so nothing but a
short wire lies between the stages. The next stage's input arrives on a strip
where a flop has its D pin.

Clock: every stage has the flop's clock column. The first stage's is the CLK
pin; a later stage's clock column carries an unlabelled strip of the same
shape, and the stages' clock columns are joined by a Metal3 bar with via1 +
via2 stacks (LEF: OBS on Metal3 over the bar). A Metal2 join was tried first:
the ACFF stage needs Metal2 across its clock column at every routing level
(its CLK pin blocks Metal1 across the whole column) and did not route with a
Metal2 trunk at any level. The stack sits where the stage leaves Metal2 free:
in the ACFF inside the CLK pin's bottom keep-out (via at y = 0.565, Metal2
landing 0.29 x 0.555 down to y = 0.155), in the TGFF on the channel's lower
level (y = 2.06).

Wiring: each stage is routed inside its own x range, one stage after the
other (everything already drawn is an obstacle), with the flop's own net
order; routing the whole cell at once did not converge.

### First-stage widths

The first stage meets the asynchronous edge; its master latch is what must
resolve, and its resolution time constant tau is set by the loop's
transconductance over the capacitance the loop drives: its own gates and
drains, plus a fixed load (the slave written through the passes, the wiring,
and in a synchroniser the next stage's input). Widening the loop devices
raises gm faster than the total capacitance as long as the fixed load is a
large part of it, so the first stage is widened as far as the template lets
the device chains grow without changing the placement (a chain with a band
contact is capped at NMOS 0.44 / PMOS 0.83 um; `cells/ff.tcl`; the widths: `SYNC_FIRST` in `cells/sync.tcl`). Later stages
keep the flop's widths (they see a full clock period to settle).

Measured, not assumed: `bench/meta/meta.tcl` (same method and fit as
`make metastability`, reports/metastability.md) on the Magic-extracted
sehold_sync2_* cell, tt 1.2 V 27 C, both D directions, stage 1 observed:

| cell | first-stage master | tau rise / fall (ps) | T0 rise / fall (s) |
|---|---|---|---|
| sehold_sync2_tgff | flop widths (N 0.42 / P 0.55) | 76.41 / 75.87 | 1.54e-10 / 3.99e-10 |
| sehold_sync2_tgff | **N 0.44 / P 0.80** (chosen) | **65.75 / 65.89** | 2.03e-10 / 6.97e-10 |
| sehold_sync2_acff | flop widths (I1/I2 N 0.42, P chains 0.50) | 82.52 / 101.09 | 4.25e-09 / 5.90e-10 |
| sehold_sync2_acff | **I1/I2 N 0.74, P chains 0.80** (chosen) | **90.90 / 89.62** | 1.65e-09 / 1.35e-09 |

TGFF: the master chain (input inverter, master TG, master keeper, I1) goes to
NMOS 0.44 (the CP gate's band contact caps it) and PMOS 0.80 (the PMOS was the
weak half of the loop): tau falls by 14 % in both directions, which at a 5 ns
resolution window is a factor exp(5000/65.8 - 5000/76.1) ~ 3e4 on MTBF.
ACFF: I1/I2's NMOS go to 0.74 and the two PMOS chains (I1/I2, the AC
elements' PMOS and the PMOS passes) to 0.80; the AC elements' NMOS and the
slave passes stay at 0.42 (band contacts). The flop-width stage is
unbalanced (D falling resolves with 101 ps); the widened stage has 90.9 ps in
its worse direction, 10 % less, which is what the MTBF is made of (the
slower direction dominates W(tr)). D rising becomes 8 ps slower: the widened
PMOS passes and AC elements add capacitance on M/MB that the NMOS-driven
half of the loop does not win back. The widths are in `cells/sync.tcl`
(`SYNC_FIRST`) and in the hand CDL of each synchroniser.

## Against the goal: sehold_acff_x1 beside sg13g2_dfrbp_1

The flop issue sets the goal "an ACFF that beats sg13g2_dfrbp_1 on CLK->Q and
clock energy at no more area". `make report-flops` (reports/flops.md, tt
1.2 V 27 C, both cells extracted and driven by the same benches) measures:

| | sehold_acff_x1 | sg13g2_dfrbp_1 | goal |
|---|---|---|---|
| clock energy per edge, D held (cell + CLK pin) | 2.66 fJ | 13.18 fJ | met (5x lower) |
| CLK->Q, worse of rise/fall | 235.7 ps | 192.3 ps | missed (+23 %) |
| area | 55.20 um2 (23 sites) | 41.76 um2 | missed (+32 %) |

Why, as far as we can tell (not yet fixed; left open in issue 3's note):

- Area. The ACFF is 23 sites (11.04 um) wide, the same width as
  sg13g2_dfrbp_1 (41.76 um2 / 3.78 um = 11.05 um); the whole difference is the
  row height, 5.04 um (12 tracks) against the kit's 3.78 um. The brief fixes
  the 5.04 um template: every sehold cell carries its own closed ptap1 and
  ntap1 rings (docs/template.md), whose mid segments split the cell into an
  NMOS and a PMOS row that poly cannot cross, and the rows need the height for
  the rings and the two wiring channels they leave. At this template the area
  goal means the 22-transistor ACFF in 17 sites (8.16 um, 41.1 um2) instead
  of 23; we have not found a placement that narrow with the rings.
- CLK->Q. The ACFF writes the slave through single NMOS passes (a weak 1)
  from the master inverters, and the slave is sized small so that the master
  always wins (the keeper-fight sweep above); Q then comes through I3 and the
  output inverter. The path CLK -> S1/S2 -> S/SB -> Q is two inverters plus a
  pass gate that only reaches VDD - Vtn, against the kit flop's transmission
  gates. Wider slave passes and a stronger I3 would speed it at the price of
  the keeper margin and of CLK capacitance (3.69 fF against 3.31 fF already),
  that is, of the clock energy that is the ACFF's point. We have not tried it.
