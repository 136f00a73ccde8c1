"""rules: LU.b and the wide-line spacing of IHP SG13G2, measured on a GDS."""
import json
import math
import os
import re
import sys

import klayout.db as db

# layers and values from the kit's DRC deck; figures only, no verdict
DECK = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                    "drc", "rule_decks")
LAYERS = ["activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "ind_drw",
          "metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw", "topmetal2_drw"]
# figure, layer, the kit's rules (space KEY, width KEY_w, parallel run KEY_cr)
WIDE = [("m1", "metal1_drw", ["M1_e", "M1_f"]),
        ("m2", "metal2_drw", ["Mn_e", "Mn_f"]),
        ("m3", "metal3_drw", ["Mn_e", "Mn_f"]),
        ("m4", "metal4_drw", ["Mn_e", "Mn_f"]),
        ("m5", "metal5_drw", ["Mn_e", "Mn_f"]),
        ("tm2", "topmetal2_drw", ["TM2_bR"])]
CIRCLE_POINTS = 64    # inscribed: at 20 um the distance reads at most 0.03 um long


def fail(message):
    sys.exit(f"rules: error: {message}")


def kit_layers():
    """{name: (layer, datatype)} of the layers needed, from the kit's layer table."""
    path = os.path.join(DECK, "layers_def.drc")
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        fail(f"cannot read the kit's layer table ({e}); is PDK_ROOT set?")
    found = {m[1]: (int(m[2]), int(m[3]))
             for m in re.finditer(r"^(\w+) *= *get_polygons\((\d+), *(\d+)\)", text, re.M)}
    missing = [name for name in LAYERS if name not in found]
    if missing:
        fail(f"{path} does not define {', '.join(missing)}")
    return found


def kit_rules():
    """{key: value in um} of LU_b and the wide-line rules, from the kit's rule table."""
    path = os.path.join(DECK, "sg13g2_tech_default.json")
    try:
        with open(path) as f:
            table = json.load(f)["drc_rules"]
    except (OSError, ValueError, KeyError) as e:
        fail(f"cannot read the kit's rule values from {path} ({e})")
    keys = ["LU_b"] + [k + s for _, _, ks in WIDE for k in ks for s in ("", "_w", "_cr")]
    missing = [k for k in keys if k not in table]
    if missing:
        fail(f"{path} has no {', '.join(missing)}")
    return {k: float(table[k]) for k in keys}


def load(path):
    """The layout and its cell: the one named as the file, else the only top cell."""
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        fail(f"{path}: unreadable ({e})")
    name = os.path.splitext(os.path.basename(path))[0]
    tops = layout.top_cells()
    if layout.has_cell(name):
        top = layout.cell(name)
    elif len(tops) == 1:
        top = tops[0]
    else:
        fail(f"{path}: no cell {name} and {len(tops)} top cells")
    if top.bbox().empty():
        fail(f"{path}: cell {top.name} is empty")
    return layout, top


def lub_max(nact, ptap, dbu):
    """Largest distance in dbu from any point of nact to ptap, None without a tie: bisection on
    ptap grown by a circle (Minkowski sum) until it covers nact. Every part counts: the kit's
    LU.b flags only an N+ shape with no tie at all within LU_b."""
    if ptap.is_empty():
        return None

    def covers(d):
        circle = db.Polygon([db.Point(round(d * math.cos(a)), round(d * math.sin(a)))
                             for a in (2 * math.pi * i / CIRCLE_POINTS for i in range(CIRCLE_POINTS))])
        return (nact - ptap.minkowski_sum(circle)).is_empty()

    box = nact.bbox() + ptap.bbox()
    lo, hi = 0, int(1.1 * math.hypot(box.width(), box.height())) + 10
    if not covers(hi):
        fail("the grown ties do not cover the N+ areas at the layout's diagonal")
    while hi - lo > 2:
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if covers(mid) else (mid, hi)
    return hi


def wide_space(metal, wide_from, rules, keys, um):
    """Violations of the layer's wide-line rules: a space below the limit beside a part wider
    than the width, over a parallel run above the limit; wide to wide by a space check, since
    the kit's sep of the metal against its own wide part misses it (each shields the other)."""
    markers = db.Region()
    for key in keys:
        half, space, run = um(rules[key + "_w"] / 2), um(rules[key]), um(rules[key + "_cr"]) + 1
        wide = wide_from.sized(-half).sized(half)
        markers += wide.space_check(space, metrics=db.Region.Euclidian, min_projection=run).polygons()
        markers += (metal - wide).separation_check(
            wide, space, metrics=db.Region.Euclidian, min_projection=run,
            zero_distance_mode=db.Region.NeverIncludeZeroDistance).polygons()
    return markers.merged().count()


def main(argv):
    if len(argv) != 2:
        fail("usage: rules.py CELL.gds")
    layers, rules = kit_layers(), kit_rules()
    layout, top = load(argv[1])
    dbu = layout.dbu

    def um(x):
        return round(x / dbu)

    def region(name):
        index = layout.find_layer(*layers[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    print(f"rules: {argv[1]}, cell {top.name}, dbu {dbu} um")
    # LU.b: N+ = Activ not pSD (nor nSD block); outside a well = not NWell, not PWell block
    activ, psd = region("activ_drw"), region("psd_drw")
    outside = region("nwell_drw") + region("pwell_block")
    nact = activ - psd - region("nsd_block") - outside
    ptap = (activ & psd) - outside
    print(f"rules: LU.b, {nact.merged().count()} N+ areas outside a well, {ptap.merged().count()} ties")
    if nact.is_empty():
        print("rules: no N+ area outside a well, LU.b distance 0")
        print("lub_max_um = 0")
    else:
        d = lub_max(nact, ptap, dbu)
        if d is None:
            print("rules: N+ areas outside a well and no substrate tie at all")
            print("lub_max_um = inf")
        else:
            print(f"lub_max_um = {d * dbu:.3f}")
    print(f"rules: LU_b in the kit is {rules['LU_b']} um")
    total = 0
    for figure, name, keys in WIDE:
        metal = region(name)
        wide_from = metal - region("ind_drw") if figure == "tm2" else metal
        n = wide_space(metal, wide_from, rules, keys, um)
        print(f"rules: {name}, {metal.merged().count()} shapes, rules {', '.join(keys)}")
        print(f"wide_space_{figure} = {n}")
        total += n
    print(f"wide_space_violations = {total}")


if __name__ == "__main__":
    main(sys.argv)
