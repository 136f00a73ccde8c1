# matrix: layout of the feedback resistor matrix on IHP's PCells, read from ip/matrix.spice
import math
import os
import re
import sys

import klayout.db as db

# IHP PCells outside the GUI
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "matrix.spice")
PORTS = "A B G7 G7B G6 G6B G5 G5B G4 G4B G3 G3B G2 G2B G1 G1B G0 G0B VDDA VSS".split()

# layers (GDS layer, datatype)
L = {"act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
     "m1txt": (8, 25), "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "m2txt": (10, 25),
     "nwell": (31, 0), "tgo": (44, 0)}

# floorplan rules of this block (um)
GRID = 0.005
TRACK_W = 0.20       # Metal2 channel track
TRACK_P = 0.60       # track pitch
STUB_W = 0.29        # Metal1 stub, encloses Via1
STUB_P = 0.60        # least stub to stub pitch
VIA = 0.19
CH_EDGE = 0.45       # row outline to first track
RH_GAP = 1.00        # rhigh body to body (SalBlock 0.42 apart)
RH_DUMMY_W = 1.0     # dummy rhigh strip at each row end
RS_GAP = 1.00        # rsil line to line (EXTBlock to a tap pSD 0.31)
RS_STEP = 0.05       # head search step
TG_GAP = 1.2         # TG column spacings
ROW_MIN = 150.0      # least row width


def snap(v):
    return round(v / GRID) * GRID


def val(s):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", s)
    x = float(m.group(1))
    scale = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[m.group(2).lower()[:1]]
    return x * scale


# netlist: devices of subckt matrix
def read_netlist(path):
    lines, cur, inside = [], "", False
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+"):
            cur += " " + line[1:]
            continue
        if cur:
            lines.append(cur)
        cur = line
    lines.append(cur)
    devs = []
    for line in lines:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and t[1] == "matrix":
            inside = True
            if t[2:] != PORTS:
                sys.exit("matrix.py: ports of subckt matrix differ from " + " ".join(PORTS))
            continue
        if t[0].lower() == ".ends":
            inside = False
        if not inside or t[0][0] not in "Xx":
            continue
        pos = [x for x in t[1:] if "=" not in x]
        par = dict(x.lower().split("=") for x in t[1:] if "=" in x)
        model, nodes = pos[-1], pos[:-1]
        d = {"name": t[0], "model": model, "nodes": nodes,
             "w": val(par["w"]), "l": val(par["l"]), "ng": int(par.get("ng", "1"))}
        if model in ("rhigh", "rsil"):
            d["kind"] = model
        elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            d["kind"] = "nmos" if "nmos" in model else "pmos"
        else:
            sys.exit("matrix.py: no drawing for model " + model)
        devs.append(d)
    return devs


# bands: R_L, bits 0..7, R_FIX; branches in chain order from A
def bands_of(devs):
    adj = {}
    for d in devs:
        if d["name"].upper().startswith("XRL"):
            continue            # distances along the chain, not through R_L
        a, b = (d["nodes"][0], d["nodes"][1]) if d["kind"] in ("rhigh", "rsil") else \
            (d["nodes"][0], d["nodes"][2])
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    dist, todo = {"A": 0}, ["A"]
    while todo:
        n = todo.pop(0)
        for m in adj.get(n, ()):
            if m not in dist:
                dist[m] = dist[n] + 1
                todo.append(m)
    bands = {}
    for d in devs:
        n = d["name"].upper()
        m = re.match(r"^XR([NP])(\d)", n) or re.match(r"^XM([NP])(\d)$", n)
        if m:
            key, br = int(m.group(2)), ("tg" if n.startswith("XM") else m.group(1))
        elif n.startswith("XRL"):
            key, br = "L", "L"
        elif n.startswith("XRF"):
            key, br = "F", "F"
        else:
            sys.exit("matrix.py: no band for " + d["name"])
        bands.setdefault(key, {}).setdefault(br, []).append(d)
    out = []
    for key in ["L"] + list(range(8)) + ["F"]:
        if key not in bands:
            continue
        b = bands[key]
        band = {"key": key, "tg": b.get("tg", []), "branches": []}
        for br in ("N", "P", "L", "F"):
            if br in b:
                band["branches"].append(chain(b[br], dist))
        out.append(band)
    return out


def chain(pieces, dist):
    # order series pieces from the end nearest A
    ends = {}
    for p in pieces:
        for n in p["nodes"][:2]:
            ends[n] = ends.get(n, 0) + 1
    tips = [n for n, c in ends.items() if c == 1]
    start = min(tips, key=lambda n: dist.get(n, 1e9))
    order, net, left = [], start, list(pieces)
    while left:
        p = next(p for p in left if net in p["nodes"][:2])
        left.remove(p)
        a, b = p["nodes"][:2]
        p["start"], p["end"] = (a, b) if a == net else (b, a)
        net = p["end"]
        order.append(p)
    return order


def interleave(lists):
    # spread the pieces of several branches evenly along one line
    lists = [x for x in lists if x]
    total = sum(len(x) for x in lists)
    out, taken = [], [0] * len(lists)
    for i in range(total):
        k = min(range(len(lists)),
                key=lambda j: ((taken[j] + 0.5) / len(lists[j]) if taken[j] < len(lists[j]) else 9))
        out.append(lists[k][taken[k]])
        taken[k] += 1
    return out


class Matrix:
    def __init__(self, devs):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("matrix")
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.devs = devs
        self.bands = bands_of(devs)
        self.cells = {}
        self.stubs = {}     # channel: [net, x, y_from, xmin, xmax, fixed]

    # drawing helpers
    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.li[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def via1(self, x, y):
        h = VIA / 2
        self.box("via1", x - h, y - h, x + h, y + h)
        self.box("m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.box("m2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def label(self, net, layer, x, y):
        lay = {"m1": ("m1pin", "m1txt"), "m2": ("m2pin", "m2txt")}[layer]
        self.box(lay[0], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.li[lay[1]]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            c = self.ly.create_cell(name, "SG13_dev", params)
            if c is None:
                sys.exit("matrix.py: PCell %s refused %s" % (name, params))
            self.cells[key] = c
        return self.cells[key]

    def place(self, cell, x, y, rot=0):
        t = db.DCplxTrans(1.0, rot, False, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), t))

    def rhigh(self, w, l):
        return self.pcell("rhigh", {"w": snap(w) * 1e-6, "l": snap(l) * 1e-6, "b": 0})

    def rsil(self, w, l):
        return self.pcell("rsil", {"w": snap(w) * 1e-6, "l": snap(l) * 1e-6})

    def add_stub(self, ch, net, x, y_from, xmin=None, xmax=None):
        fixed = xmin is None
        self.stubs.setdefault(ch, []).append(
            [net, x, y_from, x if fixed else xmin, x if fixed else xmax, fixed])

    # floor plan
    def build(self):
        rs_all = [p for b in self.bands for br in b["branches"] for p in br if p["kind"] == "rsil"]
        nlines = max([sum(1 for br in b["branches"] for p in br if p["kind"] == "rsil")
                      for b in self.bands] + [0])
        self.row_w = max([p["l"] for p in rs_all] + [ROW_MIN]) + 0.7 * (nlines + 2) + 2.0
        self.tg_column()
        self.stack()
        self.wire()
        self.supplies()

    def tg_column(self):
        tgs = [d for b in self.bands for d in b["tg"]]
        wn = max([d["ng"] * 0.83 + 0.3 for d in tgs if d["kind"] == "nmos"] + [1.0])
        wp = max([d["ng"] * 0.83 + 0.3 for d in tgs if d["kind"] == "pmos"] + [1.0])
        self.x_n = 1.2                                   # nmos, gates from the left edge
        self.x_vss = self.x_n + wn + TG_GAP + 0.5        # ptap spine
        self.x_nw0 = self.x_vss + 0.5 + TG_GAP + 0.3     # pmos well
        self.x_p = self.x_nw0 + 1.0
        self.x_vdd = self.x_p + wp + 1.5                 # ntap spine
        self.x_nw1 = self.x_vdd + 0.5 + 0.8
        self.x_ts = [self.x_nw1 + 0.9, self.x_nw1 + 0.9 + STUB_P]   # TG stubs
        self.x0 = self.x_ts[1] + 2.6                     # rows start

    def stack(self):
        # channel, item, channel, item, ... bottom to top
        self.ch_y = [None]
        self.items = []
        ch = 0
        self.xmax = self.x0
        for band in self.bands:
            flip = band["key"] == "L"
            rows = self.rhigh_rows(band)
            lines = self.rsil_lines(band)
            seq = [("rh", r) for r in rows] + ([("rs", lines)] if lines else [])
            if flip:
                seq = seq[::-1]
            band["ch0"] = ch
            band["items"] = []
            for kind, obj in seq:
                it = {"kind": kind, "obj": obj, "ch_lo": ch, "ch_hi": ch + 1, "band": band}
                band["items"].append(it)
                self.items.append(it)
                ch += 1
                self.ch_y.append(None)
        self.nch = ch + 1
        for band in self.bands:
            self.orient(band)
        self.pre_stubs()
        for it in self.items:
            if it["kind"] == "rs":
                self.rsil_heads(it)
        self.assign_tracks()
        self.place_y()

    def rhigh_rows(self, band):
        lists = [[p for p in br if p["kind"] == "rhigh"] for br in band["branches"]]
        seq = interleave(lists)
        rows, cur, x = [], [], self.x0 + RH_DUMMY_W + RH_GAP
        for p in seq:
            p["w"] = snap(p["w"])     # PCell on the 5 nm grid
            if cur and x + p["w"] > self.x0 + self.row_w:
                rows.append(cur)
                cur, x = [], self.x0 + RH_DUMMY_W + RH_GAP
            p["x"] = x = snap(x)
            cur.append(p)
            x += p["w"] + RH_GAP
        if cur:
            rows.append(cur)
        # boustrophedon: every other row runs right to left
        for row in rows[1::2]:
            x0, x1 = row[0]["x"], row[-1]["x"] + row[-1]["w"]
            for p in row:
                p["x"] = snap(x0 + x1 - p["x"] - p["w"])
        return rows

    def rsil_lines(self, band):
        lists = [[p for p in br if p["kind"] == "rsil"] for br in band["branches"]]
        for br, lst in zip(band["branches"], lists):
            for p in lst:
                p["br"] = br
        return interleave(lists)

    def orient(self, band):
        # serpentine: shared net in one channel
        where = {}
        for br in band["branches"]:
            prev = None
            for p in br:
                if p["kind"] != "rhigh":
                    prev = None
                    continue
                it = next(i for i in band["items"] if i["kind"] == "rh" and p in i["obj"])
                lo, hi = it["ch_lo"], it["ch_hi"]
                if prev is None:
                    want = band["ch0"] if p is br[0] else None
                    bottom_start = want != hi if want is not None else True
                    if band["key"] == "L" and p is br[0]:
                        bottom_start = False
                else:
                    ch_prev = where[(prev["name"], p["start"])]
                    bottom_start = ch_prev != hi
                p["bot"], p["topn"] = (p["start"], p["end"]) if bottom_start else (p["end"], p["start"])
                p.setdefault("joined", set())
                row = it["obj"]
                if prev is not None and prev in row and abs(row.index(prev) - row.index(p)) == 1:
                    # row neighbours: head to head
                    p["joined"].add(p["start"])
                    prev.setdefault("joined", set()).add(p["start"])
                    p["joint_to"] = prev
                where[(p["name"], p["bot"])] = lo
                where[(p["name"], p["topn"])] = hi
                prev = p

    def pre_stubs(self):
        self.net_ch, self.net_x = {}, {}
        for it in self.items:
            if it["kind"] != "rh":
                continue
            for p in it["obj"]:
                for n, c in ((p["bot"], it["ch_lo"]), (p["topn"], it["ch_hi"])):
                    if n not in p["joined"]:
                        self.net_ch.setdefault(n, set()).add(c)
                        self.net_x.setdefault(n, []).append(p["x"] + p["w"] / 2)
        for band in self.bands:
            if band["tg"]:
                d = band["tg"][0]
                for n, x in zip((d["nodes"][0], d["nodes"][2]), self.x_ts):
                    self.net_ch.setdefault(n, set()).add(band["ch0"])
                    self.net_x.setdefault(n, []).append(x)

    def rsil_heads(self, it):
        # serpentine lines; stubs cross bodies only
        band, lines = it["band"], it["obj"]
        flip = band["key"] == "L"
        inner = it["ch_hi"] if flip else it["ch_lo"]
        outer = it["ch_lo"] if flip else it["ch_hi"]
        placed, up, joints = [], [], []      # lines placed, outward stub x

        def near(x, xs):
            return any(abs(x - u) < STUB_P for u in xs)

        def stub_dir(net, x, strict=False):
            # inner crosses placed lines
            pref = [outer, inner] if outer in self.net_ch.get(net, ()) else [inner, outer]
            for ch in pref[:1] if strict else pref:
                if ch == inner and near(x, [h for q in placed for h in q["hx"]]):
                    continue
                return ch
            return None

        def fits(q, xl, joint_side, strict=False):
            hx = (xl - 0.2, xl + q["l"] + 0.2)
            if xl < self.x0 + 3.6 or near(hx[0], up) or near(hx[1], up):
                return None
            heads = []
            for side, net in ((0, q["left"]), (1, q["right"])):
                if side == joint_side:
                    heads.append((net, hx[side], None))
                    continue
                ch = stub_dir(net, hx[side], strict)
                if ch is None:
                    return None
                heads.append((net, hx[side], ch))
            return hx, heads

        prev = None
        for q in lines:
            got = None
            share = prev and prev["br"] is q["br"] and {prev["start"], prev["end"]} & {q["start"], q["end"]}
            if share and prev["heads"][prev["open"]][2] is None:
                # joint at the same end
                side = prev["open"]
                q["left"], q["right"] = (q["start"], q["end"]) if side == 0 else (q["end"], q["start"])
                got = fits(q, prev["xl"], side)
                if got:
                    joints.append((prev["hx"][side], got[0][side], prev, q))
            if not got:
                if prev is not None and prev["heads"][prev["open"]][2] is None:
                    # open end of the line before
                    self.close(prev, placed, up, stub_dir, outer)
                # each end towards the rest of its net
                x_a, x_b = self.x0 + 3.6, self.x0 + 3.6 + q["l"]

                def pull(n, x):
                    xs = self.net_x.get(n)
                    return abs(x - sum(xs) / len(xs)) if xs else 0.0
                swap = pull(q["start"], x_b) + pull(q["end"], x_a) < \
                    pull(q["start"], x_a) + pull(q["end"], x_b) - 1.0
                q["left"], q["right"] = (q["end"], q["start"]) if swap else (q["start"], q["end"])
                xl = self.x0 + 3.6
                while not got:
                    # own channel first
                    got = fits(q, snap(xl), None, xl < self.x0 + self.row_w - q["l"]) or \
                        (xl >= self.x0 + self.row_w - q["l"] and fits(q, snap(xl), None))
                    xl += RS_STEP
            q["xl"] = snap(got[0][0] + 0.2)
            q["hx"], q["heads"] = got
            q["heads"] = list(q["heads"])
            q["open"] = 1 if q["heads"][0][0] == q["start"] else 0     # end net side
            for net, x, ch in q["heads"]:
                self.net_x.setdefault(net, []).append(x)
            for net, x, ch in q["heads"]:
                if ch == outer:
                    up.append(x)
            # end head open for a joint
            net, x, ch = q["heads"][q["open"]]
            if ch == outer:
                up.remove(x)
            q["heads"][q["open"]] = (net, x, None)
            placed.append(q)
            prev = q
        self.close(prev, placed, up, stub_dir, outer)
        for q in lines:
            for net, x, ch in q["heads"]:
                if ch is not None:
                    self.net_ch.setdefault(net, set()).add(ch)
        # dummy lines, shorted
        x_lo = min(q["xl"] for q in lines) - 1.2
        x_hi = max(q["xl"] + q["l"] for q in lines) + 1.2
        dummy = {"kind": "rsil", "w": 0.5, "l": snap(x_hi - x_lo), "xl": snap(x_lo), "heads": [],
                 "hx": (x_lo - 0.2, x_hi + 0.2)}
        order = [dict(dummy)] + lines + [dict(dummy)]
        it["rows"] = order[::-1] if flip else order
        it["joints"] = joints
        self.xmax = max(self.xmax, x_hi + 0.6)

    @staticmethod
    def close(q, placed, up, stub_dir, outer):
        net, x, _ = q["heads"][q["open"]]
        placed.remove(q)
        ch = stub_dir(net, x)
        placed.append(q)
        q["heads"][q["open"]] = (net, x, ch)
        if ch == outer:
            up.append(x)

    def assign_tracks(self):
        # one track a net a channel
        self.tracks = {c: [] for c in range(self.nch)}
        for net, chs in self.net_ch.items():
            for c in chs:
                self.tracks[c].append(net)
        for c in self.tracks:
            self.tracks[c].sort()

    def place_y(self):
        self.track_y = {}

        def channel(c, y):
            y += CH_EDGE
            for k, net in enumerate(self.tracks[c]):
                self.track_y[(c, net)] = y + k * TRACK_P
            n = len(self.tracks[c])
            self.ch_y[c] = [y - CH_EDGE, y + max(n - 1, 0) * TRACK_P + CH_EDGE]
            return self.ch_y[c][1]

        y = channel(0, 0.0)
        for band in self.bands:
            y_band = y
            for it in band["items"]:
                if it["kind"] == "rh":
                    h = max(p["l"] for p in it["obj"])
                    it["y"] = y + 0.61                         # body bottom
                    y = it["y"] + h + 0.61
                else:
                    for p in it["rows"]:
                        p["y"] = y + RS_GAP / 2 + 0.2         # body bottom
                        y = p["y"] + p["w"] + RS_GAP / 2
                    y += 0.2
                if it is band["items"][-1] and band["tg"]:
                    y = max(y, y_band + self.tg_height(band) + 0.8)
                y = channel(it["ch_hi"], y)
            band["y0"] = y_band
        self.height = y

    def tg_height(self, band):
        return max(d["w"] / d["ng"] for d in band["tg"]) + 1.4

    # devices and wires
    def wire(self):
        for it in self.items:
            if it["kind"] == "rh":
                self.draw_rhigh_row(it)
            else:
                self.draw_rsil_lines(it)
        for band in self.bands:
            if band["tg"]:
                self.draw_tg(band)
        # feed-through in a free row gap
        fed = set()
        for it in self.items:
            if it["kind"] != "rh":
                continue
            row, y, taken = sorted(it["obj"], key=lambda p: p["x"]), it["y"], set()
            edges = [self.x0 + RH_DUMMY_W] + [x for p in row for x in (p["x"], p["x"] + p["w"])] + \
                [row[-1]["x"] + row[-1]["w"] + RH_GAP]
            gaps = [((edges[2 * i] + edges[2 * i + 1]) / 2, i) for i in range(len(row) + 1)]
            joined = {i for i in range(1, len(row)) if row[i].get("joint_to") is row[i - 1]
                      or row[i - 1].get("joint_to") is row[i]}
            for n, chs in sorted(self.net_ch.items()):
                if n in fed or chs != {it["ch_lo"], it["ch_hi"]}:
                    continue
                own = [i for i, p in enumerate(row) if n in (p["bot"], p["topn"])]
                free = [g for g in gaps if g[1] not in joined and g[1] not in taken]
                if not own or not free:
                    continue
                x, i = min(free, key=lambda g: min(abs(g[1] - k - 0.5) for k in own))
                taken.add(i)
                fed.add(n)
                x = snap(x)
                ys = [self.track_y[(c, n)] for c in chs]
                self.box("m1", x - STUB_W / 2, min(ys) - 0.145, x + STUB_W / 2, max(ys) + 0.145)
                for c in chs:
                    self.add_stub(c, n, x, None)
        # risers: one lane left, the rest right
        multi = sorted(n for n, chs in self.net_ch.items() if len(chs) > 1 and n not in fed)
        self.x_riser = {}
        xr = snap(self.xmax + 1.5)
        lane = snap(self.x_ts[1] + 0.75)

        def saving(n):
            xs = {c: [st[1] for st in self.stubs.get(c, []) if st[0] == n] or [xr] for c in self.net_ch[n]}
            return sum((xr - max(v)) - (min(v) - lane) for v in xs.values())
        if multi and saving(max(multi, key=saving)) > 0:
            self.x_riser[max(multi, key=saving)] = lane
        for n in multi:
            if n not in self.x_riser:
                self.x_riser[n] = xr
                xr += STUB_P
        for n in multi:
            ys = [self.track_y[(c, n)] for c in self.net_ch[n]]
            x = self.x_riser[n]
            self.box("m1", x - STUB_W / 2, min(ys) - 0.145, x + STUB_W / 2, max(ys) + 0.145)
            for c in self.net_ch[n]:
                self.add_stub(c, n, x, None)
        self.draw_stubs()

    def draw_rhigh_row(self, it):
        y = it["y"]
        row = it["obj"]
        h = max(p["l"] for p in row)
        xd = [self.x0, max(p["x"] + p["w"] for p in row) + RH_GAP]
        self.xmax = max(self.xmax, xd[1] + RH_DUMMY_W + 2.4)
        for x, side in ((xd[0], -1), (xd[1], 1)):
            self.place(self.rhigh(RH_DUMMY_W, h), x, y)
            # dummy, shorted
            xt = x - 1.2 if side < 0 else x + RH_DUMMY_W + 0.4
            self.box("m1", xt, y - 0.41, xt + 0.8, y + h + 0.41)
            for yh in (y - 0.41, y + h + 0.15):
                self.box("m1", min(xt + 0.4, x + 0.5), yh, max(xt + 0.4, x + 0.5), yh + 0.26)
        for p in row:
            self.place(self.rhigh(p["w"], p["l"]), p["x"], y)
            mid = snap(p["x"] + p["w"] / 2)
            lo, hi = min(p["x"] + 0.3, mid), max(p["x"] + p["w"] - 0.3, mid)
            if p["bot"] not in p["joined"]:
                self.add_stub(it["ch_lo"], p["bot"], mid, y - 0.28, lo, hi)
            if p["topn"] not in p["joined"]:
                self.add_stub(it["ch_hi"], p["topn"], mid, y + p["l"] + 0.28, lo, hi)
            if "joint_to" in p:
                q = p["joint_to"]
                yh = y - 0.41 if p["start"] == p["bot"] else y + p["l"] + 0.15
                x0, x1 = sorted((q["x"] + q["w"] / 2, p["x"] + p["w"] / 2))
                self.box("m1", x0, yh, x1, yh + 0.26)

    def draw_rsil_lines(self, it):
        for p in it["rows"]:
            # body along x
            self.place(self.rsil(p["w"], p["l"]), p["xl"], p["y"] + p["w"], 270)
            yc = p["y"] + p["w"] / 2
            if not p["heads"]:
                # dummy line, Metal2 short
                for xh in (p["xl"] - 0.2, p["xl"] + p["l"] + 0.2):
                    self.via1(xh, yc)
                self.box("m2", p["xl"] - 0.345, yc - 0.1, p["xl"] + p["l"] + 0.345, yc + 0.1)
            for net, hx, ch in p["heads"]:
                if ch is not None:
                    self.add_stub(ch, net, snap(hx), yc)
        for xa, xb, a, b in it["joints"]:
            ya, yb = a["y"] + a["w"] / 2, b["y"] + b["w"] / 2
            if abs(xa - xb) < 0.001:
                self.box("m1", xa - STUB_W / 2, min(ya, yb) - 0.2, xa + STUB_W / 2, max(ya, yb) + 0.2)
                continue
            # ends apart: Metal2 dogleg in the gap
            ym = (ya + yb) / 2
            self.via1(xa, ya)
            self.via1(xb, yb)
            self.box("m2", xa - 0.1, min(ya, ym) - 0.1, xa + 0.1, max(ya, ym) + 0.1)
            self.box("m2", min(xa, xb) - 0.1, ym - 0.1, max(xa, xb) + 0.1, ym + 0.1)
            self.box("m2", xb - 0.1, min(yb, ym) - 0.1, xb + 0.1, max(yb, ym) + 0.1)

    def draw_tg(self, band):
        y0 = band["y0"] + 0.9
        ndev = next(d for d in band["tg"] if d["kind"] == "nmos")
        pdev = next(d for d in band["tg"] if d["kind"] == "pmos")
        hmin = min(d["w"] / d["ng"] for d in band["tg"])
        yb = [y0 + 0.25, y0 + hmin - 0.25]              # drain bar, source bar (Metal2)
        nets = [ndev["nodes"][0], ndev["nodes"][2]]
        for d, x in ((ndev, self.x_n), (pdev, self.x_p)):
            wf = d["w"] / d["ng"]
            name = "nmosHV" if d["kind"] == "nmos" else "pmosHV"
            c = self.pcell(name, {"w": d["w"] * 1e-6, "l": d["l"] * 1e-6, "ng": d["ng"]})
            self.place(c, x, y0)
            pitch = 0.83 if d["l"] <= 0.45 else d["l"] + 0.38
            # gate bar and contacts
            xg0, xg1 = x + 0.34, x + 0.34 + (d["ng"] - 1) * pitch + d["l"]
            self.box("poly", xg0, y0 + wf + 0.1, xg1, y0 + wf + 0.54)
            for i in range(d["ng"]):
                xc = x + 0.34 + i * pitch + d["l"] / 2
                self.box("cont", xc - 0.08, y0 + wf + 0.28, xc + 0.08, y0 + wf + 0.44)
            self.box("m1", xg0 - 0.02, y0 + wf + 0.23, xg1 + 0.02, y0 + wf + 0.49)
            yg = y0 + wf + 0.36
            gate = d["nodes"][1]
            if d["kind"] == "nmos":
                self.box("m1", 0.0, yg - 0.13, xg0, yg + 0.13)
                self.label(gate, "m1", 0.2, yg)
            else:
                self.via1(xg0 + 0.15, yg)
                self.box("m2", 0.0, yg - 0.15, xg0 + 0.3, yg + 0.15)
                self.label(gate, "m2", 0.2, yg)
            # strips to drain and source bars
            for i in range(d["ng"] + 1):
                xs = x + 0.15 + i * pitch
                self.via1(xs, yb[i % 2])
        for k in (0, 1):
            self.box("m2", self.x_n, yb[k] - 0.1, self.x_ts[k] + 0.145, yb[k] + 0.1)
            self.via1(self.x_ts[k], yb[k])
            self.add_stub(band["ch0"], nets[k], self.x_ts[k], yb[k])

    def draw_stubs(self):
        for c, stubs in self.stubs.items():
            segs = []
            order = sorted(stubs, key=lambda s: not s[5])
            for s in order:
                net, x, yf, xmin, xmax, fixed = s
                yt = self.track_y[(c, net)]
                if yf is None:
                    y0, y1 = yt, yt
                else:
                    y0, y1 = min(yf, yt), max(yf, yt)
                if not fixed:
                    cands = sorted((snap(xmin + i * 0.05) for i in range(int((xmax - xmin) / 0.05) + 1)),
                                   key=lambda v: abs(v - x))
                    for x in cands:
                        if not any(abs(x - sx) < STUB_P and y0 < sy1 + 0.4 and sy0 < y1 + 0.4
                                   and (sn != net or abs(x - sx) > 0.001) for sn, sx, sy0, sy1 in segs):
                            break
                    else:
                        sys.exit("matrix.py: no room for a stub of %s in channel %d" % (net, c))
                else:
                    for sn, sx, sy0, sy1 in segs:
                        if sn != net and abs(x - sx) < STUB_P - 0.1 and y0 < sy1 + 0.3 and sy0 < y1 + 0.3:
                            sys.exit("matrix.py: stubs of %s and %s meet in channel %d" % (net, sn, c))
                # one via for close twins
                twin = [sx for sn, sx, sy0, sy1 in segs if sn == net and abs(x - sx) < STUB_P
                        and sy0 <= yt <= sy1]
                segs.append((net, x, y0, y1))
                s[1] = x
                if yf is not None:
                    self.box("m1", x - STUB_W / 2, y0 - 0.145, x + STUB_W / 2, y1 + 0.145)
                if twin:
                    self.box("m1", min(x, twin[0]), yt - 0.105, max(x, twin[0]), yt + 0.105)
                else:
                    self.via1(x, yt)
            # tracks
            for net in self.tracks[c]:
                xs = [s[1] for s in stubs if s[0] == net]
                if not xs:
                    continue
                yt = self.track_y[(c, net)]
                x0, x1 = min(xs) - 0.145, max(max(xs) + 0.145, min(xs) + 0.6)   # Metal2 area
                self.box("m2", x0, yt - TRACK_W / 2, x1, yt + TRACK_W / 2)
                if net in ("A", "B"):
                    self.label(net, "m2", min(xs), yt)

    def supplies(self):
        # tie spines, well, thick oxide
        h = self.height
        self.box("m1", self.x_vss - 0.4, 0.2, self.x_vss + 0.4, h - 0.2)
        self.box("m1", self.x_vdd - 0.4, 0.2, self.x_vdd + 0.4, h - 0.2)
        self.box("nwell", self.x_nw0, 0.0, self.x_nw1, h)
        tap_p = self.pcell("ptap1", {"w": 1e-6, "l": 1e-6})
        tap_n = self.pcell("ntap1", {"w": 1e-6, "l": 1e-6})
        n = max(2, int(math.ceil((h - 2.0) / 8.0)) + 1)
        for i in range(n):
            y = snap(1.0 + i * (h - 3.0) / (n - 1))
            self.place(tap_p, self.x_vss - 0.5, y)
            self.place(tap_n, self.x_vdd - 0.5, y)
        self.box("tgo", self.x_n - 0.6, 0.2, self.x_nw1 + 0.4, h - 0.2)
        self.label("VSS", "m1", self.x_vss, h / 2)
        self.label("VDDA", "m1", self.x_vdd, h / 2)


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    out = args[0] if args else os.path.join(ROOT, "build", "gds", "matrix.gds")
    m = Matrix(read_netlist(args[1] if len(args) > 1 else NETLIST))
    m.build()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    m.ly.write(out)
    box = m.top.dbbox()
    print("matrix: %d devices, %.1f x %.1f um -> %s" % (len(m.devs), box.width(), box.height(), out))
    if "--png" in sys.argv:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(out)
        view.max_hier()
        view.zoom_fit()
        png = os.path.join(ROOT, "doc", "img", "matrix_layout.png")
        view.save_image(png, 1400, int(1400 * box.height() / box.width()) + 40)
        print("matrix: " + png)


if __name__ == "__main__":
    main()
