"""Shared bits of the DRC/LVS/PEX wrappers: argument checks, running kit scripts, crash retry, summaries."""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[1]
# A KLayout segfault shows up as one of these in the kit scripts' output (they run `klayout -b` in a shell).
CRASH = re.compile(r'Segmentation fault|SIGSEGV|signal 11|exit status 139|returned -11|core dumped', re.I)


def fail(msg, code=2):
    print(f'error: {msg}', file=sys.stderr)
    sys.exit(code)


def need_file(path, what):
    p = Path(path)
    if not p.is_file():
        fail(f'{what} not found: {p}')
    return p.resolve()


def kit_tech():
    root = os.environ.get('PDK_ROOT')
    if not root:
        fail('PDK_ROOT is not set (expected the folder holding ihp-sg13g2)')
    tech = Path(root) / 'ihp-sg13g2/libs.tech/klayout/tech'
    if not tech.is_dir():
        fail(f'{tech} not found: PDK_ROOT does not hold ihp-sg13g2')
    return tech


def check_top(gds, top):
    """Catch an unreadable layout or an unknown cell before the kit scripts, which would fail later
    with a less direct message."""
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        fail(f'{gds}: KLayout cannot read it as a layout: {e}')
    names = [c.name for c in ly.top_cells()]
    if ly.cell(top) is None:
        fail(f'cell {top!r} not in {gds} (top cells: {", ".join(names)})')


def run_once_retry_crash(cmd, log, cwd=None, env=None):
    """Run cmd, tee to log. A crashed KLayout (segfault) is retried once; any other failure is final."""
    for attempt in (1, 2):
        t0 = time.time()
        try:
            p = subprocess.run(cmd, cwd=cwd, env=env, text=True, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT)
        except FileNotFoundError as e:
            fail(f'cannot run {cmd[0]}: {e}')
        out, dt = p.stdout, time.time() - t0
        Path(log).write_text(out)
        crashed = p.returncode < 0 or p.returncode == 139 or CRASH.search(out)
        if crashed and attempt == 1:
            print(f'warning: KLayout crashed (rc={p.returncode}), retrying once; log {log}', file=sys.stderr)
            continue
        return p.returncode, out, dt, bool(crashed), attempt
    raise AssertionError('unreachable')


MARKER = '.nss_run'


def fresh_run_dir(run_dir, marker=MARKER):
    """An empty run folder: the kit scripts append to logs they find there, so an old run's errors
    would be read as this run's. A folder that exists must be one of ours (it holds the marker file
    that this function leaves, or nothing), so that a wrong --run-dir never deletes sources."""
    import shutil
    d = Path(run_dir).resolve()
    if d.exists():
        if any(d.iterdir()) and not (d / marker).is_file():
            fail(f'{d} is not an empty folder nor a previous run of this step (no {marker}); '
                 'choose another --run-dir')
        shutil.rmtree(d)
    d.mkdir(parents=True)
    (d / marker).write_text('a run folder of nanostack-shifter; the next run empties it\n')
    return d


def write_summary(run_dir, name, data):
    path = Path(run_dir) / name
    path.write_text(json.dumps(data, indent=2, sort_keys=True) + '\n')
    return path
