# Using sehold in your own OpenROAD flow

This note is for a designer who has an OpenROAD flow (ORFS or a Tcl script
of their own) and wants to place sehold cells in it. The complete,
tested flow of this repository is `block/flow.tcl` (run by `make block`);
the example at the end of this page is the short version and is run by the
gate (`docs_example_runs`), so it stays correct.

## 1. Build the library and find the files

    git clone <this repository> sehold && cd sehold
    make                      # builds every cell: GDS, LEF, CDL

| what | file |
|---|---|
| layers, vias, routing rules | the kit's `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef` (sehold ships no layer definitions of its own) |
| the site | `views/lef/sehold_tech.lef`: `SITE sehold_site`, 0.48 x 5.04 um, `SYMMETRY Y` |
| cell abstracts | `views/lef/sehold.lef` |
| timing | `views/lib/sehold_tt_1p20V_27C.lib` (and the other corners in `views/lib/`) |
| layout | `build/gds/sehold.gds` (all cells; rebuilt by `make`) |
| schematics for LVS | `build/cdl/<cell>.cdl` (one file per cell) |
| simulation models | `views/verilog/sehold.v`, which includes `sehold_specify.vh` and `sehold_checks.vh` of its folder: put it on the include path (`iverilog -g2012 -I sehold/views/verilog ...`, `+incdir+sehold/views/verilog` elsewhere) |

Read the tech LEF first, then both sehold LEFs, in that order:

    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef sehold/views/lef/sehold_tech.lef
    read_lef sehold/views/lef/sehold.lef

## 2. Floorplan: the site, rows and tracks

- Use `initialize_floorplan ... -site sehold_site`. The row height is
  5.04 um (twelve 0.42 um Metal1 tracks), not the kit's 3.78 um: sehold cells
  do not share rows with `sg13g2_*` cells (different site, different rail
  pitch). Put them in their own rows or their own block.
- Rows alternate R0 / MX (DEF `N` / `FS`), the default. Every sehold cell has
  VSS at its bottom edge and VDD at its top edge, each a 0.48 um Metal1 rail
  centred on the cell edge.
- `make_tracks` with no arguments: the kit tech LEF pitches (Metal1 0.42
  horizontal, Metal2 0.48 vertical) fit the 5.04 / 0.48 template. Do not use
  ORFS's `ihp-sg13g2/make_tracks.tcl` for these rows (it sets other offsets).

## 3. Taps: there is no tap distance

Every sehold cell carries its own contacted ptap ring (to VSS) and ntap ring
(to VDD), so no cell relies on a neighbour for its substrate or well tie and
there is no maximum tap spacing to respect. `sehold_tap` (2 sites) is only an
end cap: put one at each end of every row so the well and rings end cleanly
at the row ends:

    place_endcaps -left_edge sehold_tap -right_edge sehold_tap -prefix ENDCAP_

A `tapcell -distance` run is not needed. (The kit's KLayout DRC, latch-up
rules included, is clean on the repository's block with taps only at the row
ends: see `reports/block.md`.)

## 4. Power: Metal1 rails on the rows

    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -name CORE -power VDD -ground VSS
    define_pdn_grid -name core -voltage_domains CORE
    add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
    add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 20.16 -offset 4.8
    add_pdn_connect -grid core -layers {Metal1 Metal4}
    pdngen

The rail width is 0.48 um, the cells' own rail width. Any stripe layer above
Metal1 works; the repository uses Metal4 so that Metal2 and Metal3 stay free
for signals.

## 5. Placement, clock tree, ties

- Clock tree buffers: `clock_tree_synthesis -buf_list {sehold_buf_x2 sehold_buf_x8} -root_buf sehold_buf_x8`.
- Tie cells: `sehold_tiehi` and `sehold_tielo`, output pin `Y` (no input).
  In Yosys: `hilomap -hicell sehold_tiehi Y -locell sehold_tielo Y`; in
  OpenROAD `repair_tie_fanout sehold_tiehi/Y` and `repair_tie_fanout sehold_tielo/Y`.
- The synchronisers (`sehold_sync2_*`, `sehold_sync3_*`) and flops have pins
  `D`, `CLK`, `Q`. Declare the asynchronous inputs that feed a synchroniser's
  `D` as false paths in your SDC (`set_false_path -from [get_ports ...]`), as
  `tests/cases/block/cdc_bank.sdc` does.
- A synchroniser joins its stages' clocks inside the cell on a short Metal3
  bar (y = 0.465-0.665 in the ACFF synchronisers, 1.96-2.16 in the TGFF ones),
  which is part of the `CLK` pin (a second PORT on Metal3): the router may
  reach `CLK` on the Metal1 strip or on that bar, and routes other Metal3 around
  it. No other sehold cell uses Metal3.

## 6. Fill

    filler_placement {sehold_fill_4 sehold_fill_2 sehold_fill_1}
    global_connect

Run `global_connect` again after filler placement, or the fill cells' VDD/VSS
stay unconnected in the netlist (and the LVS netlist).

## 7. Route, and write the layout before extraction

    set_routing_layers -signal Metal2-Metal5 -clock Metal2-Metal5
    global_route
    detailed_route
    write_def  my_block.def          ;# BEFORE extract_parasitics
    write_cdl -masters [glob sehold/build/cdl/*.cdl] my_block.cdl
    extract_parasitics -ext_model_file $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
    write_spef my_block.spef

Two pitfalls measured with OpenROAD 26Q2:

- `detailed_route -bottom_routing_layer` stops with DRT-0509: use
  `set_routing_layers`.
- `extract_parasitics` removes the router's minimum-area patches from the
  wires in the database. A DEF written after it has Metal2 islands of
  0.06 um2 where the via stacks are (kit DRC rule M2.d, min 0.144 um2).
  Write DEF/ODB before extracting (`block/flow.tcl` does).

## 8. The rail check

The router, `check_placement` and DRC do not notice a cell whose VDD pin
sits on a VSS rail (a row flipped the wrong way, or a cell on a site of the
wrong height): it is all legal metal. Run the rail check on your routed DEF:

    SEHOLD_RC_LEFS="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef sehold/views/lef/sehold_tech.lef sehold/views/lef/sehold.lef" \
    SEHOLD_RC_DEF=my_block.def openroad -no_init -exit sehold/block/rail_check.tcl

It passes only when every instance's VDD and VSS pin shapes lie inside a
Metal1 rail of the same net and touch no rail of the other net; otherwise it
names each bad pin, e.g.
`u_c10_ib/VDD (sehold_buf_x2 MX at (62.400,5.040)) shape (...) touches the VSS rail (...)`.
(Add your other LEFs to `SEHOLD_RC_LEFS` if the block holds other cells.)

## 9. GDS, DRC, LVS

    /opt/eda/bin/python sehold/block/merge_gds.py my_block.def my_block sehold/build/gds/sehold.gds \
        sehold/block/sehold_block.map my_block.gds <the three LEFs>
    /opt/eda/bin/python sehold/block/signoff.py drc my_block.gds my_block drc_run 4
    cat sehold/build/cdl/*.cdl my_block.cdl > lvs.cdl
    /opt/eda/bin/python sehold/block/signoff.py lvs my_block.gds my_block lvs.cdl lvs_run

`signoff.py` runs the kit's `run_drc.py --no_density` and
`run_lvs.py --run_mode=deep` and judges them from their result files (the kit
LVS script exits 0 on a mismatch).

## 10. A complete minimal flow

This is what the gate runs (`block/doc_example.sh` takes the block below out
of this page and runs it on `tests/cases/block/tiny.v`, then runs the rail
check on its DEF). `SEHOLD` is the path of the repository, `LIB` the Liberty
file, `OUT` an output folder.

```tcl
# --- sehold minimal OpenROAD flow (docs/using-sehold.md) ---
set S $::env(SEHOLD)
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $S/views/lef/sehold_tech.lef
read_lef $S/views/lef/sehold.lef
read_liberty $::env(LIB)
read_verilog $::env(DESIGN_V)
link_design $::env(DESIGN)
read_sdc $::env(DESIGN_SDC)

initialize_floorplan -site sehold_site -die_area {0 0 50.4 50.4} -core_area {4.8 5.04 45.6 45.36}
make_tracks
place_endcaps -left_edge sehold_tap -right_edge sehold_tap -prefix ENDCAP_

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 20.16 -offset 4.8
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement
if {[llength [all_registers]] > 0} {
    clock_tree_synthesis -buf_list {sehold_buf_x2 sehold_buf_x8} -root_buf sehold_buf_x8
    detailed_placement
}
filler_placement {sehold_fill_4 sehold_fill_2 sehold_fill_1}
global_connect
check_placement

set_routing_layers -signal Metal2-Metal5 -clock Metal2-Metal5
global_route
detailed_route
write_def $::env(OUT)/$::env(DESIGN).def
write_cdl -masters [glob $S/build/cdl/*.cdl] $::env(OUT)/$::env(DESIGN).cdl
extract_parasitics -ext_model_file $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
write_spef $::env(OUT)/$::env(DESIGN).spef
```
