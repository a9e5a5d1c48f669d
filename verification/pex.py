"""RC extraction with klayout-pex (kpex, 2.5D engine) into a netlist that the benches can run.

usage: python -m verification.pex X.gds X_pex.cdl --top T --run-dir D

kpex runs from its own venv (.venv-pex, Python 3.12; `make pex-venv`), or $KPEX. It runs its own LVS
deck first and carries on with exit 0 when that mismatches, so this step fails unless its LVS log says
the netlists match. Devices stay kit models (the MIM caps black-boxed as cap_cmim, so the cap corners
still apply); wires get R and C. The MOS instances keep the models' default pre_layout=1 (their
overlap and fringe allowance), the same as the schematic: the extracted wiring adds on top of it.

Output D/ls_b_extracted.spice: two source lines naming by sha256 the GDS it was extracted from and the
CDL that kpex's LVS matched (the spec check binds an extracted run to the layout and the netlist
through them), kpex's subckt renamed T_kpex, and a wrapper T with the specification's port order that
calls it by port name (kpex orders ports its own way). The wrapper also ties each
isolbox's n-tub: kpex leaves the nBuLay tubs as nodes joined only through capacitors (its LVS has
them on vddh through the rings); each gets 100 Ohm to vddh, and the step fails unless there is one
such node per isolbox, so that no other floating node is tied by this rule. The tub-tie check of LVS
proves the rings are on vddh.
"""
import argparse
import hashlib
import os
import re
from collections import defaultdict
from pathlib import Path

from verification.runutil import (REPO, check_top, fail, fresh_run_dir, need_file, run_once_retry_crash,
                                  write_summary)

MATCH_LINE = 'Congratulations! Netlists match.'
TUB_R = 100.0
TUB_NET = 'vddh'
# the first lines of every extracted netlist: the layout it was extracted from and the netlist that
# kpex's LVS matched, by content, so that the spec check can tell that a run was of this extraction,
# of the layout whose area it judges and of the netlist that renders now
SOURCE_GDS = '* extracted by verification/pex.py from the GDS of sha256 {} ({})'
SOURCE_CDL = '* kpex LVS matched it to the CDL of sha256 {} ({})'
SOURCE_RE = {'gds': re.compile(r'(?m)^\* extracted by verification/pex\.py from the GDS of sha256 ([0-9a-f]{64}) '),
             'cdl': re.compile(r'(?m)^\* kpex LVS matched it to the CDL of sha256 ([0-9a-f]{64}) ')}


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def sources(text):
    """{'gds': sha256, 'cdl': sha256} that an extracted netlist names in its first lines; a
    missing line gives None."""
    return {k: (m.group(1) if (m := r.search(text)) else None) for k, r in SOURCE_RE.items()}


def kpex_exe():
    exe = Path(os.environ.get('KPEX') or REPO / '.venv-pex/bin/kpex')
    if not exe.is_file():
        fail(f'kpex not found at {exe}: run `make pex-venv` (klayout-pex in a Python 3.12 venv)')
    return exe


def logical_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith('+') and out:
            out[-1] += ' ' + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def parse(text, top):
    """(ports, devices {kind: count}, node -> element kinds) of kpex's subckt `top`."""
    ports, kinds, use = None, defaultdict(int), defaultdict(set)
    for ln in logical_lines(text):
        t = ln.split()
        if not t or t[0].startswith('*'):
            continue
        if t[0].upper() == '.SUBCKT':
            if t[1] != top:
                fail(f'kpex netlist holds subckt {t[1]}, expected {top}')
            ports = t[2:]
            continue
        if t[0].startswith('.'):
            continue
        pins = [x for x in t[1:] if '=' not in x]
        k = t[0][0].upper()
        if k in 'RC':
            nodes = pins[:2]
            kinds[k] += 1
        elif k == 'X':
            nodes, model = pins[:-1], pins[-1]
            kinds[model] += 1
        else:
            fail(f'kpex netlist: element kind {t[0]!r} not understood: {ln[:80]}')
        for n in nodes:
            use[n].add(k)
    if ports is None:
        fail(f'kpex netlist: no .SUBCKT {top} line')
    return ports, dict(kinds), use


def expected_devices(cdl_text):
    """Device counts by model in the CDL given to kpex (one line per finger)."""
    n = defaultdict(int)
    for ln in cdl_text.splitlines():
        t = ln.split()
        if t and t[0][0] in 'MCD' and len(t) >= 4:
            model = next((x for x in t[3:] if x.startswith(('sg13_', 'cap_', 'isolbox'))), None)
            if model:
                n[model] += 1
    return dict(n)


def safe(node):
    """A node name that ngspice vectors and `write` lines take as is: kpex's '\\$12.P0.Metal1'
    becomes 'k12_P0_Metal1' (escaped '$' and dots are hierarchy and syntax in ngspice)."""
    return re.sub(r'[^A-Za-z0-9_]', '_', node.replace('\\$', 'k').replace('$', 'k'))


def wrap(text, top, ports_spec, tubs):
    """kpex's subckt as T_kpex with safe node names and the tub ties, then the wrapper T."""
    out, kport, names = [], None, {}

    def rename(n):
        m = safe(n)
        if names.setdefault(m, n) != n:
            fail(f'kpex nodes {names[m]!r} and {n!r} map to one name {m!r}')
        return m

    for ln in logical_lines(text):
        t = ln.split()
        if not t or t[0].startswith('*'):
            out.append(ln)
            continue
        if t[0].upper() == '.SUBCKT' and t[1] == top:
            kport = t[2:]
            out.append(f'.SUBCKT {top}_kpex {" ".join(kport)}')
            continue
        if t[0].upper() == '.ENDS':
            out.append(f'* isolbox n-tub left by kpex as a capacitor-only node: tied to {TUB_NET} (see pex.py)')
            out += [f'Rtub{i} {rename(n)} {TUB_NET} {TUB_R:g}' for i, n in enumerate(tubs)]
            out.append(f'.ENDS {top}_kpex')
            continue
        if t[0].startswith('.'):
            out.append(ln)
            continue
        pins = [i for i, x in enumerate(t[1:], 1) if '=' not in x]
        nodes = pins[:2] if t[0][0].upper() in 'RC' else pins[:-1]
        out.append(' '.join(rename(x) if i in nodes else x for i, x in enumerate(t)))
    if kport is None or sorted(kport) != sorted(ports_spec):
        fail(f'kpex ports {kport} are not the specification ports {list(ports_spec)}')
    out += ['* wrapper: the specification port order, kpex subckt called by port name',
            f'.SUBCKT {top} {" ".join(ports_spec)}',
            f'Xkpex {" ".join(kport)} {top}_kpex',
            f'.ENDS {top}']
    return '\n'.join(out) + '\n'


def devices(text, top, ports):
    """The MOS devices of an extracted netlist written by wrap(), their terminals named from the
    wrapper (inner nodes as 'xkpex.<node>', ports as themselves) for the bench's overstress probes."""
    from nss import netlist
    inner, devs = False, []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].upper() == '.SUBCKT':
            inner = t[1] == f'{top}_kpex'
        elif inner:
            devs += netlist.devices(ln)
    for d in devs:
        for k in 'dgsb':
            if d[k] not in ports:
                d[k] = f'xkpex.{d[k]}'
    if not devs:
        fail(f'no MOS device in subckt {top}_kpex')
    return devs


def finish(text, top, ports_spec, cdl_text):
    """kpex's netlist `text` made into the bench's extracted netlist (below the source lines): its
    devices checked against the CDL it was matched to, the tubs tied (the capacitor-only inner
    nodes, one anonymous node per isolbox of the CDL; anything else fails, as a floating node would
    be tied wrongly), the wrapper added. Returns (netlist, element counts by kind, tubs). The spec
    check calls it again to show that an extraction file is kpex's output, finished."""
    kports, kinds, use = parse(text, top)
    want = expected_devices(cdl_text)
    got = {k: v for k, v in kinds.items() if k not in ('R', 'C')}
    if got != want:
        fail(f'kpex devices {got} differ from the CDL {want} (a capacitor dropped? see kpex log)')
    tubs = sorted(n for n, k in use.items() if k == {'C'} and n not in kports)
    if len(tubs) != want.get('isolbox', 0) or not all(re.fullmatch(r'\\?\$I\d+', n) for n in tubs):
        fail(f'capacitor-only nodes {tubs}: expected one anonymous tub per isolbox '
             f'({want.get("isolbox", 0)}); a floating node would be tied wrongly')
    return wrap(text, top, ports_spec, tubs), kinds, tubs


def run(gds, cdl, top, run_dir, ports_spec):
    exe = kpex_exe()
    gds, cdl = need_file(gds, 'GDS'), need_file(cdl, 'CDL netlist for kpex')
    check_top(gds, top)
    run_dir = fresh_run_dir(run_dir)
    env = dict(os.environ, PDK='ihp-sg13g2')
    cmd = [str(exe), '--pdk', 'ihp-sg13g2', '--gds', str(gds), '--cell', top, '--schematic', str(cdl),
           '--2.5D', '--mode', 'RC', '--threads', '2', '--blackbox', 'true', '--out-dir', str(run_dir / 'kpex')]
    rc, out, dt, crashed, attempts = run_once_retry_crash(cmd, run_dir / 'kpex.out', cwd=run_dir, env=env)
    if crashed or rc != 0:
        fail(f'kpex failed (rc={rc}); see {run_dir / "kpex.out"}')
    sub = run_dir / 'kpex' / f'{top}__{top}'
    lvs_log = sub / f'{top}_lvs.log'
    if not lvs_log.is_file():
        fail(f'kpex wrote no LVS log {lvs_log}: its result cannot be judged')
    lvs_text = lvs_log.read_text()
    if MATCH_LINE not in lvs_text or "Netlists don't match" in lvs_text:
        fail(f'kpex LVS did not match; see {lvs_log}')
    spice = sub / f'{top}_k25d_pex_netlist.spice'
    if not spice.is_file():
        fail(f'kpex wrote no netlist {spice}')
    body, kinds, tubs = finish(spice.read_text(), top, ports_spec, cdl.read_text())
    dst = run_dir / f'{top}_extracted.spice'
    head = [SOURCE_GDS.format(sha256(gds), gds), SOURCE_CDL.format(sha256(cdl), cdl)]
    dst.write_text('\n'.join(head) + '\n' + body)
    got = {k: v for k, v in kinds.items() if k not in ('R', 'C')}
    summary = dict(gds=str(gds), cdl=str(cdl), top=top, netlist=str(dst), devices=got,
                   resistors=kinds.get('R', 0), capacitors=kinds.get('C', 0), tubs_tied=tubs,
                   seconds=round(dt, 1), kpex_lvs='match', engine='kpex 2.5D RC, blackbox cap_cmim')
    write_summary(run_dir, 'pex_summary.json', summary)
    return summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument('gds')
    ap.add_argument('cdl')
    ap.add_argument('--top', required=True)
    ap.add_argument('--run-dir', required=True)
    a = ap.parse_args(argv)
    from nss import spec
    try:
        ports = spec.load().ports
    except spec.SpecError as e:
        fail(str(e))
    s = run(a.gds, a.cdl, a.top, a.run_dir, ports)
    print(f'PEX {s["top"]}: {s["resistors"]} R, {s["capacitors"]} C, devices {s["devices"]}, '
          f'{len(s["tubs_tied"])} tubs tied, {s["seconds"]} s -> {s["netlist"]}')


if __name__ == '__main__':
    main()
