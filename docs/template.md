# The sehold template

Every number here is a constant in `tcl/template.tcl` (namespace `sehold`);
cells never restate them. Values in µm, origin at the cell's lower-left
boundary corner. Rule names are the kit's KLayout deck's
(`libs.tech/klayout/tech/drc`, including the "maximal" rules such as NW.f and
pSD.j that run unless `--disable_extra_rules` is given; we never give it).

Picture: `make pictures` renders every cell with the kit's layer colours into
`build/pictures/<cell>.png` (KLayout, `scripts/render.py`).

## Site, rails, tracks

| item | value | why |
|---|---|---|
| SITE `sehold_site` | 0.48 × 5.04, CLASS CORE, SYMMETRY Y | 0.48 = Metal2 pitch of the kit tech LEF; 5.04 = 12 Metal1 tracks of 0.42 |
| cell width | n × 0.48, LEF SIZE = drawn boundary | checked by the LEF-vs-layout check |
| VSS rail | Metal1, y −0.24 … 0.24 (0.48 wide, centred on y = 0) | flipped rows (MX) share it exactly |
| VDD rail | Metal1, y 4.80 … 5.28 (centred on y = 5.04) | same |
| rail x extent | exactly 0 … W | abutted rails merge without overlap |
| signal pins | Metal1 vertical strips 0.26 wide centred on x = k × 0.48 | Metal2 tracks (offset 0, pitch 0.48) land a Via1 (0.19 + 2 × 0.01 M1 enclosure ≤ 0.26) |
| free Metal1 for signals | y 0.42 … 4.62 | 0.18 (M1.b) from the rails |
| Metal2 inside a cell | y 0.355 … 4.685 only | a block's power grid drops Via1/Via2 stacks onto the rails (OpenROAD pdngen: Metal2 landing 0.29 high centred on the rail, reaching 0.145 into the cell); 0.145 + M2.b 0.21. Found by the block gate (M2.b at a sync2_acff Metal3-join landing, first placed at 0.155); `ff_build` stops on a landing that breaks it |

## Guard rings

Each cell carries its own taps: the NMOS area is ringed by a **continuous p+
tap ring (ptap1)** and the PMOS area by a **continuous n+ tap ring (ntap1)**.
Both rings are Activ strips 0.30 wide (0.16 contact + 2 × 0.07 Cnt.c).

| segment | y (µm) | contacts |
|---|---|---|
| ptap bottom | −0.15 … 0.15 (under VSS, centred on the edge) | one per site at x = (k+½)·0.48, to the VSS rail |
| ptap mid | 1.77 … 2.07 | none: diffusion only, so Metal1 crosses freely |
| ntap mid | 2.55 … 2.85 | none |
| ntap top | 4.89 … 5.19 (under VDD) | one per site, to the VDD rail |
| left/right edges | x −0.15 … 0.15 and W−0.15 … W+0.15 | none |

**Edge rule (shared ring segments).** The vertical ring segments are centred
on the cell's left and right edges: half of each lies in the neighbour, and
the neighbour carries the identical half at the same place (every cell has
the same segment at both edges, so R0 and MY placements both match). A lone
cell therefore has closed rings; abutted cells merge their halves into one
0.30 strip shared by both. The same holds for the bottom/top segments across
a shared rail (flipped rows). What sticks out of the boundary, and is taken
by the neighbour because it carries the same shape there:

| layer | beyond the left/right edge | beyond the top/bottom edge |
|---|---|---|
| Metal1 rails | 0 | 0.24 |
| Activ (tap rings) | 0.15 | 0.15 |
| Cont, pSD (derived) | pSD 0.18 | 0.08 (Cont), 0.18 (pSD) |
| NWell | 0.39 | 0.39 (top only) |

At a row end the outer halves stick out into the core margin; `sehold_tap`
is the end cell (solid, contacted p+ and n+ columns that also tie the mid
segments straight to the rails).

**What may cross the rings.** Only Metal1 (and above). The mid segments carry
no contact and no Metal1, so inputs and outputs cross from the NMOS row to
the PMOS row on Metal1 anywhere; the diffusion stays continuous. Poly never
crosses a ring (it would make a transistor on the tap): each row has its own
gate poly bar, and the two are joined on Metal1.

**Which Magic types.** The rings are painted as `psd`/`psc` (p+ substrate
diffusion and its contact) and `nsd`/`nsc` (n+ diffusion in NWell). These
write exactly Activ, pSD (derived: Activ + 0.03), Cont and Metal1. The
`ptap/ntap` Magic types were not used: they also write Substrate (40/0) and
nBuLay (32/0), which a core cell must not carry, and extract as ptap1/ntap1
resistor devices.

**How LVS sees the taps.** Magic + netgen: `psd` connects to the substrate
node, which is the NMOS bulk; `nsd` to the NWell, the PMOS bulk; the
extracted netlist shows NMOS bulk = VSS and PMOS bulk = VDD with no extra
devices. The kit's KLayout deck does the same (NMOS bulk VSS, PMOS bulk VDD,
no ptap1/ntap1 device, because there is no Substrate/nBuLay marker).

## Wells and implants

| item | value | rule |
|---|---|---|
| NWell lower edge | y = 2.31 | NW.f: 0.24 from the ptap mid segment (top 2.07) |
| NWell | x −0.39 … W+0.39, y 2.31 … 5.43 | NW.e: encloses the ntap by 0.24 |
| pSD | derived by Magic from p+ Activ: taps +0.03, PMOS +0.18 / gate +0.30, gaps < 0.37 closed, minus n-taps +0.03 | pSD.c1, pSD.c, pSD.i, pSD.d1, pSD.b |
| nSD | not drawn (the kit has none for core devices) | |

## Device rows

| item | value | rule |
|---|---|---|
| NMOS Activ | y (1.26 − W) … 1.26, W ≤ 0.78 per finger | lower limit 0.48: pSD.j (pSD of ptap bottom, top 0.18, 0.30 from NFET gate) |
| NMOS gate bar (poly) | y 1.40 … 1.70; contact 1.47 … 1.63 | Cnt.e 0.14 to Activ; Gat.d 0.07 to ptap mid |
| PMOS gate bar | y 2.92 … 3.22; contact 2.99 … 3.15 | Cnt.e 0.14 to the ntap mid, Gat.d |
| PMOS Activ | y 3.36 … (3.36 + W), W ≤ 1.20 | upper limit 4.56: pSD.i (0.30) + pSD.d1 (0.03) to the ntap top |
| Activ from cell edge | ≥ 0.36 | Act.b 0.21 from the edge ring half (0.15) |
| finger pitch | 0.51 (generator: 0.16 contact + 2 × 0.11 Cnt.f + 0.13 gate) | |

Devices come from Magic's generators `sg13g2::sg13_lv_nmos` /
`sg13g2::sg13_lv_pmos` (`topc 0 botc 0`, no vias): source/drain contacts and
their Metal1 columns are the generator's; the builder extends each gate
into its row's bar and places poly contacts on the bar.

## Abutment

Two cells side by side in R0 and MY, and flipped rows (MX, R180) sharing a
rail, are DRC-clean with no fill between them: `make test` runs the kit DRC
on an array (`scripts/drc_layout.py`) in which every cell meets every other
cell in all four left/right orientation pairs, in rows that alternate R0 and
MX. Fill cells close their rings like every other cell; `sehold_fill_1` is a
single site, too narrow for a ring with a hole (two edge halves 0.18 apart
would break Act.b), so its ring areas are solid tap diffusion.
