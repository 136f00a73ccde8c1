"""Alnorm feedback matrix: equations of the trimmable rsil+rhigh resistor network.

R(code) = R_FIX + R_L || R_chain(code)
R_chain(code) = sum_k [ R_Nk - b_k * D_k ],   D_k = R_Nk^2 / (R_Nk + R_Pk + R_TGk(V_k))

The mixed series-parallel matrix of "Design and investigation of resistor matrix for active
analog RC filters" (translated title), sections 1-2: a fixed series resistor R_FIX, a fixed
parallel resistor R_L across the chain, and eight switched branches: branch k is a resistor R_Nk
in the current path with R_Pk + a transmission gate (TG) across it; setting bit k closes the TG
and lowers the chain by D_k. The chain runs from A in ascending order (bit 0 next to A, bit 7
last), R_L from A to the chain's end, then R_FIX to B. R_L takes its share of the current, so the
chain's TGs see less, and it compresses the steps smoothly towards code 0.

The TG resistance depends on its node voltage V_k = 1.0 V + I * (resistance between A and the
TG), which depends on the bits below k: R_TG = 1 / (Wn gn(V) + Wp gp(V)), gn and gp per um of
width from benches/blocks/matrix_tgw.sp at each corner. resistance() solves the matrix from A
at the bench current (100 uA, as the range bench), so the model shows the DNL that the TGs make.

Every resistor is a composite: rhigh in series with rsil, drawn so that R_rsil/R_rhigh = 0.719
at 27 C (heads included), which centres the first-order temperature cancellation on 42.5 C:
    R(T) = R_h27 (1 + a_h dT + b_h dT^2) + R_s27 (1 + a_s dT + b_s dT^2),  dT = T - 27.
The element values and drawn sizes below are the ones ip/matrix.spice uses.

Mismatch: the kit's local variation of each piece (r3_cmc: rsh, w and l, sigma ~ 1/sqrt(W L)); a
weight's error is dD/D = (2 - R_N/S) dR_N/R_N - (R_P/S) dR_P/R_P, S = R_N + R_P + R_TG, and the
step at the carry 2^k - 1 -> 2^k moves by the error of D_k less those of the bits below it.
mc_step_max() draws every piece as the kit does and gives the range bench's step_max_pct.
"""
import numpy as np

# --- materials -----------------------------------------------------------------------------
# Temperature coefficients fitted by benches/blocks/resfit.sp at corner tt (-40..125 C, 34
# points, least squares, heads included): a in 1/K, b in 1/K^2.
A_RHIGH, B_RHIGH = -2299.9e-6, 2.0972e-6
A_RSIL, B_RSIL = 3100.0e-6, 0.2996e-6
# Sheet resistance per process (Ohm/sq, kit cards typ/bcs/wcs); the drawn width is reduced by
# 0.08 um (rhigh) and widened by 0.02 um (rsil) in the kit; heads (one per end) are
# 80 Ohm um / W (rhigh) and 4.5 Ohm um / W (rsil), not scaled by the process
# (resfit.sp at tt: rhigh 1416.7 Ohm per drawn square and 40.0 Ohm head at W = 2 um;
# rsil 6.93 Ohm per drawn square and 2.25 Ohm head at W = 2 um).
RSH = {"typ": (1360.0, 7.0), "bcs": (1020.0, 6.02), "wcs": (1700.0, 7.98)}
DW_RHIGH, DW_RSIL = -0.08, 0.02          # um
HEAD_RHIGH, HEAD_RSIL = 80.0, 4.5        # Ohm um, per end
RATIO_27 = 0.719                          # R_rsil / R_rhigh at 27 C (0.781 is the 42.5 C ratio)
CAP_POLY_FF_UM2 = 0.115                   # body + fringe to substrate, matrix_tg.sp (rsil 2x170 um)

# --- transmission gate -----------------------------------------------------------------------
# Conductance per um of W (uS/um, L = 0.45 um) of each TG half at node 1.0, 1.1, .. 2.5 V, gates at
# VDDA and 0, from benches/blocks/matrix_tgw.sp at each corner (its process, supply, temperature).
# The nmos carries the current up to about 1.5 V, the pmos above 1.8 V.
RTG_V = tuple(1.0 + 0.1 * i for i in range(16))
G_TG = {
    "tt": ((496, 467, 436, 404, 369, 332, 293, 252, 209, 164, 119, 75, 35, 7, 0, 0),
           (0.0, 0.0, 0.2, 3.9, 12.9, 23.8, 35.2, 46.7, 58.0, 69.0, 79.7, 89.9, 99.8, 109.3, 118.5, 127.4)),
    "slow_cold": ((510, 464, 415, 362, 305, 246, 185, 124, 67, 21, 1, 0, 0, 0, 0, 0),
                  (0.0, 0.0, 0.0, 1.9, 11.1, 23.5, 36.7, 49.8, 62.4, 74.3, 85.4, 95.7, 105.1, 113.8, 121.7, 129.0)),
    "slow_hot": ((266, 242, 217, 191, 163, 136, 107, 78, 51, 25, 7, 1, 0, 0, 0, 0),
                 (0.0, 0.2, 2.0, 7.8, 15.9, 24.7, 33.6, 42.4, 50.7, 58.7, 66.1, 73.1, 79.6, 85.7, 91.4, 96.7)),
    "fast_cold": ((785, 756, 724, 691, 654, 615, 572, 527, 477, 424, 367, 306, 243, 178, 114, 56),
                  (0.0, 0.0, 0.0, 2.1, 11.6, 24.1, 37.6, 51.4, 65.3, 79.0, 92.6, 106.0, 119.1, 132.0, 144.7, 157.2)),
    "fast_hot": ((429, 410, 390, 369, 347, 324, 300, 275, 249, 222, 194, 165, 135, 104, 74, 44),
                 (0.0, 0.2, 1.9, 7.7, 15.8, 24.9, 34.2, 43.7, 53.1, 62.4, 71.6, 80.6, 89.6, 98.4, 107.1, 115.6)),
}
# Resistor process and temperature of each corner (signoff/alnorm.limits.toml).
CORNERS = {"tt": ("typ", 27.0), "slow_cold": ("wcs", -40.0), "slow_hot": ("wcs", 125.0),
           "fast_cold": ("bcs", -40.0), "fast_hot": ("bcs", 125.0)}
# Capacitance per um of W (fF/um, both ends of the TG driven together, matrix_tgw.sp, tt): on, the
# channel couples to the gate, which sits at a supply (AC ground); off, overlap and junctions only.
CAP_TG_ON = (2.96, 2.78)                  # nmos, pmos
CAP_TG_OFF = (0.96, 0.70)
# Poly to substrate, body and fringe, rhigh and rsil alike: 0.155 fF/um2, from matrix_temp.sp at
# tt code 157 (669.8 fF) less the TG estimate above and the 10 fF of wire load.
CAP_POLY_FF_UM2 = 0.155
I_BENCH = 100e-6                          # A, the range and trim benches' current


def rtg(wn_um, wp_um, v_node=1.0, corner="tt"):
    """TG on-resistance (Ohm): nmos wn_um and pmos wp_um wide, at a node voltage v_node."""
    if wn_um <= 0 or wp_um <= 0:
        raise ValueError("TG widths must be positive")
    gn, gp = G_TG[corner]
    g = (wn_um * np.interp(v_node, RTG_V, gn) + wp_um * np.interp(v_node, RTG_V, gp)) * 1e-6
    return 1.0 / g


# --- composite resistor --------------------------------------------------------------------
def rhigh(w, l, temp_c=27.0, process="typ"):
    """One rhigh piece (drawn w, l in um), heads included."""
    dt = temp_c - 27.0
    r27 = RSH[process][0] * l / (w + DW_RHIGH) + 2 * HEAD_RHIGH / w
    return r27 * (1 + A_RHIGH * dt + B_RHIGH * dt * dt)


def rsil(w, l, temp_c=27.0, process="typ"):
    """One rsil piece (drawn w, l in um), heads included."""
    dt = temp_c - 27.0
    r27 = RSH[process][1] * l / (w + DW_RSIL) + 2 * HEAD_RSIL / w
    return r27 * (1 + A_RSIL * dt + B_RSIL * dt * dt)


def composite(geo, temp_c=27.0, process="typ"):
    """geo = (wh, lh, ws, ls[, nh[, ns]]): nh rhigh pieces wh x lh in series with ns rsil pieces
    ws x ls (um), each piece its own instance (default one of each)."""
    wh, lh, ws, ls = geo[:4]
    nh, ns = _pieces(geo), _rsil_pieces(geo)
    return nh * rhigh(wh, lh, temp_c, process) + ns * rsil(ws, ls, temp_c, process)


def _pieces(geo):
    return geo[4] if len(geo) > 4 else 1


def _rsil_pieces(geo):
    return geo[5] if len(geo) > 5 else 1


def split_rhigh(geo, nh):
    """The same composite with its rhigh part as nh series pieces, each 4 um long (the heads stay
    the same fraction of every resistor) and nh times as wide: nh^2 the area, sigma / nh."""
    wh, lh, ws, ls = geo[:4]
    target = _pieces(geo) * rhigh(wh, lh) / nh
    lo, hi = 0.2, 2000.0
    for _ in range(100):                  # rhigh(w, lh) falls with w: bisection
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if rhigh(mid, lh) > target else (lo, mid)
    return (round(0.5 * (lo + hi), 3), lh, ws, ls, nh) + tuple(geo[5:])


def split_rsil(geo, ns):
    """The same composite with its rsil part as ns series pieces of the same length, each about ns
    times as wide (the heads stay the same fraction): ns^2 the area, sigma / ns."""
    wh, lh, ws, ls = geo[:4]
    target = _rsil_pieces(geo) * rsil(ws, ls) / ns
    lo, hi = 0.1, 2000.0
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if rsil(mid, ls) > target else (lo, mid)
    return (wh, lh, round(0.5 * (lo + hi), 3), ls, _pieces(geo), ns)


def widen_rsil(geo, ws):
    """The same composite with its rsil piece ws wide (length for the same resistance)."""
    wh, lh, ws0, ls0 = geo[:4]
    r = rsil(ws0, ls0)
    ls = (r - 2 * HEAD_RSIL / ws) * (ws + DW_RSIL) / RSH["typ"][1]
    return (wh, lh, ws, round(ls, 2)) + tuple(geo[4:])


def _bisect(f, lo, hi, n=100):
    """Root of a monotonic f on [lo, hi]."""
    flo = f(lo)
    for _ in range(n):
        mid = 0.5 * (lo + hi)
        if (f(mid) > 0) == (flo > 0):
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def scale_composite(geo, factor):
    """The same composite scaled in resistance by factor: the rhigh pieces keep their count and
    4 um length and narrow (the heads stay about the same fraction), the rsil pieces keep their
    count and width and lengthen."""
    wh, lh, ws, ls = geo[:4]
    rh = rhigh(wh, lh) * factor
    rs = rsil(ws, ls) * factor
    wh2 = _bisect(lambda w: rhigh(w, lh) - rh, 0.3, 2000.0)
    ls2 = _bisect(lambda l: rsil(ws, l) - rs, 0.1, 5000.0)
    return (round(wh2, 3), lh, ws, round(ls2, 2)) + tuple(geo[4:])


def composite_pieces(r_ohm, nh, wh_max, ns, ls):
    """A composite of r_ohm at 27 C, typ, ratio RATIO_27: nh rhigh pieces 4 um long and ns rsil
    pieces ls long, 0.5 um wide; the rhigh width is solved (at most wh_max)."""
    rh = r_ohm / (1 + RATIO_27) / nh
    rs = r_ohm - r_ohm / (1 + RATIO_27)
    wh = _bisect(lambda w: rhigh(w, 4.0) - rh, 0.3, wh_max)
    ls2 = _bisect(lambda l: ns * rsil(0.5, l) - rs, 0.1, 5000.0)
    return (round(wh, 3), 4.0, 0.5, round(ls2, 2), nh, ns)


def size_composite(r_ohm, wh, ws=0.5):
    """Lengths giving r_ohm at 27 C, typ, with R_rsil/R_rhigh = RATIO_27 (heads included)."""
    if r_ohm <= 0:
        raise ValueError("resistance must be positive")
    rh = r_ohm / (1 + RATIO_27)
    rs = r_ohm - rh
    lh = (rh - 2 * HEAD_RHIGH / wh) * (wh + DW_RHIGH) / RSH["typ"][0]
    ls = (rs - 2 * HEAD_RSIL / ws) * (ws + DW_RSIL) / RSH["typ"][1]
    if lh <= 0 or ls <= 0:
        raise ValueError("composite too small for these widths")
    return (wh, round(lh, 2), ws, round(ls, 2))


# --- the matrix ----------------------------------------------------------------------------
# Drawn sizes (um) of ip/matrix.spice: (wh, lh, ws, ls[, nh[, ns]]) for R_FIX, and R_Nk, R_Pk per
# bit: nh rhigh pieces wh x lh and ns rsil pieces ws x ls in series, each its own instance; TG widths
# (nmos, pmos). Chain from A: bits 0..7, then R_FIX to B. Every rhigh piece is 4 um long.
# Sizing (the search in the attempt-2 note): R_Nk and the TG widths chosen for the step at every
# corner, the switch share at code 157 and R(150 uA)/R(100 uA); R_Pk set for binary weights.
# Mismatch (doc/notes/matrix-mismatch-attempt3.md, -attempt4.md): the rhigh and rsil parts of bits
# 2-7 split into series pieces that keep their length (split_rhigh, split_rsil).
# R_L (doc/notes/matrix-parallel-resistor.md): size_parallel() scales every R_Nk by one factor and
# every weight by another (through R_Pk) so that R_FIX + R_L || R_chain spans 13.45 to 7.90 kOhm
# at tt with R_FIX = 300 Ohm; R_L = 95 kOhm keeps the rsil budget (9000 squares).
ORDER = (0, 1, 2, 3, 4, 5, 6, 7)
R_FIX = (32.175, 4.0, 0.5, 7.99)
R_L = (0.585, 4.0, 0.5, 146.25, 5, 20)
BITS = {
    0: ((22.795, 4.0, 0.5, 11.83), (1.78, 4.0, 0.5, 174.34)),
    1: ((20.705, 4.0, 0.5, 13.17), (2.94, 4.0, 0.5, 103.21)),
    2: ((12.56, 4.0, 0.5, 22.63), (6.565, 4.0, 0.5, 136.75, 3)),
    3: ((8.635, 4.0, 1.02, 33.6, 1, 2), (6.54, 4.0, 0.5, 137.76, 3)),
    4: ((12.8, 4.0, 1.02, 45.66, 2, 2), (10.74, 4.0, 0.5, 110.75, 4)),
    5: ((22.3, 4.0, 1.02, 52.54, 4, 2), (11.77, 4.0, 0.5, 49.85, 2)),
    6: ((24.455, 4.0, 1.02, 133.49, 11, 2), (10.85, 4.0, 0.5, 193.03, 7)),
    7: ((17.81, 4.0, 0.5, 150.65, 9), (10.855, 4.0, 0.5, 54.16, 2)),
}
W_TG = {0: (4.2, 1.0), 1: (14.1, 2.0), 2: (9.8, 1.0), 3: (12.9, 1.0),
        4: (23.6, 1.5), 5: (54.9, 2.2), 6: (21.4, 13.5), 7: (23.1, 51.1)}


def set_design(r_fix, bits, w_tg, order=ORDER, r_l=None):
    """Replace the element values (used by the sizing search; ip/matrix.spice uses the above)."""
    global R_FIX, BITS, W_TG, ORDER, R_L
    R_FIX, BITS, W_TG, ORDER, R_L = r_fix, dict(bits), dict(w_tg), tuple(order), r_l


def _weights_alone(i_c):
    """D_k of the chain alone (no R_L, no R_FIX) at chain current i_c, each bit on alone."""
    r0 = _series_chain(0, 27.0, "typ", "tt", i_c, None)[0]
    return {k: r0 - _series_chain(1 << k, 27.0, "typ", "tt", i_c, None)[0] for k in range(8)}


def size_parallel(r_l_ohm, r0=13450.0, r255=7900.0, r_fix_ohm=300.0, rl_pieces=(5, 20, 146.0)):
    """Resize the drawn design for a parallel R_L of r_l_ohm (rl_pieces: rhigh pieces, rsil pieces,
    rsil piece length): every R_Nk scaled by sn, every weight D_k by g through R_Pk, so that
    R(0) = r0 and R(255) = r255 at tt. Sets the design and returns (sn, g)."""
    bits0, fix0, w_tg = dict(BITS), R_FIX, dict(W_TG)
    set_design(fix0, bits0, w_tg)
    d0 = _weights_alone(I_BENCH)
    r_l = composite_pieces(r_l_ohm, rl_pieces[0], 30.0, rl_pieces[1], rl_pieces[2])
    i_c = I_BENCH * r_l_ohm / (r_l_ohm + r0)
    r_fix = scale_composite(fix0, r_fix_ohm / composite(fix0))

    def build(sn, g):
        bits = {k: (scale_composite(bits0[k][0], sn), bits0[k][1]) for k in bits0}
        set_design(r_fix, bits, w_tg, r_l=r_l)
        for k in range(8):
            def weight_error(x):
                trial = dict(BITS)
                trial[k] = (bits[k][0], scale_composite(bits0[k][1], x))
                set_design(r_fix, trial, w_tg, r_l=r_l)
                return _weights_alone(i_c)[k] - g * d0[k]
            weight_error(_bisect(weight_error, 0.2, 5.0, 40))

    def sn_for(g):
        def top_error(sn):
            build(sn, g)
            return resistance(0) - r0
        return _bisect(top_error, 0.5, 3.0, 30)

    def bottom_error(g):
        build(sn_for(g), g)
        return resistance(255) - r255
    g = _bisect(bottom_error, 0.85, 1.6, 25)
    sn = sn_for(g)
    build(sn, g)
    return sn, g


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 255:
        raise ValueError("code must be an integer 0..255, got %r" % (code,))


def _series_chain(code, temp_c, process, corner, i_c, values):
    """The eight sections from A (1.0 V) at chain current i_c: (R, {k: (V_k, R_TGk or None)})."""
    v, r, tgs = 1.0, 0.0, {}
    for k in ORDER:
        rn = values[("N", k)] if values else composite(BITS[k][0], temp_c, process)
        if (code >> k) & 1:
            rp = values[("P", k)] if values else composite(BITS[k][1], temp_c, process)
            vt = v
            for _ in range(3):                # TG at its low node plus half its own drop
                rt = rtg(W_TG[k][0], W_TG[k][1], vt, corner)
                vt = v + 0.5 * i_c * rn / (rn + rp + rt) * rt
            rs = rn * (rp + rt) / (rn + rp + rt)
            tgs[k] = (v, rt)
        else:
            rs = rn
            tgs[k] = (v, None)
        r += rs
        v += i_c * rs
    return r, tgs


def chain(code, temp_c=27.0, process="typ", corner="tt", i_a=I_BENCH, values=None):
    """Solve the matrix from A (1.0 V) at current i_a: (R of A-B, {k: (V_k, R_TGk or None)}).
    R = R_FIX + R_L || R_chain: R_L takes its share of i_a, so the chain's TGs see less current.
    values: {("N", k): Ohm, ("P", k): Ohm, "FIX": Ohm, "L": Ohm} in place of the drawn ones."""
    _check_code(code)
    r_fix = values["FIX"] if values else composite(R_FIX, temp_c, process)
    if R_L is None:
        rc, tgs = _series_chain(code, temp_c, process, corner, i_a, values)
        return r_fix + rc, tgs
    r_l = values["L"] if values else composite(R_L, temp_c, process)
    i_c = i_a
    for _ in range(3):                        # chain current from the parallel split
        rc, tgs = _series_chain(code, temp_c, process, corner, i_c, values)
        i_c = i_a * r_l / (r_l + rc)
    return r_fix + r_l * rc / (r_l + rc), tgs


def resistance(code, temp_c=27.0, process="typ", corner="tt", i_a=I_BENCH):
    """Matrix resistance A-B (Ohm) at an integer code 0..255 (bit set = TG on = lower R)."""
    return chain(code, temp_c, process, corner, i_a)[0]


def branch_weight(k, temp_c=27.0, process="typ", corner="tt"):
    """D_k = R_Nk^2 / (R_Nk + R_Pk + R_TGk), Ohm, with bit k alone on (its carry code 2^k)."""
    return resistance(0, temp_c, process, corner) - resistance(1 << k, temp_c, process, corner)


def all_codes(temp_c=27.0, process="typ", corner="tt", i_a=I_BENCH):
    return np.array([resistance(c, temp_c, process, corner, i_a) for c in range(256)])


def corner_codes(corner, i_a=I_BENCH):
    """All 256 codes at a named corner: its resistor process, temperature and TG table."""
    process, temp_c = CORNERS[corner]
    return all_codes(temp_c, process, corner, i_a)


def fitted_weights(r):
    """Least-squares bit weights (Ohm) of a 256-code table: R(code) ~ R0 - sum b_k w_k."""
    bits = ((np.arange(256)[:, None] >> np.arange(8)) & 1).astype(float)
    a = np.hstack([np.ones((256, 1)), -bits])
    return np.linalg.lstsq(a, r, rcond=None)[0][1:]


def dnl_lsb(r):
    """DNL of each step against the mean step (the steps are designed uniform in Ohm)."""
    steps = -np.diff(r)
    lsb = (r[0] - r[-1]) / 255.0
    return steps / lsb - 1.0


def step_pct(r):
    """|R(k+1) - R(k)| / R(k) * 100, as the range bench's step_max_pct."""
    return abs(np.diff(r)) / r[:-1] * 100.0


def summary(temp_c=27.0, process="typ", corner="tt"):
    r = all_codes(temp_c, process, corner)
    pct = step_pct(r)
    dnl = dnl_lsb(r)
    c10 = int(np.argmin(abs(r - 10e3)))
    return {
        "r0_kohm": r[0] / 1e3, "r255_kohm": r[255] / 1e3,
        "cover_low_pct": (1 - 10e3 / r[0]) * 100, "cover_high_pct": (10e3 / r[255] - 1) * 100,
        "lsb_ohm": (r[0] - r[255]) / 255,
        "step_max_pct": float(pct.max()), "step_max_code": int(np.argmax(pct)) + 1,
        "dnl_max_lsb": float(abs(dnl).max()), "dnl_max_code": int(np.argmax(abs(dnl))) + 1,
        "code_10k": c10, "r_10k_kohm": r[c10] / 1e3,
        "split_ratio": rsil_rhigh_ratio(),
    }


def _geos():
    """Every composite of the matrix: R_FIX, R_L (if any) and R_Nk, R_Pk."""
    return [R_FIX] + ([R_L] if R_L is not None else []) + [g for k in BITS for g in BITS[k]]


def rsil_rhigh_ratio():
    """R_rsil / R_rhigh of the whole drawn matrix at 27 C, typ (every composite alike)."""
    geos = _geos()
    rh = sum(_pieces(g) * rhigh(g[0], g[1]) for g in geos)
    rs = sum(_rsil_pieces(g) * rsil(g[2], g[3]) for g in geos)
    return rs / rh


def switch_share(code, corner="tt"):
    """Part of R (fraction) carried by the TGs: sum over on bits of R_TG (R_N / S)^2, times the
    parallel split's (R_L / (R_L + R_chain))^2, over R."""
    process, temp_c = CORNERS[corner]
    r, tgs = chain(code, temp_c, process, corner)
    tot = 0.0
    for k, (v, rt) in tgs.items():
        if rt is not None:
            rn, rp = composite(BITS[k][0], temp_c, process), composite(BITS[k][1], temp_c, process)
            tot += rt * (rn / (rn + rp + rt)) ** 2
    if R_L is not None:
        r_l = composite(R_L, temp_c, process)
        rc = r_l * (r - composite(R_FIX, temp_c, process)) / (r_l - r + composite(R_FIX, temp_c, process))
        tot *= (r_l / (r_l + rc)) ** 2
    return tot / r


def _area(g):
    """Drawn poly area (um2) of a composite: its rhigh pieces and its rsil piece."""
    return _pieces(g) * g[0] * g[1] + _rsil_pieces(g) * g[2] * g[3]


def capacitance_ff(code):
    """Capacitance of the network to AC ground (A and B driven together), fF, at a code."""
    _check_code(code)
    geos = _geos()
    c = sum(_area(g) for g in geos) * CAP_POLY_FF_UM2 + 10.0
    for k in range(8):
        cn, cp = CAP_TG_ON if (code >> k) & 1 else CAP_TG_OFF
        c += W_TG[k][0] * cn + W_TG[k][1] * cp
    return c


def budgets():
    geos = _geos()
    return {"rsil_squares": sum(_rsil_pieces(g) * g[3] / g[2] for g in geos),
            "poly_um2": sum(_area(g) for g in geos),
            "cap0_ff": capacitance_ff(0), "cap157_ff": capacitance_ff(157),
            "cap255_ff": capacitance_ff(255),
            "switch_share_157_pct": switch_share(157) * 100,
            "switch_share_255_pct": switch_share(255) * 100}


# --- mismatch ------------------------------------------------------------------------------
# The kit's local variation (resistors_mod_mismatch.lib, r3_cmc): per instance
#   weff += nsmm_w smm_w / sqrt(l),  leff += nsmm_l smm_l / sqrt(w),
#   rsh *= exp(0.01 nsmm_rsh smm_rsh / sqrt(w l))          (w, l in um)
# smm_rsh 5 %um (rhigh), 1.2 %um (rsil); smm_w = smm_l = 0.01 um^1.5; heads not varied.
# The kit draws every nsmm_* as gauss(1, 1, 1): mean 1, sigma 1, so each instance also moves by +1
# of its own sigma (benches/blocks/matrix_rmc.sp at tt, 10 samples x 8 instances: rhigh 2x4 um
# +1.98 % mean, 1.72 % sd against 1.79 % from smm_rsh; 20x50 um +0.16 %, 0.14 % against 0.16 %).
SMM = {"rhigh": (5.0, 0.01, 0.01), "rsil": (1.2, 0.01, 0.01)}
KIT_NSMM_MEAN = 1.0


def _piece_rel(kind, w, l, z, mean=KIT_NSMM_MEAN):
    """Relative change of one piece's body resistance for the draws z = (z_rsh, z_w, z_l)."""
    dw = DW_RHIGH if kind == "rhigh" else DW_RSIL
    s_rsh, s_w, s_l = SMM[kind]
    weff = w + dw
    we = weff + (mean + z[1]) * s_w / np.sqrt(l)
    le = l + (mean + z[2]) * s_l / np.sqrt(w)
    return (le / we) / (l / weff) * np.exp(0.01 * (mean + z[0]) * s_rsh / np.sqrt(w * l)) - 1


def _body_head(kind, w, l):
    if kind == "rhigh":
        return RSH["typ"][0] * l / (w + DW_RHIGH), 2 * HEAD_RHIGH / w
    return RSH["typ"][1] * l / (w + DW_RSIL), 2 * HEAD_RSIL / w


def sample_composite(geo, rng, mean=KIT_NSMM_MEAN):
    """One mismatch draw of a composite (27 C, typ): each rhigh piece and the rsil piece apart."""
    wh, lh, ws, ls = geo[:4]
    r = 0.0
    for kind, w, l, n in (("rhigh", wh, lh, _pieces(geo)), ("rsil", ws, ls, _rsil_pieces(geo))):
        body, head = _body_head(kind, w, l)
        for _ in range(n):
            r += body * (1 + _piece_rel(kind, w, l, rng.standard_normal(3), mean)) + head
    return r


def composite_sigma(geo):
    """Relative sigma of a composite from the kit's local variation (27 C, typ)."""
    wh, lh, ws, ls = geo[:4]
    var, tot = 0.0, composite(geo)
    for kind, w, l, n in (("rhigh", wh, lh, _pieces(geo)), ("rsil", ws, ls, _rsil_pieces(geo))):
        body, _ = _body_head(kind, w, l)
        s_rsh, s_w, s_l = SMM[kind]
        weff = w + (DW_RHIGH if kind == "rhigh" else DW_RSIL)
        rel = np.sqrt((0.01 * s_rsh / np.sqrt(w * l)) ** 2 + (s_w / np.sqrt(l) / weff) ** 2
                      + (s_l / np.sqrt(w) / l) ** 2)
        var += n * (body * rel) ** 2
    return np.sqrt(var) / tot


def weight_sigma_lsb(k):
    """Sigma of D_k from resistor mismatch (the kit's rsh, w and l terms, each piece apart), LSB."""
    gn, gp = BITS[k]
    rn, rp = composite(gn), composite(gp)
    rt = chain(1 << k)[1][k][1]
    sn = 2 - rn / (rn + rp + rt)
    sp = rp / (rn + rp + rt)
    rel = np.hypot(sn * composite_sigma(gn), sp * composite_sigma(gp))
    lsb = (resistance(0) - resistance(255)) / 255
    return branch_weight(k) * rel / lsb


def mc_codes(rng, corner="tt", mean=KIT_NSMM_MEAN):
    """All 256 codes for one mismatch draw of every resistor (the TGs as drawn), at a corner."""
    process, temp_c = CORNERS[corner]
    vals = {"FIX": sample_composite(R_FIX, rng, mean) / composite(R_FIX) * composite(R_FIX, temp_c, process)}
    if R_L is not None:
        vals["L"] = sample_composite(R_L, rng, mean) / composite(R_L) * composite(R_L, temp_c, process)
    for k in range(8):
        for j, tag in ((0, "N"), (1, "P")):
            nom = composite(BITS[k][j])
            vals[(tag, k)] = sample_composite(BITS[k][j], rng, mean) / nom * composite(BITS[k][j], temp_c, process)
    return np.array([chain(c, temp_c, process, corner, values=vals)[0] for c in range(256)])


def mc_step_max(n=200, seed=1, corner="tt", mean=KIT_NSMM_MEAN):
    """step_max_pct (as the range bench) of n mismatch draws."""
    rng = np.random.default_rng(seed)
    return np.array([step_pct(mc_codes(rng, corner, mean)).max() for _ in range(n)])


def drift(code, corner="tt", process="typ"):
    """Resistors only (the TG table is the corner's): p-p (%) and vertex (C) over -40..125 C."""
    temps = np.arange(-40.0, 125.1, 5.0)
    r = np.array([resistance(code, t, process, corner) for t in temps])
    pp = (r.max() - r.min()) / r[np.argmin(abs(temps - 27))] * 100
    c = np.polyfit(temps, r, 2)
    return pp, -c[1] / (2 * c[0])


if __name__ == "__main__":
    for key, val in summary().items():
        print("%s = %.4g" % (key, val))
    for key, val in budgets().items():
        print("%s = %.4g" % (key, val))
    for name in CORNERS:
        r = corner_codes(name)
        print("step_max_pct_%s = %.3f" % (name, step_pct(r).max()))
    for k in range(7, -1, -1):
        print("sigma_w%d_lsb = %.3g" % (k, weight_sigma_lsb(k)))
    mc = mc_step_max(200)
    print("mc_step_max_pct = %.3f (worst of 200 draws, tt), above 0.4 %%: %d" % (mc.max(), (mc > 0.4).sum()))
    pp, vx = drift(summary()["code_10k"])
    print("drift_pp_pct = %.3f (resistors, TGs at 27 C)\nvertex_c = %.1f" % (pp, vx))
