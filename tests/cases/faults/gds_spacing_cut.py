"""DELIBERATE TEST BUG: a Metal1 tab on the vss rail ends 0.17 um below one of I2N's drain strips.
The kit's DRC must fail it (M1.b asks 0.18 um); LVS must still pass (nothing is connected).
Applied by tests/test_gates.py to a copy of build/layout/ls_b.gds under build/faults/, never to
the product. The strip is found from the layout's own shapes, not from fixed coordinates, so the
tab follows the sizing.
"""
import klayout.db as db

GAP = 0.17


def apply(ly, top):
    m1 = ly.layer(8, 0)
    r = db.Region(top.begin_shapes_rec(m1)).merged()
    # the vss rail: the Metal1 polygon that touches y = 0 (with the NMOS sources dropped onto it)
    rail = [p for p in r.each() if p.bbox().bottom == 0]
    if len(rail) != 1:
        raise RuntimeError(f'vss rail not found ({len(rail)} candidates)')
    # I2N's Activ: the lowest Activ right of the centre line (I2N sits just above the rail)
    act = db.Region(top.begin_shapes_rec(ly.layer(1, 0))).merged()
    a = min((p.bbox() for p in act.each() if p.bbox().left > 0), key=lambda q: (q.bottom, q.left))
    # its drain strips: Metal1 polygons over that Activ that are not the rail
    strips = [p.bbox() for p in r.each() if p.bbox() != rail[0].bbox() and p.bbox().overlaps(a)]
    if not strips:
        raise RuntimeError(f'no drain strip over the Activ at {a.to_dtype(ly.dbu)}')
    b = min(strips, key=lambda q: (q.bottom, q.left))
    xc = b.center().x
    # the rail's top under the strip's centre: the tab rises from there
    under = (db.Region(rail[0]) & db.Region(db.Box(xc - 1, 0, xc + 1, b.bottom))).bbox()
    y1 = int(b.bottom - round(GAP / ly.dbu))
    if under.empty() or y1 <= under.top:
        raise RuntimeError(f'no room for a tab under the strip at {b.to_dtype(ly.dbu)}')
    tab = db.Box(int(xc - 80), under.top, int(xc + 80), y1)
    top.shapes(m1).insert(tab)
    return f'Metal1 tab {tab.to_dtype(ly.dbu)} {GAP} um below the strip at {b.to_dtype(ly.dbu)}'
