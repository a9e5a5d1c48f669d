"""LVS of a layout against its CDL: the kit's run_lvs.py (deep mode, deck unchanged), judged from its
log and report, plus the two checks the kit deck lacks.

usage: python -m verification.lvs X.gds X.cdl --top T --run-dir D

run_lvs.py exits 0 on a mismatch, so the verdict is all of:
  1. its log says 'Congratulations! Netlists match.' and its summary Status is PASS;
  2. every circuit, net, device and pin pair of the .lvsdb cross-reference is a Match, each matched
     pin pair carries the same name on both sides (the xref alone says Match when two pins' names are
     swapped), and matched devices agree in size (MOS W and L, cap_cmim w and l, isolbox a and p).
     The deck merges a layout's fingers into one device and compares W x m and L only, and reads
     an isolbox's a and p where the line states them; the kit's models derive a MOS line's
     junctions from its ng (unless as/ad/ps/pd are given) and simulate an isolbox from its w and l.
     So, from the netlist as KLayout's own SPICE reader reads it (continuations, comments, case,
     subcircuits flattened): each matched MOS is one line with m=1, ng equal to the drawn fingers
     (the merged layout device's combined abstracts plus one), no parameter but W, L, ng and m, and
     a name of its own; each isolbox line states w and l, no m, and any a and p it states are its
     w x l and 2 (w + l); no subcircuit call carries parameters (KLayout ignores them, ngspice
     does not);
  3. port order: the .subckt line, as KLayout reads it, lists the ports in the specification's
     interface order (the deck matches pins by name, so a swap there would pass it while every
     bench that instantiates the block by position is wired wrongly);
  4. tub ties: each isolbox's n-tub is on the vddh net. The kit deck extracts the n-tub as a net
     of its own (IHP-Open-PDK issue 875), so the CDL puts each tub on `tub_<box>` and LVS cannot
     see the tie; this check follows each nBuLay region through the NWell ring, its n+ taps and
     their contacts up the metal stack, in a connectivity extraction of the drawing.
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


# the MOS line parameters the gate can vouch for: W, L and m (the deck compares W x m and L), ng
# (the gate counts fingers) and the junctions (the gate requires them absent: KLayout reads AS and
# AD as 0 when they are not given)
MOS_PARAMS = {'W', 'L', 'M', 'NG', 'AS', 'AD', 'PS', 'PD'}


class _Reader(db.NetlistSpiceReaderDelegate):
    """KLayout's SPICE reader, as the kit deck runs it (continuation and comment lines, case, '.end',
    subcircuits and their scope read by the same engine), keeping what the deck drops: each MOS
    line's ng, m and junction parameters, and each isolbox's w and l beside its a and p. Like the
    kit's reader, an isolbox 'D' line is read with three nodes."""

    def __init__(self):
        super().__init__()
        self.problems, self.isolboxes = [], []

    def parse_element(self, s, element):
        if element == 'D' and 'isolbox' in s.lower():
            element = 'Q'
        try:
            data = super().parse_element(s, element)
            if element == 'X' and dict(data.parameters):
                # KLayout ignores parameters on a subcircuit call (m=2 included); ngspice does not
                self.problems.append(f'a subcircuit call ({s.strip()[:60]}) has parameters {dict(data.parameters)}: '
                                     f'the kit deck ignores them, a simulation does not')
            return data
        except RuntimeError:
            # as the kit's reader: a C, R or L line without a value (cap_cmim w l) gets a dummy one
            if element in 'CRL':
                return super().parse_element(f'{s} {element}={"1e-18" if element == "C" else "0"}', element)
            raise

    def element(self, circuit, el, name, model, value, nets, params):
        nl = circuit.netlist()
        model = model.lower()
        if el == 'M':
            cls = nl.device_class_by_name(model)
            if cls is None:
                cls = db.DeviceClassMOS4Transistor()
                cls.name = model
                for q in ('NG', 'MULT', 'AS', 'AD', 'PS', 'PD'):
                    cls.add_parameter(db.DeviceParameterDefinition(q, q, 0.0, False))
                nl.add(cls)
            d = circuit.create_device(cls, name)
            for t, n in zip('DGSB', nets):
                d.connect_terminal(t, n)
            other = sorted(set(params) - MOS_PARAMS)
            if other:
                self.problems.append(f'{circuit.name}/{name}: parameter(s) {", ".join(other)} on a MOS line: the kit '
                                     f'deck compares W x m and L only, so it cannot show what they change')
            for q in ('NG', 'M'):
                v = params.get(q, 1.0)
                if v != int(v) or v < 1:
                    self.problems.append(f'{circuit.name}/{name}: {q.lower()}={v:g} is not a whole count of at least 1')
            d.set_parameter('L', params.get('L', 0.0) * 1e6)
            d.set_parameter('W', params.get('W', 0.0) * 1e6)
            d.set_parameter('NG', params.get('NG', 1.0))
            d.set_parameter('MULT', params.get('M', 1.0))
            for q in ('AS', 'AD', 'PS', 'PD'):
                d.set_parameter(q, params.get(q, 0.0))
        elif model.startswith('isolbox'):
            self.isolboxes.append((circuit.name, name, dict(params)))
        return True


def cdl_devices(cdl, top):
    """(MOS devices, isolbox lines, problems, the .subckt line's pins) of the CDL's top circuit as
    KLayout reads it, its
    subcircuits flattened into it: each MOS {'name', 'key', 'ng', 'm', 'w', 'junctions'}, where
    'key' is what makes lines parallel for the deck (model, L, gate, bulk, source/drain pair)."""
    reader = _Reader()
    netlist = db.Netlist()
    try:
        netlist.read(str(cdl), db.NetlistSpiceReader(reader))
    except RuntimeError as e:
        fail(f'{cdl}: KLayout cannot read it: {e}')
    c = netlist.circuit_by_name(top.upper()) or netlist.circuit_by_name(top)
    if c is None:
        fail(f'{cdl}: no .subckt {top}')
    pins = [p.name() for p in c.each_pin()]
    for sub in list(netlist.each_circuit()):
        if sub.name not in (c.name, '.TOP') and sub.has_refs():
            netlist.flatten_circuit(sub)
    devs = []
    for d in c.each_device():
        net = {t: (d.net_for_terminal(t).expanded_name() if d.net_for_terminal(t) else None) for t in 'DGSB'}
        key = (d.device_class().name, round(d.parameter('L') * 1e6), net['G'], net['B'],
               frozenset((net['D'], net['S'])))
        devs.append(dict(name=d.expanded_name().upper(), key=key, ng=int(d.parameter('NG')),
                         m=int(d.parameter('MULT')), w=d.parameter('W'),
                         junctions={q.lower(): d.parameter(q) for q in ('AS', 'AD', 'PS', 'PD') if d.parameter(q)}))
    boxes = [(n, p) for circ, n, p in reader.isolboxes if circ == c.name]
    names = [d['name'] for d in devs]
    problems = reader.problems + [f'device name {n} is on {names.count(n)} MOS lines: a device must be named once'
                                  for n in sorted(set(names)) if names.count(n) > 1]
    return devs, boxes, problems, pins


def mos_problems(devs, cls, a, b, nl):
    """The matched layout device `a` (nl fingers) against the netlist lines in parallel with the
    schematic device `b`: one line, m=1, ng the drawn fingers, no junction parameters stated. The
    kit's models derive a line's junction areas and perimeters from its ng (unless as/ad/ps/pd are
    given), so any other description simulates a device that is not the drawn one."""
    me = next((x for x in devs if x['name'] == name(b).upper()), None)
    tag = f'{cls} {name(a)}/{name(b)}'
    if me is None:
        return [f'{tag} fingers: layout {nl} schematic None (the device is not in the netlist as read)']
    group = [x for x in devs if x['key'] == me['key']]
    ns = sum(x['ng'] * x['m'] for x in group)
    if ns != nl:
        return [f'{tag} fingers: layout {nl} schematic {ns}']
    out = []
    if len(group) > 1 or me['m'] != 1:
        out.append(f'{tag} lines: drawn as one device of {nl} fingers, the netlist gives '
                   f'{", ".join(x["name"] + " ng=" + str(x["ng"]) + " m=" + str(x["m"]) for x in group)}; '
                   f'the model derives each line\'s junctions from its own ng: write one line with ng={nl} m=1')
    for x in group:
        if x['junctions']:
            out.append(f'{tag} junctions: the netlist states {x["junctions"]} for {x["name"]}; the kit deck '
                       f'does not compare them with the layout (leave them out: the model derives them from ng)')
    return out


def isolbox_problems(boxes):
    """An isolbox line states its w and l (the simulation uses them; without them the model's
    defaults), has no multiplier, and any a and p it states (the deck compares those) are its
    w x l and 2 (w + l)."""
    out = []
    for n, p in boxes:
        w, l = p.get('W'), p.get('L')
        if p.get('M', 1.0) != 1.0:
            out.append(f'isolbox {n}: m={p["M"]:g}: the deck compares one box, a simulation multiplies it')
        if w is None or l is None:
            out.append(f'isolbox {n}: no w and l stated: a simulation takes the model\'s default size, '
                       f'which the deck never sees')
            continue
        for q, want, f, unit in (('A', w * l, 1e12, 'um2'), ('P', 2 * (w + l), 1e6, 'um')):
            if q in p and abs(p[q] - want) > TOL * max(abs(want), 1e-30):
                out.append(f'isolbox {n}: {q.lower()}={p[q] * f:g} {unit} stated, but its w x l = {w * 1e6:g} x '
                           f'{l * 1e6:g} um gives {want * f:g} {unit}: the deck compares a and p, the simulation '
                           f'uses w and l')
    return out


def compare_report(lvsdb, cdl_devs=None):
    """Every pair that is not a Match, pin pairs whose names differ, and size disagreements (with
    `cdl_devs`, cdl_devices()[0] of the netlist, also each MOS's fingers, lines and junctions)."""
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
                    if cdl_devs is not None and cls.startswith(('sg13_lv_', 'sg13_hv_')):
                        sizes += mos_problems(cdl_devs, cls, a, b, 1 + len(list(a.each_combined_abstract())))
                    for pre, params in SIZES.items():
                        if cls.startswith(pre):
                            for q in params:
                                vl, vs = a.parameter(q), b.parameter(q)
                                if abs(vl - vs) > TOL * max(abs(vl), abs(vs), 1e-30):
                                    sizes.append(f'{cls} {name(a)}/{name(b)} {q}: layout {vl:g} schematic {vs:g}')
    if n['circuits'] == 0 or n['devices'] == 0:
        bad.append('the cross-reference holds no circuit or no device: nothing was compared')
    return bad, sizes, n


def port_order(pins, top, ports):
    """[] if the .subckt line of `top`, as KLayout reads it (`pins`, in order), lists exactly the
    specification's `ports` in order (names in any case, as the deck reads them), else the complaint."""
    if [x.lower() for x in pins] != [x.lower() for x in ports]:
        return [f'port order: .subckt {top} {" ".join(pins)}; the specification says {" ".join(ports)}']
    return []


# the n-tub of an isolbox: nBuLay under it, joined by the NWell ring, its n+ taps (Activ in NWell
# without pSD) and their contacts to Metal1
NBULAY, NWELL, ACTIV, PSD, CONT = (32, 0), (31, 0), (1, 0), (14, 0), (6, 0)


def tub_ties(gds, top):
    """(tubs found, complaints): every isolbox's n-tub (each nBuLay region) must be on the vddh
    net through its NWell ring, n+ taps, contacts and the metal stack: a connectivity extraction of
    the drawing itself, flat or not, so that a ring with its contacts removed is a floating tub."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    nbl = l2n.make_layer(ly.layer(*NBULAY), 'nbl')
    nw = l2n.make_layer(ly.layer(*NWELL), 'nw')
    activ = l2n.make_layer(ly.layer(*ACTIV), 'activ')
    psd = l2n.make_layer(ly.layer(*PSD), 'psd')
    tap = (activ - psd) & nw
    l2n.register(tap, 'tap')
    cont = l2n.make_layer(ly.layer(*CONT), 'cont')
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
    for a, b in ((nbl, nw), (nw, tap), (tap, cont), (cont, metals[0])):
        l2n.connect(a)
        l2n.connect(b)
        l2n.connect(a, b)
    l2n.extract_netlist()
    tubs, bad = 0, []
    for poly in db.Region(cell.begin_shapes_rec(ly.layer(*NBULAY))).merged().each():
        tubs += 1
        box = poly.bbox()
        pt = box.center()
        if not poly.inside(pt):
            bad.append(f'nBuLay at {box.to_dtype(ly.dbu)}: not a box, its tub cannot be probed')
            continue
        net = l2n.probe_net(nbl, pt.to_dtype(ly.dbu))
        got = net.expanded_name() if net is not None else None
        if got is None or got.lower() != TUB_NET:
            d = box.to_dtype(ly.dbu)
            bad.append(f'n-tub at ({d.left:.2f}, {d.bottom:.2f}): on net {got}, expected {TUB_NET} '
                       f'(NWell ring, n+ tap, contact and metal to the vddh pin)')
    if tubs == 0:
        bad.append('no nBuLay found: the tub-tie check found nothing to check')
    return tubs, bad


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
        err = next((ln.strip() for ln in out.splitlines() if ln.strip().startswith('ERROR:')), None)
        fail(f'run_lvs.py gave no verdict (rc={rc}, status={status}, match line {matched}, '
             f'mismatch line {mismatch_line})' + (f'; the kit says: {err[:300]}' if err else '')
             + f'; see {run_dir / "run_lvs.out"}')
    devs, boxes, unreadable, pins = cdl_devices(cdl, top)
    bad, sizes, n = compare_report(lvsdb, devs)
    # what the netlist states that the gate cannot show to be the drawn device fails it, by name
    sizes += [f'netlist: {x}' for x in unreadable] + isolbox_problems(boxes)
    order = port_order(pins, top, ports)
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
