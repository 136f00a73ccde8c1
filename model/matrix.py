"""Alnorm feedback matrix: equations of the trimmable rsil+rhigh resistor network.

R(code) = R_FIX + sum_k [ R_Nk - b_k * D_k ],   D_k = R_Nk^2 / (R_Nk + R_Pk + R_TGk)

Eight series branches (after the seed paper "Design and investigation of resistor matrix for
active analog RC filters", translated title, sections 1-2): branch k is a resistor R_Nk in the
current path with R_Pk + a transmission gate (TG) across it; setting bit k closes the TG and
lowers the total by D_k. All branches are series ones (no parallel branch): series branches add
linearly, so the steps are uniform in Ohm and carries need no correction.

Every resistor is a composite: rhigh in series with rsil, drawn so that R_rsil/R_rhigh = 0.719
at 27 C (heads included), which centres the first-order temperature cancellation on 42.5 C:
    R(T) = R_h27 (1 + a_h dT + b_h dT^2) + R_s27 (1 + a_s dT + b_s dT^2),  dT = T - 27.
The element values and drawn sizes below are the ones ip/matrix.spice uses.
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

# --- transmission gate estimate --------------------------------------------------------------
# R_TG * W (nmos W = pmos W, L = 0.45 um) from benches/blocks/matrix_tg.sp at tt, 10 uA:
# 2.01 kOhm um at node 1.0 V, 2.79 at 1.5 V, 4.97 at 2.0 V, 7.9 at 2.5 V.
RTG_W = {"tt": (2.01e3, 2.79e3, 4.97e3, 7.89e3),
         "slow_cold": (1.95e3, 3.66e3, 11.6e3, 7.79e3),
         "slow_hot": (3.74e3, 6.18e3, 13.5e3, 10.4e3),
         "fast_cold": (1.27e3, 1.56e3, 2.16e3, 4.63e3)}
RTG_V = (1.0, 1.5, 2.0, 2.5)
CAP_TG_FF_UM = 0.36                       # junctions of one TG per um of W (7.2 fF at 10u+10u)


def rtg(w_um, v_node=1.0, corner="tt"):
    """TG on-resistance (Ohm) for nmos W = pmos W = w_um at a node voltage v_node."""
    if w_um <= 0:
        raise ValueError("TG width must be positive")
    return float(np.interp(v_node, RTG_V, RTG_W[corner])) / w_um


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
    """geo = (wh, lh, ws, ls): rhigh wh x lh in series with rsil ws x ls (um)."""
    wh, lh, ws, ls = geo
    return rhigh(wh, lh, temp_c, process) + rsil(ws, ls, temp_c, process)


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
# Drawn sizes (um) of ip/matrix.spice: (wh, lh, ws, ls) for R_FIX, and R_Nk, R_Pk per bit; TG W.
# Chain from A: bits 0, 1, 2, 3, 7, 6, 5, 4, then R_FIX to B. V_TG: estimated TG node voltage
# at 100 uA (volts). R_P sized by R_P = R_N^2/D - R_N - R_TG with LSB 23.0 Ohm, R0 = 13.62 kOhm.
R_FIX = (55.47, 3.99, 0.5, 4.05)
BITS = {
    0: ((38.51, 3.99, 0.5, 6.43), (4.51, 3.93, 0.5, 64.92)),
    1: ((32.09, 3.99, 0.5, 7.98), (7.31, 3.96, 0.5, 39.57)),
    2: ((24.07, 3.99, 0.5, 11.09), (8.91, 3.96, 0.5, 32.21)),
    3: ((16.04, 3.98, 0.5, 17.31), (7.87, 3.96, 0.5, 36.69)),
    7: ((1.58, 3.8, 0.5, 188.2), (1.48, 3.79, 0.5, 201.16)),
    6: ((3.11, 3.9, 0.5, 94.98), (2.83, 3.88, 0.5, 104.22)),
    5: ((6.02, 3.95, 0.5, 48.38), (5.32, 3.94, 0.5, 54.89)),
    4: ((8.75, 3.96, 0.5, 32.84), (4.65, 3.93, 0.5, 63.04)),
}
W_TG = {0: 6, 1: 6, 2: 8, 3: 16, 7: 100, 6: 100, 5: 60, 4: 40}
V_TG = {0: 1.0, 1: 1.02, 2: 1.04, 3: 1.07, 7: 1.12, 6: 1.57, 5: 1.81, 4: 1.93}




def set_design(r_fix, bits, w_tg, v_tg):
    """Replace the element values (used by the sizing script; ip/matrix.spice uses the above)."""
    global R_FIX, BITS, W_TG, V_TG
    R_FIX, BITS, W_TG, V_TG = r_fix, dict(bits), dict(w_tg), dict(v_tg)


def branch_weight(k, temp_c=27.0, process="typ", corner="tt"):
    """D_k = R_Nk^2 / (R_Nk + R_Pk + R_TGk), Ohm."""
    rn = composite(BITS[k][0], temp_c, process)
    rp = composite(BITS[k][1], temp_c, process)
    rt = rtg(W_TG[k], V_TG[k], corner)
    return rn * rn / (rn + rp + rt)


def resistance(code, temp_c=27.0, process="typ", corner="tt"):
    """Matrix resistance A-B (Ohm) at an integer code 0..255 (bit set = TG on = lower R)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 255:
        raise ValueError("code must be an integer 0..255, got %r" % (code,))
    r = composite(R_FIX, temp_c, process)
    for k in range(8):
        r += composite(BITS[k][0], temp_c, process)
        if (code >> k) & 1:
            r -= branch_weight(k, temp_c, process, corner)
    return r


def all_codes(temp_c=27.0, process="typ", corner="tt"):
    return np.array([resistance(c, temp_c, process, corner) for c in range(256)])


def dnl_lsb(r):
    """DNL of each step against the mean step (the steps are designed uniform in Ohm)."""
    steps = -np.diff(r)
    lsb = (r[0] - r[-1]) / 255.0
    return steps / lsb - 1.0


def summary(temp_c=27.0, process="typ", corner="tt"):
    r = all_codes(temp_c, process, corner)
    steps = -np.diff(r)
    pct = steps / r[1:] * 100.0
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


def rsil_rhigh_ratio():
    """R_rsil / R_rhigh of the whole drawn matrix at 27 C, typ (every composite alike)."""
    geos = [R_FIX] + [g for k in BITS for g in BITS[k]]
    rh = sum(rhigh(g[0], g[1]) for g in geos)
    rs = sum(rsil(g[2], g[3]) for g in geos)
    return rs / rh


def budgets():
    geos = [R_FIX] + [g for k in BITS for g in BITS[k]]
    rsil_sq = sum(g[3] / g[2] for g in geos)
    area = sum(g[0] * g[1] + g[2] * g[3] for g in geos)
    cap = area * CAP_POLY_FF_UM2 + sum(W_TG.values()) * 2 * CAP_TG_FF_UM
    share = max(sum(branch_weight(k) * rtg(W_TG[k], V_TG[k]) /
                    (composite(BITS[k][0]) + composite(BITS[k][1]) + rtg(W_TG[k], V_TG[k]))
                    for k in range(8)) / resistance(255) * 100, 0)
    return {"rsil_squares": rsil_sq, "poly_um2": area, "cap_ff": cap, "switch_share_pct": share}


def weight_sigma_lsb(k):
    """Sigma of D_k from resistor mismatch (rhigh 5 %um, rsil 1.2 %um per sqrt(WL)), in LSB."""
    def sig(g):
        rh, rs = rhigh(g[0], g[1]), rsil(g[2], g[3])
        sh, ss = 0.05 / np.sqrt(g[0] * g[1]), 0.012 / np.sqrt(g[2] * g[3])
        return np.hypot(rh * sh, rs * ss) / (rh + rs)
    gn, gp = BITS[k]
    rn, rp, rt = composite(gn), composite(gp), rtg(W_TG[k], V_TG[k])
    sn = 2 - rn / (rn + rp + rt)
    sp = rp / (rn + rp + rt)
    rel = np.hypot(sn * sig(gn), sp * sig(gp))
    lsb = (resistance(0) - resistance(255)) / 255
    return branch_weight(k) * rel / lsb


def drift(code, corner="tt", process="typ"):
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
    for k in range(7, -1, -1):
        print("sigma_w%d_lsb = %.3g" % (k, weight_sigma_lsb(k)))
    pp, vx = drift(summary()["code_10k"])
    print("drift_pp_pct = %.3f (resistors only)\nvertex_c = %.1f" % (pp, vx))
