# Shared helpers of the mutation tests (sourced by tests/mutation/m*.sh).
# Damaged copies go under build/mutation/<test>/; nothing there is committed.
set -u
cd "$(dirname "${BASH_SOURCE[0]}")/../.."
REPO=$(pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
KPY=${KPY:-/opt/eda/bin/python}
MAGICRC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LIBGDS=build/gds/sehold.gds
LEF=views/lef/sehold.lef
nbad=0; nok=0

# cells to damage: MUT_CELLS (space separated) or every registered cell
cells() { if [ -n "${MUT_CELLS:-}" ]; then echo $MUT_CELLS; else tclsh tcl/manifest.tcl list; fi; }

# fresh work directory for test $1
workdir() { W=build/mutation/$1; rm -rf "$W"; mkdir -p "$W"; echo "work dir: $W"; }

ok()   { echo "ok   $*"; nok=$((nok+1)); }
bad()  { echo "FAIL $*"; nbad=$((nbad+1)); }

# run_to LOG cmd...: run, keep the log, return the command's exit code
run_to() { local log=$1; shift; echo "+ $*" > "$log"; "$@" >> "$log" 2>&1; }

# mutate OUTVAR args...: run scripts/mutate.py; OUTVAR gets its DAMAGE line.
# returns 0 damaged, 3 not applicable, other = error (printed)
mutate() {
    local var=$1; shift
    local o; o=$("$KPY" scripts/mutate.py "$@" 2>&1); local rc=$?
    o=$(grep -v '^Warning: Cannot properly write' <<<"$o")
    printf -v "$var" '%s' "$o"
    [ $rc = 0 ] || [ $rc = 3 ] || echo "mutate $1 error (exit $rc): $o"
    return $rc
}

# extract GDS CELL DIR: Magic re-extraction (build's commands) -> DIR/CELL.{lvs,pex}.spice
extract() {
    rm -rf "$3"
    bash tests/mutation/extract.sh "$1" "$2" "$3" > "$3.extract.log" 2>&1 \
        || { cat "$3.extract.log"; return 1; }
}

# the two LVS flows on one layout. lvs_k GDS CELL DIR [--expect-mismatch]
lvs_k() { run_to "$3.log" "$KPY" scripts/lvs_klayout.py --layout="$1" --netlist="build/cdl/$2.cdl" \
              --topcell="$2" --run_dir="$3" ${4:-}; }
# lvs_n SPICE CELL DIR GDS [--expect-mismatch]
lvs_n() { run_to "$3.log" bash scripts/lvs_netgen.sh ${5:-} --spice "$1" --cdl "build/cdl/$2.cdl" \
              --top "$2" --gds "$4" --out "$3"; }

# ports of subckt CELL in its CDL, and its internal (non-port) nets
cdl_ports() { awk -v t="$1" 'BEGIN{IGNORECASE=1} /^\+/ && on {sub(/^\+/,""); printf " %s", $0; next} {on=0} tolower($1)==".subckt" && tolower($2)==tolower(t) {on=1; for(i=3;i<=NF;i++) if ($i !~ /=/) printf " %s", $i}' "build/cdl/$1.cdl"; }
cdl_inner() {
    local ports=" $(cdl_ports "$1") "
    awk -v t="$1" 'BEGIN{IGNORECASE=1} tolower($1)==".subckt" && tolower($2)==tolower(t) {on=1; next}
        on && tolower($1) ~ /^\.ends/ {on=0}
        on && $1 ~ /^[Mm]/ {print $2; print $3; print $4; print $5}' "build/cdl/$1.cdl" | sort -u |
        while read -r n; do case "$ports" in *" $n "*) ;; *) echo "$n";; esac; done
}

finish() {  # summary line and exit code of a mutation test
    echo "$1: $nok ok, $nbad failed"
    [ $nok -gt 0 ] || { echo "FAIL $1: nothing was damaged and checked"; exit 1; }
    [ $nbad = 0 ]
}
