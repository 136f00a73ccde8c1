# opamp: layout of the two-stage Miller op-amp (ip/opamp.spice) on IHP's SG13G2 PCells
import os
import sys

import klayout.db as db

PY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PY, os.path.join(PY, "pycell4klayout-api/source/python")]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("opamp")
L = {name: ly.layer(num, dt) for name, (num, dt) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal2pin": (10, 2), "Metal3pin": (30, 2)}.items()}
cells = {}


def pcell(name, **p):
    """One PCell variant (sizes in um), made once."""
    key = (name, tuple(sorted(p.items())))
    if key not in cells:
        cells[key] = ly.create_cell(name, "SG13_dev", {k: (v * 1e-6 if isinstance(v, float) else v)
                                                      for k, v in p.items()})
    return cells[key]


def place(cell, x, y, mirror=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad(layer, x, ys):
    """Metal pad over a via column, 0.4 um square at least (M2.d, M3.d: 0.144 um2)."""
    h = max(0.2, 0.145 + 0.205 * (len(ys) - 1))
    box(layer, x - 0.2 if len(ys) == 1 else x - 0.145, (ys[0] + ys[-1]) / 2 - h, x + (0.2 if len(ys) == 1 else 0.145),
        (ys[0] + ys[-1]) / 2 + h)


def via1(x, y, n=2):
    """n Via1 in a column at (x, y), M1 pad 0.29 wide, M2 pad."""
    ys = [y + 0.41 * (i - (n - 1) / 2) for i in range(n)]
    for v in ys:
        box("Via1", x - 0.095, v - 0.095, x + 0.095, v + 0.095)
    box("Metal1", x - 0.145, ys[0] - 0.155, x + 0.145, ys[-1] + 0.155)
    pad("Metal2", x, ys)


def via2(x, y, n=2):
    ys = [y + 0.41 * (i - (n - 1) / 2) for i in range(n)]
    for v in ys:
        box("Via2", x - 0.095, v - 0.095, x + 0.095, v + 0.095)
    pad("Metal2", x, ys)
    pad("Metal3", x, ys)


def m2(x1, x2, y, h=0.8):
    box("Metal2", x1, y - h / 2, x2, y + h / 2)


def m3(x, y1, y2, w=0.6):
    box("Metal3", x - w / 2, y1, x + w / 2, y2)


def label(layer, text, x, y):
    top.shapes(L[layer]).insert(db.DText(text, x, y))
    top.shapes(L[layer + "pin"]).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


class Mos:
    """A multi-finger PCell, active's lower left at (x, y): strip k (source even, drain odd), finger k."""

    def __init__(self, kind, fw, l, ng, x, y, mirror=False):
        self.l, self.ng, self.x, self.mirror = l, ng, x, mirror
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        place(pcell(kind, w=fw * ng, l=l, ng=ng), x, y + (fw if mirror else 0), mirror)
        self.bot, self.top = y, y + fw

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def finger(self, k):
        return self.x + 0.34 + k * self.pitch + self.l / 2

    def ry(self, r):
        """y of a height r over the active's edge away from the gate strap."""
        return self.top - r if self.mirror else self.bot + r

    def strap_y(self):
        """centre of the gate strap: 0.38 um past the active's edge on the strap's side."""
        return self.bot - 0.38 if self.mirror else self.top + 0.38

    def tap(self, which, y, n=2):
        """Via1 on the source (0) or drain (1) strips where the track at y crosses them."""
        for k in range(which, self.ng + 1, 2):
            via1(self.strip(k), y, n)


def strap(fingers, yc):
    """Poly strap 0.4 um tall over the fingers' ends, a contact above each finger, M1 over them."""
    xl, xr = min(f[0] for f in fingers), max(f[1] for f in fingers)
    box("GatPoly", xl, yc - 0.2, xr, yc + 0.2)
    for a, b in fingers:
        c = (a + b) / 2
        box("Cont", c - 0.08, yc - 0.08, c + 0.08, yc + 0.08)
    box("Metal1", xl, yc - 0.13, xr, yc + 0.13)


def fingers(m):
    return [(m.finger(k) - m.l / 2, m.finger(k) + m.l / 2) for k in range(m.ng)]


def bridge(m, k):
    """Strip k to the gate strap (diode or dummy)."""
    x = m.strip(k)
    if m.mirror:
        box("Metal1", x - 0.08, m.strap_y(), x + 0.08, m.bot + 0.3)
    else:
        box("Metal1", x - 0.08, m.top - 0.3, x + 0.08, m.strap_y())


def dummy(m, track_y):
    """A dummy: gate, source and drain on one net (the track at track_y)."""
    strap(fingers(m), m.strap_y())
    box("Metal1", m.strip(0) - 0.08, m.strap_y() - 0.13, m.strip(m.ng) + 0.08, m.strap_y() + 0.13)
    for k in range(m.ng + 1):
        bridge(m, k)
        via1(m.strip(k), track_y)


def tap_row(kind, x1, x2, y):
    """A substrate (ptap1) or well (ntap1) strip 1 um tall, M2 rail over it, Via1 every 2 um."""
    place(pcell(kind, w=float(round(x2 - x1, 2)), l=1.0), x1, y)
    m2(x1 + 0.1, x2 - 0.1, y + 0.5)
    x = x1 + 0.6
    while x < x2 - 0.5:
        via1(x, y + 0.5, 1)
        x += 2.0


# floorplan (um)
W = 67.3  # main column: the mirror row sets it
X_IB, X_PG, X_VSS, X_D1, X_TAIL, X_OUT1 = 2.5, 12.0, (20.0, 47.0), 30.65, 33.65, 36.65

# substrate ties: every N+ area within 20 um (LU.b)
tap_row("ptap1", 0.0, W, 0.0)
tap_row("ptap1", 0.0, W, 15.0)

# row B: bias XMB1A/B and XMB2, driver XM6
yB = 3.0
mb1 = Mos("nmosHV", 4.0, 2.0, 2, 0.0, yB)
mb2 = Mos("nmosHV", 4.0, 2.0, 5, 6.06, yB)
m6 = Mos("nmosHV", 10.0, 0.7, 16, W - (16 * 1.08 + 0.3), yB)
t_vss_b, t_pg, t_out_b = yB + 0.8, yB + 2.6, (yB + 5.0, yB + 8.4)
m2(0.0, W, t_vss_b)
for m in (mb1, mb2, m6):
    m.tap(0, t_vss_b)
mb2.tap(1, t_pg)
m2(mb2.x, mb2.x + mb2.width, t_pg)
strap(fingers(mb1) + fingers(mb2), mb1.strap_y())
bridge(mb1, 1)
for t in t_out_b:
    m6.tap(1, t)
    m2(m6.x, m6.x + m6.width, t)
strap(fingers(m6), m6.strap_y())
box("ThickGateOx", -0.27, yB - 0.52, mb2.x + mb2.width + 0.27, mb1.strap_y() + 0.54)
box("ThickGateOx", m6.x - 0.27, yB - 0.52, W + 0.27, m6.strap_y() + 0.54)

# row A: mirror XM3 (A) and XM4 (B), ABBAABBAAB, end dummies
yA = 18.0
units = [Mos("nmosHV", 10.0, 2.0, 2, i * 5.66, yA) for i in range(12)]
t_vss_a, t_d1_a, t_out1_a = yA + 1.0, yA + 4.2, yA + 7.4
for t in (t_vss_a, t_d1_a, t_out1_a):
    m2(0.0, W, t)
for m, role in zip(units[1:11], "ABBAABBAAB"):
    m.tap(0, t_vss_a)
    m.tap(1, t_d1_a if role == "A" else t_out1_a)
strap(sum((fingers(m) for m in units[1:11]), []), units[1].strap_y())
for m in (units[0], units[11]):
    dummy(m, t_vss_a)
box("ThickGateOx", -0.27, yA - 0.52, W + 0.27, units[1].strap_y() + 0.54)

# input pair: XM1 (A) and XM2 (B), ABBA over BAAB, end dummies
# gate straps face a channel carrying INN and INP
yP1, yP2 = 32.5, 46.1
x0 = 6.5
cols = [x0, x0 + 3.46, x0 + 15.56, x0 + 27.66, x0 + 39.76, x0 + 51.86]
rows = []
for y, mirror, order in ((yP1, False, "ABBA"), (yP2, True, "BAAB")):
    row = [Mos("pmosHV", 10.0, 0.7, 2, cols[0], y, mirror)]
    row += [Mos("pmosHV", 10.0, 0.7, 10, c, y, mirror) for c in cols[1:5]]
    row += [Mos("pmosHV", 10.0, 0.7, 2, cols[5], y, mirror)]
    rows.append((row, order))
y_inn, y_inp = 43.8, 44.8
m2(1.0, cols[5] + 2.46, y_inn, 0.4)
m2(1.0, cols[5] + 2.46, y_inp, 0.4)
for row, order in rows:
    d = row[0]
    t_out1, t_tail, t_d1 = d.ry(1.2), d.ry(5.0), d.ry(8.8)
    m2(4.2, 63.1, t_tail)
    m2(cols[1], cols[5], t_out1)
    m2(cols[1], cols[5], t_d1)
    via1(4.5, t_tail)
    via1(62.8, t_tail)
    for m in (row[0], row[5]):
        dummy(m, t_tail)
    for m, role in zip(row[1:5], order):
        m.tap(0, t_tail)
        m.tap(1, t_d1 if role == "A" else t_out1)
        ys = m.strap_y()
        strap(fingers(m), ys)
        xs = m.x + m.width / 2 + (1.5 if m.mirror else -1.5)
        yt = y_inn if role == "A" else y_inp
        box("Metal1", xs - 0.15, ys, xs + 0.15, yt + (-0.2 if m.mirror else 0.2))
        via1(xs, yt, 1)
    for x, t in ((X_D1, t_d1), (X_TAIL, t_tail), (X_OUT1, t_out1)):
        via2(x, t)
# own well and ring on tail (ntap1 1 um wide: NBL.a)
ring_y1, ring_y2 = 30.0, 57.6
place(pcell("ntap1", w=59.3, l=1.0), 4.0, ring_y1)
place(pcell("ntap1", w=59.3, l=1.0), 4.0, ring_y2)
for x in (4.0, 62.3):
    place(pcell("ntap1", w=1.0, l=round(ring_y2 - ring_y1 - 1.6, 2)), x, ring_y1 + 1.3)
    box("Metal1", x + 0.08, ring_y1 + 0.3, x + 0.92, ring_y2 + 0.7)
box("NWell", 3.5, ring_y1 - 0.5, 63.8, ring_y2 + 1.5)
box("ThickGateOx", cols[0] - 0.62, yP1 - 0.62, cols[5] + 3.08, yP2 + 10.62)

# PMOS sources over Cc: XM5 | XMB3 | XM7 in two rows
# one pgate strap between the rows; XM5 beside the pair, its drains on the pair's tail track
px = 66.7
yV1 = 45.0
m5a = Mos("pmosHV", 10.0, 0.5, 15, px, yV1)
mb3 = Mos("pmosHV", 10.0, 0.5, 2, px + 14.5, yV1)
m7a = Mos("pmosHV", 10.0, 0.5, 30, px + 17.56, yV1)
m5b = Mos("pmosHV", 10.0, 0.5, 15, px, yV1 + 10.76, mirror=True)
m7b = Mos("pmosHV", 10.0, 0.5, 30, px + 17.56, yV1 + 10.76, mirror=True)
pr = m7a.x + m7a.width
t_vdd1, t_d_1 = m5a.ry(0.8), m5a.ry(6.1)
t_vdd2, t_d_2 = m5b.ry(0.8), m5b.ry(5.0)
assert abs(t_d_1 - rows[1][0][0].ry(5.0)) < 1e-9  # the pair's tail track, straight on
m2(px, pr, t_vdd1)
m2(px, pr, t_vdd2)
m2(63.0, m5a.x + m5a.width, t_d_1)
m2(m7a.x, pr, t_d_1)
m2(m5b.x, m5b.x + m5b.width, t_d_2)
m2(m7b.x, pr, t_d_2)
for m in (m5a, mb3, m7a, m5b, m7b):
    m.tap(0, t_vdd1 if m.bot < yV1 + 10.5 else t_vdd2)
for m in (m5a, m7a):
    m.tap(1, t_d_1)
for m in (m5b, m7b):
    m.tap(1, t_d_2)
ysp = m5a.strap_y()
strap(fingers(m5a) + fingers(mb3) + fingers(m7a), ysp)
box("Metal1", 64.7, ysp - 0.13, m5a.finger(0), ysp + 0.13)
bridge(mb3, 1)
tap_row("ntap1", px, pr, yV1 - 2.5)
tap_row("ntap1", px, pr, m5b.top + 1.5)
box("NWell", px - 1.0, yV1 - 3.4, pr + 1.0, m5b.top + 3.24)
box("ThickGateOx", px - 0.62, yV1 - 0.62, pr + 0.62, m5b.top + 0.62)

# Metal3 verticals
m3(X_IB, -1.5, mb1.strap_y() + 0.4)
via1(X_IB, mb1.strap_y(), 1)
via2(X_IB, mb1.strap_y(), 1)
# pgate over the pair's ring
y_pg = 60.3
m3(X_PG, t_pg - 0.4, y_pg + 0.4)
via2(X_PG, t_pg)
via2(X_PG, y_pg, 1)
m2(X_PG - 0.3, 65.3, y_pg, 0.6)
m3(65.0, ysp - 0.4, y_pg + 0.4)
via2(65.0, y_pg, 1)
via1(65.0, ysp, 1)
via2(65.0, ysp, 1)
for x in X_VSS:
    m3(x, 0.0, t_vss_a + 0.4)
    for y in (0.5, t_vss_b, 15.5, t_vss_a):
        via2(x, y, 1 if y in (0.5, 15.5) else 2)
m3(X_D1, t_d1_a - 0.4, rows[1][0][0].ry(8.8) + 0.4)
via2(X_D1, t_d1_a)
via1(X_D1, units[1].strap_y(), 1)
via2(X_D1, units[1].strap_y(), 1)
ys6 = m6.strap_y()
m3(X_OUT1, ys6 - 0.4, rows[1][0][0].ry(1.2) + 0.4)
via2(X_OUT1, t_out1_a)
via2(X_OUT1, ys6, 1)
m2(X_OUT1 - 0.3, 70.6, ys6, 0.4)
via1(m6.x + 0.8, ys6, 1)
m3(X_TAIL, rows[0][0][0].ry(5.0) - 0.4, rows[1][0][0].ry(5.0) + 0.4)
x_tail5 = px + 3.0
m3(x_tail5, t_d_1 - 0.4, t_d_2 + 0.4)
for y in (t_d_1, t_d_2):
    via2(x_tail5, y)
for x in (px + 8.5, m7a.x + 15.0):
    m3(x, yV1 - 2.4, m5b.top + 2.4)
    for y in (yV1 - 2.0, t_vdd1, t_vdd2, m5b.top + 2.0):
        via2(x, y, 1 if y in (yV1 - 2.0, m5b.top + 2.0) else 2)

# power-down switches (w 0.3u, minimum l), off in normal mode
# XMPD2 (d1) and XMPD1 (out1) in row B's gap, each drain under its own Metal3 vertical, sources down
# to the VSS track, gates on one strap up to PD's Metal3 vertical between them
yS, y_sd = 6.0, 5.2
sw = [Mos("nmosHV", 0.3, 0.45, 1, x - 0.98, yS) for x in (X_D1, X_OUT1)]
for m in sw:
    box("Metal1", m.strip(0) - 0.08, t_vss_b, m.strip(0) + 0.08, m.top)
    via1(m.strip(0), t_vss_b, 1)
    box("Metal1", m.strip(1) - 0.08, y_sd, m.strip(1) + 0.08, m.top)
    via1(m.strip(1), y_sd, 1)
    via2(m.strip(1), y_sd, 1)
m3(X_D1, y_sd - 0.4, t_d1_a)
m3(X_OUT1, y_sd - 0.4, ys6)
X_PD = (X_D1 + X_OUT1) / 2
strap(fingers(sw[0]) + fingers(sw[1]), sw[0].strap_y())
m3(X_PD, -1.5, sw[0].strap_y() + 0.4)
via1(X_PD, sw[0].strap_y(), 1)
via2(X_PD, sw[0].strap_y(), 1)
box("ThickGateOx", sw[0].x - 0.27, yS - 0.52, sw[1].x + 1.4, sw[0].strap_y() + 0.54)
# XMPU (pgate) in the upper PMOS row's gap between XM5 and XM7: drain down onto the pgate strap (on
# XMB3's diode bridge), source up to the VDDA track, gate strap out to the right to PDB's Metal3
mu = Mos("pmosHV", 0.3, 0.4, 1, mb3.strip(1) - 0.93, yV1 + 13.0)
box("Metal1", mu.strip(1) - 0.08, ysp, mu.strip(1) + 0.08, mu.top)
box("Metal1", mu.strip(0) - 0.08, mu.bot, mu.strip(0) + 0.08, t_vdd2)
via1(mu.strip(0), t_vdd2, 1)
X_PDB = mu.x + 2.0
box("GatPoly", mu.finger(0) - 0.2, mu.strap_y() - 0.2, X_PDB + 0.3, mu.strap_y() + 0.2)
box("Cont", X_PDB - 0.08, mu.strap_y() - 0.08, X_PDB + 0.08, mu.strap_y() + 0.08)
box("Metal1", X_PDB - 0.145, mu.strap_y() - 0.2, X_PDB + 0.145, mu.strap_y() + 0.2)  # M1.d: 0.09 um2
via1(X_PDB, mu.strap_y(), 1)
via2(X_PDB, mu.strap_y(), 1)
y_top = m5b.top + 3.24
m3(X_PDB, mu.strap_y() - 0.4, y_top)

# compensation beside the second stage: Rz, then Cc
xr = 68.9
yr = ys6 + 0.28
place(pcell("rppd", w=2.0, l=10.0, b=0), xr, yr)
via1(70.0, ys6, 1)
cz_y = yr + 10.28
place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2), xr + 1.0, cz_y)
xc, yc = 73.0, 0.0
place(pcell("cmim", w=40.0, l=40.0), xc, yc)
box("TopMetal1", xr + 0.2, cz_y - 0.82, xc + 2.0, cz_y + 0.82)
# OUT: driver to bottom plate
m2(m6.x, 71.6, t_out_b[0])
place(pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2), 71.1, t_out_b[0])
box("Metal5", 70.7, t_out_b[0] - 0.5, xc, t_out_b[0] + 0.5)
# OUT: load down to bottom plate
x_out = m7a.x + 2.0
m3(x_out, yc + 41.2, t_d_2 + 0.4)
for y in (t_d_1, t_d_2):
    via2(x_out, y)
place(pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), x_out, yc + 41.6)
box("Metal5", x_out - 0.5, yc + 40.0, x_out + 0.5, yc + 42.0)

# ports
label("Metal3", "IB", X_IB, -1.2)
label("Metal2", "VSS", 1.0, 0.5)
label("Metal2", "VDDA", px + 1.0, m5b.top + 2.0)
label("Metal2", "INN", 1.4, y_inn)
label("Metal2", "INP", 1.4, y_inp)
label("Metal2", "OUT", 71.0, t_out_b[0])
label("Metal3", "PD", X_PD, -1.2)
label("Metal3", "PDB", X_PDB, y_top - 0.3)

# $PYTHON_EXE layout/opamp.py build/gds/opamp.gds [--png doc/img/opamp_layout.png]
ly.write(sys.argv[1])
if "--png" in sys.argv:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(sys.argv[1])
    view.load_layer_props(os.path.join(PY, "../tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[sys.argv.index("--png") + 1], 1000, 800)
