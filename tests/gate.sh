#!/usr/bin/env bash
# The sehold gate: runs every check listed in tests/gate.d/*.list in parallel
# and prints "N passed, N failed". A list line is "name|command"; the command
# runs from the repository root and passes by exiting 0. Blank lines and
# lines starting with # are skipped. GATE_JOBS sets the parallelism
# (default: the number of cores); GATE_ONLY=regex runs a subset.
set -u
cd "$(dirname "$0")/.."
if [ -n "${GATE_ONLY:-}" ]; then out=${GATE_OUT:-build/gate.only.$$}; else out=${GATE_OUT:-build/gate}; fi
export GATE_DIR=$out
rm -rf "$out"; mkdir -p "$out"
jobs=${GATE_JOBS:-$(nproc)}
only=${GATE_ONLY:-.}
list=$(cat tests/gate.d/*.list | grep -v '^\s*#' | grep -v '^\s*$' | grep -E "^[^|]*($only)[^|]*\|" || true)
n=$(printf '%s\n' "$list" | grep -c . || true)
# two lines of one name would run at once into the same log and result
dups=$(printf '%s\n' "$list" | grep . | cut -d'|' -f1 | sort | uniq -d)
if [ -n "$dups" ]; then echo "gate: check names listed twice in tests/gate.d/*.list: $(echo $dups)"; echo "0 passed, 1 failed"; exit 1; fi
[ "$n" -gt 0 ] || { echo "gate: no check matched"; echo "0 passed, 1 failed"; exit 1; }
echo "gate: $n checks, $jobs in parallel; logs in $out/"
start=$(date +%s)
run_one() {
    name=${1%%|*}; cmd=${1#*|}
    t0=$(date +%s)
    if bash -c "$cmd" > "$GATE_DIR/$name.log" 2>&1; then r=PASS; else r=FAIL; fi
    echo "$r $name ($(( $(date +%s) - t0 )) s)"
    echo "$r" > "$GATE_DIR/$name.result"
}
export -f run_one
printf '%s\n' "$list" | grep . | xargs -P "$jobs" -I{} bash -c 'run_one "$@"' _ {}
pass=$(cat $out/*.result 2>/dev/null | grep -c PASS || true)
fail=$(cat $out/*.result 2>/dev/null | grep -c FAIL || true)
missing=$(( n - pass - fail ))
fail=$(( fail + missing ))
[ "$missing" -gt 0 ] && echo "---- $missing checks left no result (counted as failed)"
for f in $out/*.result; do
    [ -e "$f" ] || continue
    [ "$(cat "$f")" = FAIL ] || continue
    nm=$(basename "$f" .result)
    echo "---- FAIL $nm: last lines of $out/$nm.log"
    tail -n 15 "$out/$nm.log" | sed 's/^/    /'
done
echo "gate time: $(( $(date +%s) - start )) s"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
