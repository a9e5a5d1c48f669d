"""LVS of a layout against its CDL: the kit's run_lvs.py (deep mode, deck unchanged), judged from its
log and report, plus the two checks the kit deck lacks.

usage: python -m verification.lvs X.gds X.cdl --top T --run-dir D

run_lvs.py exits 0 on a mismatch, so the verdict is all of:
  1. its log says 'Congratulations! Netlists match.' and its summary Status is PASS;
  2. every circuit, net, device and pin pair of the .lvsdb cross-reference is a Match, each matched
     pin pair carries the same name on both sides (the xref alone says Match when two pins' names are
     swapped), and matched devices agree in size (MOS W and L, cap_cmim w and l, isolbox a and p)
     and, for MOS, in finger count: the deck merges a layout's fingers into one device and compares
     W x m and L only, so a netlist with another ng passes it, although the kit's models then
     derive junction areas and perimeters for a device that is not the drawn one. The layout's
     count is the merged device's parts (its combined abstracts plus one); the netlist's is ng x m
     summed over the CDL lines in parallel with the matched one (same model, L, gate, bulk and
     source/drain nets: what the deck merges on its side);
  3. port order: the CDL's .subckt line lists the ports in the specification's interface order (the
     deck matches pins by name, so a swap there would pass it while every bench that instantiates
     the block by position is wired wrongly);
  4. tub ties: each isolbox's contact ring is on the vddh net. The kit deck extracts the n-tub as a
     net of its own (IHP-Open-PDK issue 875), so the CDL puts each tub on `tub_<box>` and LVS cannot
     see the tie; this check probes the ring's Metal1 in a connectivity extraction of the metal stack.
"""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from verification.runutil import (check_top, fail, fresh_run_dir, kit_tech, need_file, run_once_retry_crash,
                                  write_summary)

SIZES = {'sg13_lv_': ('W', 'L'), 'sg13_hv_': ('W', 'L'), 'cap_cmim': ('w', 'l'), 'isolbox': ('a', 'p')}
TOL = 1e-9          # relative; the deck itself has no tolerance (a 5 nm step must fail)
ST = db.NetlistCrossReference
MATCH_LINE = 'Congratulations! Netlists match.'
# metal stack for the tub-tie probe: (drawing, text) layers and the vias between them
STACK = [((8, 0), (8, 25)), ((10, 0), (10, 25)), ((30, 0), (30, 25)), ((50, 0), (50, 25)),
         ((67, 0), (67, 25)), ((126, 0), (126, 25))]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
TUB_NET = 'vddh'


def name(o):
    if o is None:
        return None
    return o.expanded_name() if hasattr(o, 'expanded_name') else o.name


MOS_LINE = re.compile(r'^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$', re.I)


SUFFIX = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15}


def spice_number(text):
    """A SPICE value with its scale suffix ('0.13u', '130n', '1.3e-7', '2'); ValueError otherwise."""
    m = re.fullmatch(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*', text.strip().lower())
    if not m:
        raise ValueError(f'not a number: {text!r}')
    return float(m.group(1)) * SUFFIX.get(m.group(2) or '', 1.0)


def count(text):
    """A device count (ng, m): a whole number of at least 1, written '5', '5.0' or '5e0'."""
    v = spice_number(text)
    if v != int(v) or v < 1:
        raise ValueError(f'{text!r} is not a whole count of at least 1')
    return int(v)


def cdl_fingers(cdl):
    """{device name (upper case, without the M): fingers} from the CDL's MOS lines: ng x m summed
    over the lines in parallel with it (same model, L, gate, bulk and source/drain pair), as the
    deck merges them on its side. A MOS line whose ng, m or L cannot be read, or whose ng or m is
    not a whole count, fails: a count that cannot be made is never a pass."""
    text = re.sub(r'\n\+', ' ', Path(cdl).read_text())          # continuation lines
    lines = []
    for ln in text.splitlines():
        m = MOS_LINE.match(ln.strip())
        if not m:
            continue
        name, d, g, s_, b, model, rest = m.groups()
        params = {k.lower(): v for k, v in re.findall(r'(\w+)\s*=\s*(\S+)', rest)}
        try:
            ng, mult = count(params.get('ng', '1')), count(params.get('m', '1'))
            l = round(spice_number(params['l']) * 1e12)         # L in pm: 0.13u and 130n alike
        except (KeyError, ValueError) as e:
            fail(f'{cdl}: MOS line {name}: ng, m or L unreadable ({e}): {ln.strip()}')
        lines.append((name.upper(), (model.lower(), l, g, b, frozenset((d, s_))), ng * mult))
    return {name: sum(f for _, k2, f in lines if k2 == key) for name, key, _ in lines}


def compare_report(lvsdb, fingers=None):
    """Every pair that is not a Match, pin pairs whose names differ, and size disagreements
    (with `fingers`, cdl_fingers() of the netlist, also each MOS's finger count)."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    x = lvs.xref()
    bad, sizes, n = [], [], {'nets': 0, 'devices': 0, 'pins': 0, 'circuits': 0}
    for cp in x.each_circuit_pair():
        n['circuits'] += 1
        cname = name(cp.first()) or name(cp.second())
        if cp.status() != ST.Match:
            bad.append(f'circuit {cname}: {cp.status()}')
        for kind, it in (('nets', x.each_net_pair), ('devices', x.each_device_pair), ('pins', x.each_pin_pair)):
            for p in it(cp):
                n[kind] += 1
                a, b = p.first(), p.second()
                if p.status() != ST.Match or a is None or b is None:
                    st = 'unpaired' if p.status() == ST.Match else p.status()
                    bad.append(f'{kind[:-1]} layout={name(a)} schematic={name(b)}: {st}')
                elif kind == 'pins' and name(a).lower() != name(b).lower():
                    bad.append(f'pin layout={name(a)} schematic={name(b)}: names differ')
                elif kind == 'devices':
                    cls = a.device_class().name.lower()
                    if fingers is not None and cls.startswith(('sg13_lv_', 'sg13_hv_')):
                        nl = 1 + len(list(a.each_combined_abstract()))
                        ns = fingers.get(name(b).upper())
                        if ns != nl:
                            sizes.append(f'{cls} {name(a)}/{name(b)} fingers: layout {nl} schematic {ns}')
                    for pre, params in SIZES.items():
                        if cls.startswith(pre):
                            for q in params:
                                vl, vs = a.parameter(q), b.parameter(q)
                                if abs(vl - vs) > TOL * max(abs(vl), abs(vs), 1e-30):
                                    sizes.append(f'{cls} {name(a)}/{name(b)} {q}: layout {vl:g} schematic {vs:g}')
    if n['circuits'] == 0 or n['devices'] == 0:
        bad.append('the cross-reference holds no circuit or no device: nothing was compared')
    return bad, sizes, n


def port_order(cdl, top, ports):
    """[] if the .subckt line of `top` lists exactly `ports` in order, else the complaint."""
    for line in Path(cdl).read_text().splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == '.subckt' and t[1] == top:
            got = t[2:]
            if got != list(ports):
                return [f'port order: .subckt {top} {" ".join(got)}; the specification says {" ".join(ports)}']
            return []
    return [f'port order: no .subckt {top} line in {cdl}']


def tub_ties(gds, top):
    """(boxes found, complaints): every isolbox's contact ring must be on the vddh net."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    metals = []
    for i, (drw, txt) in enumerate(STACK):
        m = l2n.make_layer(ly.layer(*drw), f'm{i}')
        t = l2n.make_text_layer(ly.layer(*txt), f't{i}')
        l2n.connect(m)
        l2n.connect(m, t)
        metals.append(m)
    for i, v in enumerate(VIAS):
        vl = l2n.make_layer(ly.layer(*v), f'v{i}')
        l2n.connect(metals[i], vl)
        l2n.connect(vl, metals[i + 1])
    l2n.extract_netlist()
    boxes, bad = 0, []
    for inst in cell.each_inst():
        if not inst.cell.name.lower().startswith('isolbox'):
            continue
        boxes += 1
        bb = inst.dbbox()
        # the ring's Metal1 runs 0.37..0.65 inside the outer edge (the PCell's own geometry)
        probe = db.DPoint(bb.center().x, bb.top - 0.51)
        net = l2n.probe_net(metals[0], probe)
        got = net.expanded_name() if net is not None else None
        if got is None or got.lower() != TUB_NET:
            bad.append(f'isolbox at ({bb.left:.2f}, {bb.bottom:.2f}): ring on net {got}, expected {TUB_NET}')
    if boxes == 0:
        bad.append('no isolbox instance found: the tub-tie check found nothing to check')
    return boxes, bad


def run(gds, cdl, top, run_dir, ports):
    kit = kit_tech()
    gds, cdl = need_file(gds, 'GDS'), need_file(cdl, 'CDL netlist')
    check_top(gds, top)
    run_dir = fresh_run_dir(run_dir)
    script = need_file(kit / 'lvs' / 'run_lvs.py', "the kit's run_lvs.py")
    cmd = [sys.executable, str(script), f'--layout={gds}', f'--netlist={cdl}', f'--topcell={top}',
           f'--run_dir={run_dir}', '--run_mode=deep']
    rc, out, dt, crashed, attempts = run_once_retry_crash(cmd, run_dir / 'run_lvs.out', cwd=run_dir)
    if crashed:
        fail(f'KLayout crashed twice running LVS; see {run_dir / "run_lvs.out"}')
    m = re.search(r'\|\s*Status\s*\|\s*(\w+)', out)
    status = m.group(1) if m else None
    matched = MATCH_LINE in out
    mismatch_line = "Netlists don't match" in out
    lvsdb = run_dir / f'{gds.stem}.lvsdb'
    if rc != 0 or status is None or not lvsdb.is_file() or matched == mismatch_line:
        fail(f'run_lvs.py gave no verdict (rc={rc}, status={status}, match line {matched}, '
             f'mismatch line {mismatch_line}); see {run_dir / "run_lvs.out"}')
    bad, sizes, n = compare_report(lvsdb, cdl_fingers(cdl))
    order = port_order(cdl, top, ports)
    boxes, tubs = tub_ties(gds, top)
    ok = status == 'PASS' and matched and not bad and not sizes and not order and not tubs
    summary = dict(gds=str(gds), cdl=str(cdl), top=top, verdict='PASS' if ok else 'FAIL', kit_status=status,
                   kit_match_line=matched, mismatches=bad, size_mismatches=sizes, port_order=order,
                   tub_ties=tubs, isolboxes=boxes, pairs=n, seconds=round(dt, 1), attempts=attempts,
                   deck="kit's run_lvs.py, unchanged", lvsdb=str(lvsdb))
    write_summary(run_dir, 'lvs_summary.json', summary)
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
    p = s['pairs']
    print(f'LVS {s["top"]}: {s["verdict"]} (kit status {s["kit_status"]}; {p["devices"]} devices, {p["nets"]} nets, '
          f'{p["pins"]} pins compared; {s["isolboxes"]} tub ties checked; {s["seconds"]} s)')
    for line in s['mismatches'] + s['size_mismatches'] + s['port_order'] + s['tub_ties']:
        print('  ' + line)
    sys.exit(0 if s['verdict'] == 'PASS' else 1)


if __name__ == '__main__':
    main()
