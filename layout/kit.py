"""IHP SG13G2 kit access from plain Python: PCell devices plus hand-drawn taps, contacts, vias, pins.

Units: all coordinates in micrometres (floats); the layout dbu is 1 nm like the kit.
Why hand-drawn taps: the kit's ptap1/ntap1 PCells carry a marker that makes LVS extract them as
devices, which the hand-written CDL would then have to list.
"""
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# (layer, datatype) from libs.tech/klayout/tech/sg13g2.lyp; checked against lvs/rule_decks/layers_definitions.lvs
L = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0), 'NWell': (31, 0), 'nBuLay': (32, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
    'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0),
    'TopMetal1': (126, 0), 'MIM': (36, 0), 'Vmim': (129, 0), 'TEXT': (63, 0), 'prBoundary': (189, 0),
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1']
# via between METALS[i] and METALS[i+1]: name, size, space, enclosure below, enclosure above.
# Enclosures are the larger end-of-line values (V1.c1/Vn.c1 0.05, TV1.c 0.1, TM1 over TopVia1 0.42)
# so one rule fits any direction of the wire.
VIAS = [('Via1', 0.19, 0.22, 0.05, 0.05), ('Via2', 0.19, 0.22, 0.05, 0.05), ('Via3', 0.19, 0.22, 0.05, 0.05),
        ('Via4', 0.19, 0.22, 0.05, 0.05), ('TopVia1', 0.42, 0.42, 0.10, 0.42)]
CONT, CONT_SP = 0.16, 0.18        # Cnt.a (exact size), Cnt.b
ENC_ACT = 0.07                     # Cnt.c; also Cnt.d (GatPoly)
ENC_M1 = 0.06                      # >= M1.c1 (0.05) on all sides: no direction bookkeeping
PSD_ENC = 0.18                     # pSD.c (P+Activ in NWell); more than pSD.c1 (0.03) needed in PWell
NW_ENC_NTAP = 0.31                 # NW.c/NW.d-like margin for N+Activ in NWell


def pdk_root():
    root = os.environ.get('PDK_ROOT')
    if not root:
        sys.exit('error: PDK_ROOT is not set (expected the folder holding ihp-sg13g2)')
    kit = Path(root) / 'ihp-sg13g2'
    if not kit.is_dir():
        sys.exit(f'error: {kit} not found: PDK_ROOT does not hold ihp-sg13g2')
    return kit


_LOADED = False


def load_pcells(tmpdir):
    """Register library SG13_dev. The loader writes preprocessed modules to the temp folder, so each
    run gets its own TMPDIR (parallel runs otherwise race on the same files)."""
    global _LOADED
    if _LOADED:
        return
    tmpdir = Path(tmpdir)
    tmpdir.mkdir(parents=True, exist_ok=True)
    os.environ['TMPDIR'] = str(tmpdir)
    tempfile.tempdir = str(tmpdir)
    py = pdk_root() / 'libs.tech/klayout/python'
    sys.path[:0] = [str(py), str(py / 'pycell4klayout-api/source/python')]
    import sg13g2_pycell_lib  # noqa: F401  (import registers the library)
    if db.Library.library_by_name('SG13_dev') is None:
        sys.exit('error: kit PCell library SG13_dev did not register')
    _LOADED = True


def um(v):
    """PCell parameters are strings with SI suffix, e.g. '0.13u' (a float is silently misread)."""
    return f'{round(v, 4):g}u'


class Kit:
    def __init__(self, top_name, tmpdir):
        load_pcells(tmpdir)
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(top_name)
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}

    # ---- devices (kit PCells) ----
    def _pcell(self, name, params):
        c = self.ly.create_cell(name, 'SG13_dev', params)
        if c is None:
            sys.exit(f'error: kit PCell {name!r} not found in SG13_dev')
        return c

    def place(self, cell, x, y, parent=None):
        (parent or self.top).insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell.dbbox().moved(x, y)

    def nmos(self, w, l, ng=1):
        return self._pcell('nmos', {'w': um(w), 'l': um(l), 'ng': str(ng)})

    def pmos(self, w, l, ng=1):
        return self._pcell('pmos', {'w': um(w), 'l': um(l), 'ng': str(ng)})

    def cmim(self, w, l):
        return self._pcell('cmim', {'w': um(w), 'l': um(l)})

    def isolbox(self, w, l, cont_ring='U'):
        """Outer size l (x) by w (y); NWell ring 1.05 wide, so the p-well hole is (l-2.1) x (w-2.1).
        cont_ring 'O' = contacts on all sides, 'U' = open top side (lets Metal1 leave the box)."""
        return self._pcell('isolbox', {'w': um(w), 'l': um(l), 'cont_ring': cont_ring})

    # ---- plain shapes ----
    def box(self, layer, x1, y1, x2, y2, cell=None):
        b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        (cell or self.top).shapes(self.li[layer]).insert(b)
        return b

    def cont_array(self, b, cut, size, space, enc, cell=None):
        """Fill box b (already the landing area) with the most cuts fitting at the given enclosure, centred."""
        def first(lo, hi):
            """Count and grid-snapped start of the cuts along [lo, hi]. The start is snapped once and the
            cuts step by whole pitches from it: cuts snapped one by one could land 5 nm closer than the
            spacing rule (Cnt.b, V2.b). A start half a grid step off centre moves to the side with room."""
            n = max(1, int((hi - lo - 2 * enc + space) // (size + space) + 1e-9))
            while True:
                span = n * size + (n - 1) * space
                s0 = round(((lo + hi) / 2 - span / 2) / 0.005) * 0.005
                for s in (s0, s0 - 0.005, s0 + 0.005):
                    if (s - lo >= enc - 1e-6 and hi - (s + span) >= enc - 1e-6) or n == 1:
                        return n, s
                n -= 1
        nx, x0 = first(b.left, b.right)
        ny, y0 = first(b.bottom, b.top)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.box(cut, x, y, x + size, y + size, cell)

    def contacts(self, layer, x1, y1, x2, y2, cell=None):
        """Activ or GatPoly box with contacts and Metal1 over it."""
        b = self.box(layer, x1, y1, x2, y2, cell)
        self.cont_array(b, 'Cont', CONT, CONT_SP, ENC_ACT, cell)
        self.box('Metal1', x1 + ENC_ACT - ENC_M1, y1 + ENC_ACT - ENC_M1, x2 - ENC_ACT + ENC_M1,
                 y2 - ENC_ACT + ENC_M1, cell)
        return b

    def ptap(self, x1, y1, x2, y2, cell=None):
        """Substrate / p-well tie: P+Activ (Activ + pSD), contacts, Metal1."""
        self.contacts('Activ', x1, y1, x2, y2, cell)
        self.box('pSD', x1 - PSD_ENC, y1 - PSD_ENC, x2 + PSD_ENC, y2 + PSD_ENC, cell)

    def ntap(self, x1, y1, x2, y2, nwell=True, cell=None):
        """NWell tie: N+Activ (Activ without pSD) in NWell, contacts, Metal1."""
        self.contacts('Activ', x1, y1, x2, y2, cell)
        if nwell:
            e = NW_ENC_NTAP
            self.box('NWell', x1 - e, y1 - e, x2 + e, y2 + e, cell)

    def via_stack(self, bottom, top, x1, y1, x2, y2, cell=None):
        """Metal pads on every level from bottom to top with via arrays between them."""
        i0, i1 = METALS.index(bottom), METALS.index(top)
        if i0 >= i1:
            sys.exit(f'error: via_stack {bottom}->{top}: bottom must be below top')
        for i in range(i0, i1 + 1):
            self.box(METALS[i], x1, y1, x2, y2, cell)
        for i in range(i0, i1):
            name, size, space, e_lo, e_hi = VIAS[i]
            self.cont_array(db.DBox(x1, y1, x2, y2), name, size, space, max(e_lo, e_hi), cell)

    def wire(self, layer, pts, w, cell=None):
        """Manhattan path with square ends extended by w/2 (so corners are filled)."""
        p = db.DPath([db.DPoint(*q) for q in pts], w, w / 2, w / 2)
        (cell or self.top).shapes(self.li[layer]).insert(p.polygon())

    def pin(self, metal, name, x1, y1, x2, y2, cell=None):
        """LVS needs the label on the text purpose (dt 25) over drawn metal; the pin purpose (dt 2)
        shape marks the port for LEF/abstracts and must sit inside the drawing (rule Pin.*)."""
        n, _ = L[metal]
        c = cell or self.top
        self.box(metal, x1, y1, x2, y2, c)
        c.shapes(self.ly.layer(n, 2)).insert(db.DBox(x1, y1, x2, y2))
        c.shapes(self.ly.layer(n, 25)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def boundary(self, margin=1.0):
        b = self.top.dbbox().enlarged(margin, margin)
        # snap outward to the 5 nm grid
        g = 0.005
        self.box('prBoundary', *(round(v / g) * g for v in (b.left, b.bottom, b.right, b.top)))

    def write(self, path):
        """The GDS without time stamps: the same drawing gives the same bytes, so that the extraction's
        record of its GDS (by sha256) holds while the layout is unchanged."""
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        opt = db.SaveLayoutOptions()
        opt.gds2_write_timestamps = False
        self.ly.write(str(path), opt)
