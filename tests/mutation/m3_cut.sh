#!/usr/bin/env bash
# Mutation 3: an inner node cut. For every cell with an unlabelled Metal1 net
# that joins drain contacts to gate contacts (buffers: the link between the two
# stages; tie cells: the X node), scripts/mutate.py cut erases a band of that
# Metal1 between the two groups of contacts, so the gates it drove float.
# Must fail, each naming an inner (non-port) net of the schematic, and pass on
# the undamaged cell:
#   KLayout LVS (lvsdb "net mismatch ... schematic <inner net>"),
#   netgen LVS on the Magic re-extraction ("Net: <inner net>" among the
#   mismatched nets),
#   the extracted simulation at tt on the re-extracted C netlist: sim/run_sim.tcl
#   --pex (exit 1 with a "FAIL vector" line, output vs the Verilog model), or
#   for clocked cells bench/ff/func.tcl --netlist --expect-fail (Q differs
#   from the Verilog model on some cycles).
# (Swapped inputs of an asymmetric cell: mutation 7, D/CLK of sync2.)
source "$(dirname "$0")/lib.sh"
workdir m3_cut
for c in $(cells); do
    mutate D cut "build/gds/$c.gds" "$c" "$W/$c.gds"; rc=$?
    [ $rc = 3 ] && { echo "skip $c: ${D#mutate: }"; continue; }
    [ $rc = 0 ] || { bad "$c: could not damage"; continue; }
    echo "$D"
    inner=$(cdl_inner "$c" | paste -sd'|')
    [ -n "$inner" ] || { bad "$c: the schematic has no inner net"; continue; }
    echo "schematic inner nets of $c: $inner"
    if lvs_k "build/gds/$c.gds" "$c" "$W/$c.k.orig"; then ok "$c klayout: original matches"
    else bad "$c klayout: ORIGINAL does not match (see $W/$c.k.orig.log)"; fi
    if lvs_k "$W/$c.gds" "$c" "$W/$c.k.dmg" --expect-mismatch; then
        l=$(grep -Ei -m1 "net mismatch: layout .* schematic ($inner) " "$W/$c.k.dmg.log")
        [ -n "$l" ] && ok "$c klayout: mismatch on the inner net: $(sed 's/^ *//' <<<"$l")" \
                    || bad "$c klayout: mismatch, but no inner net ($inner) named (see $W/$c.k.dmg.log)"
    else bad "$c klayout: damaged copy NOT reported as mismatch (see $W/$c.k.dmg.log)"; fi
    extract "build/gds/$c.gds" "$c" "$W/$c.x.orig" && extract "$W/$c.gds" "$c" "$W/$c.x.dmg" \
        || { bad "$c: extraction failed"; continue; }
    if lvs_n "$W/$c.x.orig/$c.lvs.spice" "$c" "$W/$c.n.orig" "build/gds/$c.gds"; then ok "$c netgen: original (re-extracted) matches"
    else bad "$c netgen: ORIGINAL does not match (see $W/$c.n.orig.log)"; fi
    if lvs_n "$W/$c.x.dmg/$c.lvs.spice" "$c" "$W/$c.n.dmg" "$W/$c.gds" --expect-mismatch; then
        l=$(sed -n '/^NET mismatches/,/^Netlists do not match/p' "$W/$c.n.dmg/$c.out" | grep -Eio "Net: ($inner) " | head -1)
        [ -n "$l" ] && ok "$c netgen: mismatch, $l" \
                    || bad "$c netgen: mismatch, but no inner net ($inner) named (see $W/$c.n.dmg/$c.out)"
    else bad "$c netgen: damaged copy NOT reported as mismatch (see $W/$c.n.dmg.log)"; fi
    # extracted simulation (tt) on the re-extracted C netlists: original passes,
    # the copy fails. Combinational/tie cells: sim/run_sim.tcl (exhaustive
    # vectors vs the Verilog model); cells of bench func in the manifest
    # (cells/cells.tcl: flops, synchronisers): the flop functional check
    # bench/ff/func.tcl (cycle by cycle vs the Verilog model).
    case " $(tclsh tcl/manifest.tcl get "$c" benches) " in
    *" func "*)
        if run_to "$W/$c.s.orig.log" tclsh bench/ff/func.tcl "$c" tt --netlist "$W/$c.x.orig/$c.pex.spice"
        then ok "$c func: original (re-extracted) matches the Verilog model"
        else bad "$c func: ORIGINAL fails (see $W/$c.s.orig.log)"; fi
        if run_to "$W/$c.s.dmg.log" tclsh bench/ff/func.tcl "$c" tt --netlist "$W/$c.x.dmg/$c.pex.spice" --expect-fail
        then ok "$c func: damaged copy fails: $(grep -m1 'mismatches' "$W/$c.s.dmg.log")"
        else bad "$c func: damaged copy not caught: $(grep -m1 'mismatches' "$W/$c.s.dmg.log") (see $W/$c.s.dmg.log)"; fi ;;
    *)
        if run_to "$W/$c.s.orig.log" tclsh sim/run_sim.tcl "$c" tt --pex "$W/$c.x.orig/$c.pex.spice" --out "$W/$c.s.orig"
        then ok "$c sim: original (re-extracted) matches the Verilog model"
        else bad "$c sim: ORIGINAL fails (see $W/$c.s.orig.log)"; fi
        run_to "$W/$c.s.dmg.log" tclsh sim/run_sim.tcl "$c" tt --pex "$W/$c.x.dmg/$c.pex.spice" --out "$W/$c.s.dmg"; rc=$?
        l=$(grep -m1 '^FAIL vector' "$W/$c.s.dmg.log")
        if [ $rc = 1 ] && [ -n "$l" ]; then ok "$c sim: damaged copy fails: $l"
        else bad "$c sim: damaged copy not caught (run_sim exit $rc; see $W/$c.s.dmg.log)"; fi ;;
    esac
done
finish mutation_cut
