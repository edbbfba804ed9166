"""Run the kit's KLayout DRC (run_drc.py --no_density) and judge it from the
.lyrdb, not from the console.

usage: python drc_check.py LAYOUT.gds TOPCELL RUN_DIR [--expect RULE]
Exit 0 when the layout has no violation (or, with --expect, when RULE is
among the violations: used by the mutation tests). Prints one line per
violated rule with its count and the first location."""
import sys, os, subprocess, glob, shutil
import xml.etree.ElementTree as ET

def kit_require(tool):
    """Exit 2, naming each missing file, unless the kit files TOOL uses exist (table: tcl/kit.tcl)."""
    kit = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'tcl', 'kit.tcl')
    if subprocess.call(['tclsh', kit, 'require', tool]) != 0:
        sys.exit(2)

def main():
    kit_require('drc')
    args = sys.argv[1:]
    expect = None
    if '--expect' in args:
        i = args.index('--expect'); expect = args[i + 1]; del args[i:i + 2]
    gds, top, run_dir = args
    if not os.path.isfile(gds):
        sys.exit(f'drc_check: no such layout {gds}')
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py')
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    cmd = [sys.executable, kit, f'--path={gds}', f'--topcell={top}', f'--run_dir={run_dir}', '--no_density']
    log = open(os.path.join(run_dir, 'console.log'), 'w')
    rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT)
    dbs = glob.glob(os.path.join(run_dir, '*.lyrdb'))
    if not dbs:
        sys.exit(f'drc_check: run_drc.py (rc {rc}) wrote no .lyrdb; see {run_dir}/console.log')
    counts, first = {}, {}
    for path in dbs:
        root = ET.parse(path).getroot()
        for it in root.iter('item'):
            cat = (it.findtext('category') or '').strip().strip("'")
            counts[cat] = counts.get(cat, 0) + 1
            if cat not in first:
                v = it.find('values')
                first[cat] = (v[0].text if v is not None and len(v) else '')[:80]
    for cat in sorted(counts):
        print(f'  {cat}: {counts[cat]}  e.g. {first[cat]}')
    total = sum(counts.values())
    print(f'DRC {top}: {total} violations in {len(counts)} rules')
    if expect:
        ok = expect in counts
        print(f'expected rule {expect}: {"found" if ok else "NOT found"}')
        sys.exit(0 if ok else 1)
    sys.exit(0 if total == 0 and rc == 0 else 1)

main()
