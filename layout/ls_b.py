"""Layout generator of ls_b (rival B's shifter core) from the kit's device PCells.

usage: python -m layout.ls_b OUT_DIR      writes OUT_DIR/ls_b.gds

Sizes come from netlists/sizing/B.yaml (the netlists' source too), pin names from the specification.
The cell is mirror-symmetric about x = 0: the right half holds the vop side (I2, ISO2 with M4/M6, C2,
I4N, I4P), the left half the vom side; ISO3 (I3N | I4N) and the latch NWell (I3P | I4P) straddle the
centre. Floorplan, bottom to top:

    vss rail (Metal1 over a substrate tap strip)
    I1N | I2N            NMOS on the substrate, sources down to vss
    I1P | I2P            PMOS in one NWell per side (at vdd, tap at the outer end)
    vdd rail (Metal1)
    ISO1 | ISO3 | ISO2   isolated p-wells: M5 over M3 (left), I3N | I4N (centre), M6 over M4 (right)
    I3P | I4P            latch PMOS in an NWell at vddh
    vddh rail (Metal1)
    C1 and C2 stand beside the core, left and right, over the whole height.

Layers: Metal1 inside devices and the rails; Metal2 horizontal links; Metal3 vertical columns (n1/n2,
the inputs, the vom/vop spines, the latch gates); Metal4 the cross-coupling and the links to the caps;
Metal5/TopMetal1 the caps. Spacings from the kit's rules (why each number is what it is):
isolbox to isolbox 2.45 (NBL.c with the nBuLay 0.4 inside the outer edge), isolbox to another NWell
1.85 (NBL.d), Activ in an isolated p-well 0.6 inside the hole (nmosi.b), NWell of a PMOS under 3 um
in one direction (the deck draws nBuLay under wider wells).
"""
import math
import sys
from pathlib import Path

import klayout.db as db

from layout.kit import Kit
from layout.mos import Half, Mos, sn
from nss import netlist, spec as specmod

TOP = 'ls_b'

# --- floorplan (um, right half; x measured from the centre line) ---
Y_VSS = (0.0, 0.80)          # vss rail
Y_NMOS = 1.40                # I1N/I2N Activ bottom
Y_PMOS = 4.60                # I1P/I2P Activ bottom
Y_VDD = (7.25, 7.95)         # vdd rail
Y_ISO = 8.80                 # bottom of every isolbox (1.85 above the PMOS NWell's top)
GAP_BOX = 2.45               # isolbox to isolbox
X_SPINE = 4.70               # the vop spine (Metal3) in the gap between ISO3 and ISO2
GAP_CAP = 1.50               # core to the cap's Metal5
NW_E = 0.31                  # NWell beyond P+ Activ or an N+ tap
X_LP = 0.65                  # latch PMOS inner edge: its pSD 0.18 from the 0.45 um vddh tap


class Layout:
    def __init__(self, out_dir):
        self.out = Path(out_dir)
        self.spec = specmod.load()
        self.s = netlist.load_sizing()
        self.k = Kit(TOP, self.out / 'tmp')
        s = self.s
        # the latch's wiring (centre_half) reaches one source and one drain strip per device: a
        # sizing with more fingers would be drawn with the others unconnected, so it stops here
        for k in ('ngn', 'ngp'):
            if int(s['latch'][k]) != 1:
                sys.exit(f'error: latch.{k} = {s["latch"][k]} in {netlist.SIZING}: the layout draws the latch '
                         f'devices with one finger only (layout/ls_b.py, centre_half)')
        self.iso_n = (s['iso_n']['l'], s['iso_n']['w'])   # (x, y) outer size
        self.iso_l = (s['iso_l']['l'], s['iso_l']['w'])
        self.x_iso = self.iso_l[0] / 2 + GAP_BOX          # inner edge of ISO1/ISO2
        self.x_in = sn(self.x_iso + 0.65)                 # inner edge of I1/I2 Activ
        self.x_iso_out = self.x_iso + self.iso_n[0]
        self.y_iso_top = Y_ISO + max(self.iso_n[1], self.iso_l[1])
        self.labels = []

    # ------------------------------------------------------------------ one half
    def half(self, side):
        """The vop side (side=+1) or, mirrored, the vom side (side=-1)."""
        h = Half(self.k, side)
        s = self.s
        out, inp = ('vop', 'vim') if side > 0 else ('vom', 'vip')
        i1 = s['i1']
        # inverter I2 (I1): NMOS over the vss rail, PMOS above it
        mn = Mos(h, 'I2N', 'n', i1['wn'], i1['ln'], int(i1['ngn']), self.x_in, Y_NMOS)
        mp = Mos(h, 'I2P', 'p', i1['wp'], i1['lp'], int(i1['ngp']), self.x_in, Y_PMOS)
        mn.strip_to(range(0, len(mn.strips), 2), Y_VSS[1])        # sources to vss
        mp.strip_to(range(0, len(mp.strips), 2), Y_VDD[0])        # sources to vdd
        # the PMOS NWell's tap at the outer end (the PCell draws the well over the device)
        xt = sn(self.x_in + mp.width + 0.50)
        h.ntap(xt, mp.y0 + 0.2, xt + 0.30, mp.y1 - 0.2, nwell=False)
        h.box('NWell', self.x_in + mp.width, mp.y0 - NW_E, xt + 0.30 + NW_E, mp.y1 + NW_E)
        h.box('Metal1', xt + 0.01, mp.y1 - 0.3, xt + 0.29, Y_VDD[0] + 0.1)
        self.x_rail = max(getattr(self, 'x_rail', 0), xt + 0.30 + NW_E + 0.3, self.x_iso_out)
        # the input: the two gate straps meet between the devices; a Metal3 column takes it down
        gn = mn.gate_strap('top')
        gp = mp.gate_strap('bottom')
        gx1, gx2 = max(gn[0], gp[0]), min(gn[2], gp[2])
        h.box('Metal1', gx1, gn[1], gx2, gp[3])
        h.box('GatPoly', gx1 - 0.01, gn[1], gx2 + 0.01, gp[3])       # Gat.b: the two straps are closer than 0.18
        d_n = list(range(1, len(mn.strips), 2))
        d_p = list(range(1, len(mp.strips), 2))
        # the column rises beside M4's source and tap bar (ISO2's Activ starts 1.65 inside the box):
        # the drain strip nearest that point, so that a wider I1 keeps it clear of M4's vdd drop
        x_tap = self.x_iso + 1.65 + 0.65
        x_col = min((mp.sx(i) for i in d_p), key=lambda x: (abs(x - x_tap), x))
        # the input column in the middle of the straps, or beside the n1/n2 column (M3.b) where a
        # wide I1 brings the middle within 0.65 of it
        x_inp, y_inp = sn((gx1 + gx2) / 2), sn((gn[1] + gp[3]) / 2)
        if abs(x_inp - x_col) < 0.65:
            x_inp = sn(x_col - 0.65) if x_col - 0.65 >= gx1 + 0.20 else sn(x_col + 0.65)
        h.stack(x_inp, y_inp, 'Metal1', 'Metal3')
        h.vline('Metal3', x_inp, Y_VSS[0] + 0.15, y_inp)
        self.pin(h, 'Metal3', inp, x_inp - 0.15, Y_VSS[0], x_inp + 0.15, Y_VSS[0] + 0.50)
        # the drains: Metal2 bars joined by the n1/n2 column (Metal3), which rises into the isolbox
        for dev, idx in ((mn, d_n), (mp, d_p)):
            yb = sn((dev.y0 + dev.y1) / 2)
            for i in idx:
                dev.via1_on(i, yb, h=0.60)
            xs = [dev.sx(i) for i in idx] + [x_col]
            h.box('Metal2', min(xs) - 0.145, yb - 0.30, max(xs) + 0.145, yb + 0.30)
            h.stack(x_col, yb, 'Metal2', 'Metal3')
        # ISO2 (ISO1): M6 (M5) on top, the p-well tap and M4 (M3) below
        bx, by = self.iso_n
        x0 = self.x_iso
        self.isolbox(h, x0, Y_ISO, bx, by)
        self.ring_tie(h, x0 + bx - 0.80, Y_ISO + by)
        hy0, hy1 = Y_ISO + 1.05, Y_ISO + by - 1.05           # the hole
        ax0, ax1 = x0 + 1.05 + 0.60, x0 + bx - 1.05 - 0.60   # where Activ may go (nmosi.b)
        ay0, ay1 = hy0 + 0.60, hy1 - 0.60
        m5, m3 = s['m5'], s['m3']
        yb = sn(ay0 + 0.15)
        h.ptap(ax0, yb - 0.15, ax0 + 0.30, yb + 0.30)        # Act.d: 0.135 um2
        m4 = Mos(h, 'M4', 'n', m3['w'], m3['l'], 1, sn(ax0 + 0.75), yb)
        ym = sn(yb + 0.15)
        h.box('Metal1', ax0 + 0.01, ym - 0.14, m4.sx(0) + 0.08, ym + 0.14)   # tap = M4 source = n2
        h.stack(x_col, ym, 'Metal1', 'Metal3')
        h.vline('Metal3', x_col, sn((mn.y0 + mn.y1) / 2), ym)
        # M4's gate to vdd: its pad runs outward, a Metal2 drop takes it down to the vdd rail
        x_vd = sn(m4.sx(1) + 0.60)
        g4 = m4.gate_strap('bottom', x_hi=x_vd + 0.20)
        y_g4 = sn((g4[1] + g4[3]) / 2)
        h.stack(x_vd, y_g4, 'Metal1', 'Metal2', w=0.40, h=0.28)
        h.vline('Metal2', x_vd, Y_VDD[0] + 0.35, y_g4)
        h.stack(x_vd, sum(Y_VDD) / 2, 'Metal1', 'Metal2')
        # M6 (M5): diode-connected, gate strap on top joined to the outer strip (= out)
        m6 = Mos(h, 'M6', 'n', m5['w'], m5['l'], 1, sn(ax0 + 0.20), sn(ay1 - 0.30))
        g6 = m6.gate_strap('top', x_hi=m6.sx(1) + 0.08)
        h.box('Metal1', m6.sx(1) - 0.08, m6.y0 + 0.02, m6.sx(1) + 0.08, g6[3])
        # n4 (n3): M4's outer strip up to M6's inner strip
        y_n = sn((yb + 0.30 + m6.y0) / 2)
        h.box('Metal1', m4.sx(1) - 0.08, m4.y0 + 0.02, m4.sx(1) + 0.08, y_n + 0.08)
        h.box('Metal1', m6.sx(0) - 0.08, y_n - 0.08, m4.sx(1) + 0.08, y_n + 0.08)
        h.box('Metal1', m6.sx(0) - 0.08, y_n - 0.08, m6.sx(0) + 0.08, m6.y1 - 0.02)
        # out: from M6's drain to the spine (Metal2), and the spine itself (Metal3) to the top edge
        y_o6 = sn((g6[1] + g6[3]) / 2)
        h.stack(m6.sx(1) - 0.10, y_o6, 'Metal1', 'Metal2', w=0.40, h=0.28)
        h.hline('Metal2', y_o6, X_SPINE, m6.sx(1) - 0.10, w=0.28)
        h.stack(X_SPINE, y_o6, 'Metal2', 'Metal3')
        self.spine_lo = y_o6
        return h, x_col

    def centre_half(self, side):
        """I4N (I3N) in ISO3 and I4P (I3P) in the latch well: their drains go to the spine."""
        h = Half(self.k, side)
        s = self.s['latch']
        lx, ly = self.iso_l
        ay0, ay1 = Y_ISO + 1.65, Y_ISO + ly - 1.65
        yn = sn((ay0 + ay1) / 2 - s['wn'] / int(s['ngn']) / 2)
        mn = Mos(h, 'I4N', 'n', s['wn'], s['ln'], int(s['ngn']), 0.55, yn)
        ym = sn((mn.y0 + mn.y1) / 2)
        h.box('Metal1', 0.0, ym - 0.15, mn.sx(0) + 0.08, ym + 0.15)            # source to the vdd tap
        mn.via1_on(1, ym)
        h.hline('Metal2', ym, mn.sx(1), X_SPINE, w=0.28)
        h.stack(X_SPINE, ym, 'Metal2', 'Metal3')
        h.vline('Metal3', X_SPINE, ym, self.y_top - 0.15)
        gn = mn.gate_strap('bottom')
        x_g = sn(max(mn.gx()[0] + 0.065, 0.955))
        self.x_gate = x_g
        y_gn = sn((gn[1] + gn[3]) / 2)
        h.stack(x_g, y_gn, 'Metal1', 'Metal3')
        # the latch PMOS, 1.85 above ISO3 (NBL.d) plus the well's 0.31 beyond Activ
        yp = sn(self.y_iso_top + 1.85 + NW_E + 0.05)
        mp = Mos(h, 'I4P', 'p', s['wp'], s['lp'], int(s['ngp']), X_LP, yp)
        ymp = sn((mp.y0 + mp.y1) / 2)
        h.box('Metal1', 0.0, ymp - 0.14, mp.sx(0) + 0.08, ymp + 0.14)          # source to the vddh tap
        mp.via1_on(1, ymp, h=0.32)                 # M1.d
        h.hline('Metal2', ymp, mp.sx(1), X_SPINE, w=0.28)
        h.stack(X_SPINE, ymp, 'Metal2', 'Metal3')
        gp = mp.gate_strap('bottom', x_lo=x_g - 0.20)
        y_gp = sn((gp[1] + gp[3]) / 2)
        h.stack(x_g, y_gp, 'Metal1', 'Metal3')
        h.vline('Metal3', x_g, y_gn, y_gp, w=0.40)      # as wide as the pads: no notch
        self.nw_latch = (mp.y0 - NW_E, mp.y1 + NW_E, X_LP + mp.width + NW_E)
        self.y_gates = (y_gn, y_gp)
        return mn, mp

    def centre(self):
        k = self.k
        lx, ly = self.iso_l
        h = Half(k, 1)
        self.isolbox(h, -lx / 2, Y_ISO, lx, ly)
        self.ring_tie(h, 0.0, Y_ISO + ly)
        mn, mp = self.centre_half(1)
        self.centre_half(-1)
        # the vdd tap of ISO3 and its feed from the vdd rail (Metal2 at x = 0)
        ym = sn((mn.y0 + mn.y1) / 2)
        k.ptap(-0.15, sn(mn.y0), 0.15, sn(mn.y1))
        h.stack(0.0, ym, 'Metal1', 'Metal2', w=0.29, h=0.30)
        h.vline('Metal2', 0.0, sum(Y_VDD) / 2, ym)
        h.stack(0.0, sum(Y_VDD) / 2, 'Metal1', 'Metal2')
        # the latch NWell with its vddh tap between I3P and I4P, tied to the vddh rail
        y0, y1, xo = self.nw_latch
        k.ntap(-0.225, sn(mp.y0), 0.225, sn(mp.y1), nwell=False)   # Act.d: 0.135 um2
        h.box('NWell', -xo, y0, xo, y1)
        h.box('Metal1', -0.14, sn((mp.y0 + mp.y1) / 2), 0.14, self.y_vddh[0] + 0.1)
        # cross-coupling on Metal4: vop to I3's gates (left column), vom to I4's gates (right)
        y_a, y_b = sn(self.y_iso_top + 0.70), sn(self.y_iso_top + 1.30)
        xg = self.x_gate
        for y, xa, xb in ((y_a, -xg, X_SPINE), (y_b, xg, -X_SPINE)):
            h.stack(xa, y, 'Metal3', 'Metal4')
            h.stack(xb, y, 'Metal3', 'Metal4')
            h.hline('Metal4', y, xa, xb)
        # each cap's top-plate link runs at its own cross line's height, sharing that line's via
        self.y_cap_link = {1: y_a, -1: y_b}

    def caps(self, side, x_col):
        """C2 (C1) beside the core: Metal5 plate = n2 (via the rim), TopMetal1 plate = out."""
        h = Half(self.k, side)
        c = self.s['c1']
        cell = self.k.cmim(c['w'], c['l'])
        m5 = cell.dbbox_per_layer(self.k.li['Metal5'])
        x_m5 = sn(self.x_rail + GAP_CAP)             # the plate's inner edge
        rim = -m5.left                               # Metal5 beyond MIM (0.6, MIM.c)
        if side > 0:
            t = db.DTrans(sn(x_m5 + rim), sn(-m5.bottom))
        else:
            t = db.DTrans(db.DTrans.M90, sn(-x_m5 - rim), sn(-m5.bottom))
        self.k.top.insert(db.DCellInstArray(cell.cell_index(), t))
        # bottom plate: Via4s on the PCell's own rim (a Metal5 pad drawn over the plate makes
        # klayout-pex drop the capacitor), fed by Metal4 from the n1/n2 column
        y_b = sn((Y_NMOS + Y_PMOS) / 2 + 1.0)
        x_r = sn(x_m5 + rim / 2)
        h.stack(x_col, y_b, 'Metal3', 'Metal4')
        h.hline('Metal4', y_b, x_col, x_r)
        h.box('Metal4', x_r - 0.20, y_b - 1.0, x_r + 0.20, y_b + 1.0)
        a, b = sorted((h.X(x_r - 0.20), h.X(x_r + 0.20)))
        self.k.cont_array(db.DBox(a, y_b - 1.0, b, y_b + 1.0), 'Via4', 0.19, 0.22, 0.05)
        # top plate: a TopMetal1 tab from the plate over a TopVia1 on its own Metal5 pad
        y_t = self.y_cap_link[side]
        x_v = sn(x_m5 - 0.90)
        # the tab overlaps the plate's TopMetal1, whose inset from the MIM edge depends on the size
        # (0.25 to 0.51 um: the PCell fits its TopVia1 array); ending short of it leaves a TM1.b notch
        tm = cell.dbbox_per_layer(self.k.li['TopMetal1'])
        h.box('TopMetal1', x_v - 0.82, y_t - 0.82, x_m5 + rim + max(0.50, sn(tm.left + 0.20)), y_t + 0.82)
        h.box('TopVia1', x_v - 0.21, y_t - 0.21, x_v + 0.21, y_t + 0.21)
        h.stack(x_v, y_t, 'Metal4', 'Metal5', w=0.62, h=0.62)
        h.hline('Metal4', y_t, X_SPINE, x_v)

    def rails(self):
        h = Half(self.k, 1)
        xr = self.x_rail
        h.box('Metal1', -xr, Y_VSS[0], xr, Y_VSS[1])
        self.k.ptap(sn(-xr + 0.2), 0.25, sn(xr - 0.2), 0.55)
        h.box('Metal1', -xr, Y_VDD[0], xr, Y_VDD[1])
        h.box('Metal1', -xr, self.y_vddh[0], xr, self.y_vddh[1])
        for name, (y0, y1) in (('vss', Y_VSS), ('vdd', Y_VDD), ('vddh', self.y_vddh)):
            self.pin(h, 'Metal1', name, -xr, y0, -xr + 0.8, y1)

    def ring_tie(self, h, x, y_top):
        """Tie an isolbox's contact ring to vddh: Via1 on the ring's top side, Metal2 up to the rail."""
        y = sn(y_top - 0.51)
        h.stack(x, y, 'Metal1', 'Metal2', w=0.40, h=0.30)
        h.vline('Metal2', x, y, self.y_vddh_mid)
        h.stack(x, self.y_vddh_mid, 'Metal1', 'Metal2')

    def isolbox(self, h, x0, y0, bx, by):
        """The kit's isolbox with its outer NWell from x0 to x0 + bx (half coordinates) and y0 up."""
        c = self.k.isolbox(by, bx, 'O')
        bb = c.dbbox_per_layer(self.k.li['NWell'])
        if abs(bb.width() - bx) > 1e-3 or abs(bb.height() - by) > 1e-3:
            sys.exit(f'error: isolbox PCell is {bb.width()} x {bb.height()}, expected {bx} x {by}')
        xa = x0 if h.side > 0 else -x0 - bx
        self.k.top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(sn(xa - bb.left), sn(y0 - bb.bottom))))

    def pin(self, h, metal, name, x1, y1, x2, y2):
        a, b = sorted((h.X(x1), h.X(x2)))
        self.k.pin(metal, name, a, sn(y1), b, sn(y2))
        self.labels.append(name)

    def build(self):
        lat = self.s['latch']
        y_lp = self.y_iso_top + 1.85 + NW_E + 0.05 + lat['wp'] / int(lat['ngp'])
        self.y_vddh = (sn(y_lp + NW_E + 0.60), sn(y_lp + NW_E + 1.30))
        self.y_vddh_mid = sn(sum(self.y_vddh) / 2)
        self.y_top = sn(self.y_vddh[1] + 0.60)
        cols = {}
        for side in (1, -1):
            h, cols[side] = self.half(side)
        self.centre()
        for side in (1, -1):
            self.caps(side, cols[side])
            h = Half(self.k, side)
            self.pin(h, 'Metal3', 'vop' if side > 0 else 'vom', X_SPINE - 0.15, self.y_top - 0.50,
                     X_SPINE + 0.15, self.y_top)
        self.rails()
        missing = set(self.spec.ports) - set(self.labels)
        if missing:
            sys.exit(f'error: no pin drawn for port(s) {", ".join(sorted(missing))}')
        # the boundary is the drawing's own extent (the caps are the tallest part): the area row's figure
        bb = self.k.top.dbbox()
        lo = lambda v: math.floor(v / 0.005 + 1e-6) * 0.005      # noqa: E731 (outward to the grid)
        hi = lambda v: math.ceil(v / 0.005 - 1e-6) * 0.005       # noqa: E731
        self.k.box('prBoundary', lo(bb.left), lo(bb.bottom), hi(bb.right), hi(bb.top))
        return self


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) != 1:
        sys.exit(__doc__)
    lay = Layout(argv[0]).build()
    gds = Path(argv[0]) / f'{TOP}.gds'
    lay.k.write(gds)
    print(f'wrote {gds}')


if __name__ == '__main__':
    main()
