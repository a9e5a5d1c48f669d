"""Run the kit's full KLayout DRC deck (main + extra rules; density/fill off) and count the results.

usage: python -m verification.drc X.gds --top T --run-dir D
Exit 0 only with zero results in the lyrdb. The count comes from the lyrdb (klayout.rdb), never
from run_drc.py's exit code: it also exits 0 when a rule table raised an exception.
"""
import argparse
import sys

import klayout.rdb as rdb

from verification.runutil import (check_top, fail, fresh_run_dir, kit_tech, need_file, run_once_retry_crash,
                                  write_summary)

MIN_CATEGORIES = 500   # the full deck defines ~860 rule categories; far fewer means tables did not run


def count(lyrdb):
    db = rdb.ReportDatabase('')
    db.load(str(lyrdb))
    per_rule, ncat = {}, 0
    for cat in db.each_category():
        ncat += 1
        if cat.num_items():
            per_rule[cat.name()] = cat.num_items()
    return per_rule, ncat


def run(gds, top, run_dir):
    deck = need_file(kit_tech() / 'drc/run_drc.py', 'kit DRC script')
    gds = need_file(gds, 'GDS')
    check_top(gds, top)
    run_dir = fresh_run_dir(run_dir)
    # The project venv's pip klayout provides klayout.db for run_drc.py; the deck itself runs in `klayout -b`.
    cmd = [sys.executable, str(deck), f'--path={gds}', f'--topcell={top}', f'--run_dir={run_dir}',
           '--run_mode=deep', '--no_density']
    rc, out, dt, crashed, attempts = run_once_retry_crash(cmd, run_dir / 'run_drc.out', cwd=run_dir)
    if crashed:
        fail(f'KLayout crashed twice running DRC; see {run_dir / "run_drc.out"}')
    # run_drc.py exits 1 when it found violations; only other codes or a table exception mean a failed run
    found = rc == 1 and 'Violations were detected' in out
    if (rc != 0 and not found) or 'generated an exception' in out:
        fail(f'run_drc.py failed (rc={rc}); see {run_dir / "run_drc.out"}')
    reports = sorted(run_dir.glob('*_full.lyrdb')) or sorted(run_dir.glob('*.lyrdb'))
    if not reports:
        fail(f'no lyrdb written in {run_dir}')
    per_rule, ncat = {}, 0
    for r in reports:
        pr, nc = count(r)
        ncat += nc
        for k, v in pr.items():
            per_rule[k] = per_rule.get(k, 0) + v
    if ncat < MIN_CATEGORIES:
        fail(f'only {ncat} rule categories in {reports}: the full deck did not run')
    total = sum(per_rule.values())
    summary = dict(gds=str(gds), top=top, errors=total, per_rule=per_rule, categories=ncat,
                   seconds=round(dt, 1), attempts=attempts, lyrdb=[str(r) for r in reports],
                   options='--run_mode=deep --no_density (extra rules on)')
    write_summary(run_dir, 'drc_summary.json', summary)
    return summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument('gds')
    ap.add_argument('--top', required=True)
    ap.add_argument('--run-dir', required=True)
    a = ap.parse_args(argv)
    s = run(a.gds, a.top, a.run_dir)
    verdict = 'FAIL' if s['errors'] else 'PASS'
    print(f'DRC {s["top"]}: {verdict}, {s["errors"]} result(s) over {s["categories"]} rule categories, {s["seconds"]} s')
    for rule, n in sorted(s['per_rule'].items()):
        print(f'  {rule:24s} {n}')
    sys.exit(1 if s['errors'] else 0)


if __name__ == '__main__':
    main()
