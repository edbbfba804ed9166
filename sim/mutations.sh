#!/usr/bin/env bash
# Mutation tests of the simulation gate: each damaged input must make
# sim/run_sim.tcl report a failed check (exit 1; exit 2 = tool/input error
# does not count). Damaged copies are written under build/sim/mut/.
set -u
cd "$(dirname "$0")/.."
m=build/sim/mut; rm -rf "$m"; mkdir -p "$m"
expect_fail() {  # name, run_sim args...
    local name=$1; shift
    tclsh sim/run_sim.tcl "$@" --out "$m/$name" > "$m/$name.log" 2>&1; local rc=$?
    if [ $rc = 1 ]; then echo "ok   $name: detected ($(grep -m1 '^FAIL' "$m/$name.log"))"; return 0; fi
    echo "FAIL $name: run_sim exit $rc, expected 1 (check failed); log $m/$name.log"; tail -5 "$m/$name.log"; return 1
}
bad=0
# 1. cut node: the PMOS drain of sehold_inv_x1 moved off Y
sed -E '0,/^X[0-9]+ Y A VDD VDD sg13_lv_pmos/s//X0 Ycut A VDD VDD sg13_lv_pmos/' build/spice/sehold_inv_x1.pex.spice > "$m/inv_cut.pex.spice"
grep -q Ycut "$m/inv_cut.pex.spice" || { echo "FAIL: could not make the cut-node mutant"; exit 1; }
expect_fail cut_node sehold_inv_x1 ss --pex "$m/inv_cut.pex.spice" || bad=1
# 2. wrong Verilog function: sehold_inv_x2 modelled as a buffer
awk '/^module sehold_inv_x2/{f=1} f && /not \(Y, A\);/{sub(/not/,"buf"); f=0} {print}' views/verilog/sehold.v > "$m/wrong.v"
cmp -s "$m/wrong.v" views/verilog/sehold.v && { echo "FAIL: could not make the wrong-model mutant"; exit 1; }
expect_fail wrong_model sehold_inv_x2 tt --verilog "$m/wrong.v" || bad=1
# 3. tie cell modelled with the wrong value
awk '/^module sehold_tiehi/{f=1} f && /1.b1/{sub(/1.b1/,"1'"'"'b0"); f=0} {print}' views/verilog/sehold.v > "$m/wrongtie.v"
expect_fail wrong_tie sehold_tiehi ss --verilog "$m/wrongtie.v" || bad=1
# 4. leakage path in a tap: 1 MOhm between the rails
sed -E 's/^(\.subckt sehold_tap .*)$/\1\nRLEAK VDD VSS 1e6/' build/spice/sehold_tap.pex.spice > "$m/tap_leak.pex.spice"
expect_fail tap_leak sehold_tap ss --pex "$m/tap_leak.pex.spice" || bad=1
[ $bad = 0 ] && echo "PASS: every simulation mutant was detected"
exit $bad
