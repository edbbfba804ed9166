#!/usr/bin/env bash
# Mutation 7 (planted fault): D and CLK swapped on the synchronisers and flops.
# Cells: every flop and synchroniser of the manifest (cells/cells.tcl, kind
# flop or sync). Each is damaged twice:
#   schematic side: scripts/mutate.py swapnets exchanges D and CLK in a copy of
#     build/cdl/CELL.cdl; KLayout LVS (GDS vs the copy) and netgen (build's
#     extraction vs the copy) must report a mismatch naming D or CLK;
#   layout side: scripts/mutate.py swaplabels exchanges the D and CLK pin labels
#     in a copy of the GDS; KLayout LVS (copy vs the CDL) must mismatch naming
#     D or CLK; the copy is re-extracted by Magic (tests/mutation/extract.sh)
#     and netgen must mismatch (its pin table marks D/CLK **Mismatch**), and
#     the flop functional simulation
#     (bench/ff/func.tcl CELL tt --netlist <re-extracted pex> --expect-fail)
#     must find cycles where Q differs from the Verilog model.
# The undamaged cell passes the same checks in the same run (KLayout LVS,
# netgen on its re-extraction, func.tcl on its re-extracted netlist).
source "$(dirname "$0")/lib.sh"
workdir m7_sync_swap
named() { grep -Eiq "$2" "$1"; }
# KLayout: D/CLK named either in a mismatch line of the log, or as a pin/net
# pair whose layout and schematic names are CLK/D (the kit deck says "don't
# match" for a pin swap while its cross reference pairs the nets by topology
# with status Match: tests/mutation/lvsdb_names.py lists such pairs)
k_named() {
    "$KPY" tests/mutation/lvsdb_names.py "$2" >> "$1" 2>&1
    named "$1" "(net|pin) mismatch: .*(schematic|layout) (D|CLK) |^(pin|net) (D CLK|CLK D) "
}
for c in $(cells); do
    # the clocked cells: flops and synchronisers of the manifest (cells/cells.tcl)
    case "$(tclsh tcl/manifest.tcl get "$c" kind)" in flop|sync) ;; *) continue;; esac
    ports=" $(cdl_ports "$c") "
    echo "== $c (ports:$ports)"
    # originals
    if lvs_k "build/gds/$c.gds" "$c" "$W/$c.k.orig"; then ok "$c klayout: original matches"
    else bad "$c klayout: ORIGINAL does not match (see $W/$c.k.orig.log)"; fi
    extract "build/gds/$c.gds" "$c" "$W/$c.x.orig" || { bad "$c: extraction failed"; continue; }
    if lvs_n "$W/$c.x.orig/$c.lvs.spice" "$c" "$W/$c.n.orig" "build/gds/$c.gds"; then ok "$c netgen: original (re-extracted) matches"
    else bad "$c netgen: ORIGINAL does not match (see $W/$c.n.orig.log)"; fi
    if run_to "$W/$c.f.orig.log" tclsh bench/ff/func.tcl "$c" tt --netlist "$W/$c.x.orig/$c.pex.spice"
    then ok "$c func: original (re-extracted) matches its Verilog model"
    else bad "$c func: ORIGINAL fails (see $W/$c.f.orig.log)"; fi
    # schematic side
    mutate D swapnets "build/cdl/$c.cdl" "$c" "$W/$c.swap.cdl" D CLK || { bad "$c: could not swap the CDL"; continue; }
    echo "$D"
    if run_to "$W/$c.ks.log" "$KPY" scripts/lvs_klayout.py --layout="build/gds/$c.gds" --netlist="$W/$c.swap.cdl" \
           --topcell="$c" --run_dir="$W/$c.ks" --expect-mismatch; then
        k_named "$W/$c.ks.log" "$W/$c.ks" \
            && ok "$c klayout, schematic D/CLK swapped: mismatch, $(grep -E -m1 '^pin (D|CLK) ' "$W/$c.ks.log")" \
            || bad "$c klayout, schematic swapped: mismatch, D/CLK not named (see $W/$c.ks.log)"
    else bad "$c klayout: schematic D/CLK swap NOT reported (see $W/$c.ks.log)"; fi
    if run_to "$W/$c.ns.log" bash scripts/lvs_netgen.sh --expect-mismatch --spice "build/spice/$c.lvs.spice" \
           --cdl "$W/$c.swap.cdl" --top "$c" --out "$W/$c.ns"; then
        named "$W/$c.ns/$c.out" "^(D|CLK) +\|(D|CLK) \*\*Mismatch" \
            && ok "$c netgen, schematic D/CLK swapped: pin rows D/CLK marked **Mismatch**" \
            || bad "$c netgen, schematic swapped: mismatch, D/CLK not named (see $W/$c.ns/$c.out)"
    else bad "$c netgen: schematic D/CLK swap NOT reported (see $W/$c.ns.log)"; fi
    # layout side
    mutate D swaplabels "build/gds/$c.gds" "$c" "$W/$c.gds" D CLK || { bad "$c: could not swap the labels"; continue; }
    echo "$D"
    if lvs_k "$W/$c.gds" "$c" "$W/$c.kl" --expect-mismatch; then
        k_named "$W/$c.kl.log" "$W/$c.kl" \
            && ok "$c klayout, layout labels swapped: mismatch, $(grep -E -m1 '^pin (D|CLK) ' "$W/$c.kl.log")" \
            || bad "$c klayout, labels swapped: mismatch, D/CLK not named (see $W/$c.kl.log)"
    else bad "$c klayout: layout D/CLK label swap NOT reported (see $W/$c.kl.log)"; fi
    extract "$W/$c.gds" "$c" "$W/$c.x.dmg" || { bad "$c: extraction of the copy failed"; continue; }
    if lvs_n "$W/$c.x.dmg/$c.lvs.spice" "$c" "$W/$c.nl" "$W/$c.gds" --expect-mismatch; then
        named "$W/$c.nl/$c.out" "^(D|CLK) +\|(D|CLK) \*\*Mismatch" \
            && ok "$c netgen, layout labels swapped: pin rows D/CLK marked **Mismatch**" \
            || bad "$c netgen, labels swapped: mismatch, D/CLK not named (see $W/$c.nl/$c.out)"
    else bad "$c netgen: layout D/CLK label swap NOT reported (see $W/$c.nl.log)"; fi
    if run_to "$W/$c.f.dmg.log" tclsh bench/ff/func.tcl "$c" tt --netlist "$W/$c.x.dmg/$c.pex.spice" --expect-fail
    then ok "$c func, labels swapped: $(grep -m1 'mismatches' "$W/$c.f.dmg.log")"
    else bad "$c func: D/CLK swap NOT caught by the functional simulation (see $W/$c.f.dmg.log)"; fi
done
finish mutation_sync_swap
