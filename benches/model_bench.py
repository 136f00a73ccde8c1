#!/usr/bin/env python3
"""model: Alnorm's real-number model (model/alnorm_tia.sv) fitted at a corner and held against the
transistors.

A command bench of the sign-off run. At the corner it is called at ($SIGNOFF_HEADER for the
process, supply and temperature; $SIGNOFF_NETLIST for the leaf blocks, the matrix and the op-amp
as their extracted netlists):
  1. fits the model's coefficients from block runs: the matrix alone with its gates driven from
     bench sources, at 100 uA from -40 to 125 C (every element's rhigh and rsil parts from the
     nodes between them, the materials' temperature laws, the TGs' conductance over node voltage
     and temperature with each half on alone); the op-amp's offset, chord gain and output ceiling;
     the comparator's trip point and decision delay; Cf. Writes $SIGNOFF_DIR/alnorm_tia.coef;
  2. runs alnorm_ctrl's search around the model in Icarus (100 uA, VREF = VCM + 1.0 V, the corner's
     temperature) for the code, and the model's chord there, at codes 0 and 255, and over
     temperature at the found code;
  3. runs the whole top on transistors in normal mode (benches/lib/normal_mode.spice) at the same
     codes and temperature and takes the chord as the trim and drift benches do;
  4. prints zt_agree_pct, the worst of the three codes, each code's agreement, code, and the
     model's drift_pct at the found code (peak to peak over -40..125 C, % of Zt at 27 C);
  5. range 2: fits the divider (benches/model/div_fit.sp, the block alone from -40 to 125 C: R_a's
     and R_b's rhigh and rsil parts on the matrix's laws, TG_a's and TG_c's nmos widths on its TG
     tables), takes the model's range 2 chord at range 1's found code and at codes 0 and 255, and
     the transistors' in normal mode with RANGE high at the same codes, and prints zt2_agree_pct,
     the worst of the three, each code's agreement, and the divider's fit residuals and its ratio k.
Exits non-zero when a simulation, a parse or a fit fails.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import drift  # noqa: E402  (deck, run, spiceinit, figures, drift_pp_pct, the normal-mode chord)

I_FIT = 100e-6                         # A, the matrix's current in the fit, as in test mode
I_TG = 20e-6                           # A, the TG sweeps: nodes near A, drops of a millivolt
VA_FIT = 1.0                           # V, A at VCM
R_TEMPS = list(drift.TEMPS)            # C, the resistors' fit (drift's temperatures)
TG_TEMPS = [-40, 0, 42.5, 80, 125]     # C, the TG tables (a subset of R_TEMPS)
TG_VA = [round(0.8 + 0.1 * j, 2) for j in range(19)]   # V, A swept for the TG tables
TG_GRID = [round(1.0 + 0.1 * j, 2) for j in range(16)]  # V, the model's TG node voltages
CODES = ("c0", "c128", "c255")
NODES = (["a", "b", "xfix", "rfix", "rl_5"] + [f"x{k}{k + 1}" for k in range(7)]
         + [f"rn{k}" for k in range(8)] + [f"tg{k}" for k in range(8)] + [f"rp{k}" for k in range(8)])
PRINT = re.compile(r"^v\((?:xdut\.)?([a-z0-9_]+)\)\s*=\s*(\S+)$")
CASE = re.compile(r"^case\s+(\S+)$")


# ---------------------------------------------------------------------------------------------
# the matrix's block runs

def chain_node(k):
    """The node below bit k's section (k = -1: A) or above it (k = 7: xfix)."""
    if k < 0:
        return "a"
    return "xfix" if k == 7 else f"x{k}{k + 1}"


def gate_levels(code, vdd, n_on=True, p_on=True):
    """Gk and GkB levels for a code; with one half off, its gate holds it off."""
    out = {}
    for k in range(8):
        bit = (code >> k) & 1
        out[f"vg{k}"] = vdd * bit if n_on else 0.0
        out[f"vg{k}b"] = vdd * (1 - bit) if p_on else vdd
    return out


def matrix_deck(vdd):
    """The matrix alone: A held at VA through 1 Ohm, the current pushed into B, gates from sources
    through 1 kOhm; every case an operating point that prints the chain's nodes."""
    lines = ["* A held at VA (VCM) through 1 Ohm; IT pushes the current into B as the op-amp does",
             "VA va_src 0 1.0", "RA va_src a 1", "IT 0 b 100u", "CB b 0 1p",
             "VDD vdd_src 0 {vdd}", "RDD vdd_src vdda 1"]
    # the gates through 1 kOhm, as the level shifters drive them (no gate current at DC)
    for k in range(8):
        lines += [f"VG{k} g{k}s 0 0", f"RG{k} g{k}s g{k} 1k",
                  f"VG{k}B g{k}bs 0 {{vdd}}", f"RG{k}B g{k}bs g{k}b 1k"]
    lines += ["XDUT a b g7 g7b g6 g6b g5 g5b g4 g4b g3 g3b g2 g2b g1 g1b g0 g0b vdda 0 matrix",
              ".control"]
    probe = "print " + " ".join(f"v({n})" if n in ("a", "b") else f"v(xdut.{n})" for n in NODES)

    def case(tag, levels):
        return [f"alter {src} dc = {lvl:.6g}" for src, lvl in levels.items()] + [
            "op", f'echo "case {tag}"', probe]

    for t in R_TEMPS:
        lines += [f"option temp={t}", f"alter va dc = {VA_FIT}", f"alter it dc = {I_FIT}"]
        for tag in CODES:
            lines += case(f"t{t}_{tag}", gate_levels(int(tag[1:]), vdd))
        if t in TG_TEMPS:
            lines += [f"alter it dc = {I_TG}"]
            for va in TG_VA:
                lines += [f"alter va dc = {va}"]
                lines += case(f"t{t}_va{va}_n", gate_levels(255, vdd, p_on=False))
                lines += case(f"t{t}_va{va}_p", gate_levels(255, vdd, n_on=False))
    return "\n".join(lines + [".endc", ".end", ""])


def node_cases(text):
    """The cases of a matrix run's log: {tag: {node: V}}. Each case must print every node once;
    a case repeated, a node missing or repeated, or a value that is no number raises ValueError."""
    cases, cur, tag = {}, None, None
    for line in text.splitlines():
        line = line.strip()
        m = CASE.match(line)
        if m:
            tag = m.group(1)
            if tag in cases:
                raise ValueError(f"case {tag} printed twice")
            cur = cases[tag] = {}
            continue
        m = PRINT.match(line)
        if m and cur is not None:
            node, value = m.groups()
            if node in cur:
                raise ValueError(f"case {tag}: node {node} printed twice")
            try:
                cur[node] = float(value)
            except ValueError:
                raise ValueError(f"case {tag}: {node} = {value!r} is no number") from None
            if not math.isfinite(cur[node]):
                raise ValueError(f"case {tag}: {node} is not finite")
    for tag, nodes in cases.items():
        missing = [n for n in NODES if n not in nodes]
        if missing:
            raise ValueError(f"case {tag}: no value for {', '.join(missing)}")
    return cases


def chain_split(c0, c128, i_a):
    """Chain and R_L currents at code 0, from codes 0 and 128: sections 0..6 and R_L keep their
    resistance, so their drops scale with their currents (rho, lambda) and the two currents add
    up to i_a. Returns (i_chain, i_l)."""
    rho = (c128["x67"] - c128["a"]) / (c0["x67"] - c0["a"])
    lam = (c128["xfix"] - c128["a"]) / (c0["xfix"] - c0["a"])
    if not rho - lam > 0.01:
        raise ValueError(f"codes 0 and 128 do not split the current (rho {rho:.6g}, lambda {lam:.6g})")
    i_c = i_a * (1.0 - lam) / (rho - lam)
    if not 0 < i_c < i_a:
        raise ValueError(f"chain current {i_c:.6g} A outside 0..{i_a:.6g} A")
    return i_c, i_a - i_c


def element_parts(c0, c128, c255, i_a):
    """Every element's rhigh and rsil parts (Ohm) and each TG's resistance at code 255 from one
    temperature's three operating points. Keys: fix, l, n0..n7, p0..p7 -> (rhigh, rsil); tg0..tg7."""
    i_c, i_l = chain_split(c0, c128, i_a)
    parts = {"fix": ((c0["rfix"] - c0["xfix"]) / i_a, (c0["b"] - c0["rfix"]) / i_a),
             "l": ((c0["rl_5"] - c0["a"]) / i_l, (c0["xfix"] - c0["rl_5"]) / i_l)}
    for k in range(8):
        lo, hi = chain_node(k - 1), chain_node(k)
        parts[f"n{k}"] = ((c0[f"rn{k}"] - c0[lo]) / i_c, (c0[hi] - c0[f"rn{k}"]) / i_c)
    i_c255 = i_a - (c255["xfix"] - c255["a"]) / sum(parts["l"])
    for k in range(8):
        lo, hi = chain_node(k - 1), chain_node(k)
        i_p = i_c255 - (c255[hi] - c255[lo]) / sum(parts[f"n{k}"])
        if not i_p > 0:
            raise ValueError(f"bit {k}: no current in its parallel branch at code 255")
        parts[f"p{k}"] = ((c255[f"rp{k}"] - c255[f"tg{k}"]) / i_p, (c255[hi] - c255[f"rp{k}"]) / i_p)
        parts[f"tg{k}"] = (c255[f"tg{k}"] - c255[lo]) / i_p
    for name, val in parts.items():
        if not all(v > 0 for v in (val if isinstance(val, tuple) else (val,))):
            raise ValueError(f"{name}: a resistance is not positive: {val}")
    return parts


def fit_law(temps, values):
    """R(T) = R27 (1 + a dT + b dT^2), dT = T - 27, least squares: (R27, a, b)."""
    if len(temps) != len(values) or len(temps) < 3:
        raise ValueError("a temperature law needs three or more (T, R) pairs of equal length")
    dt = np.asarray(temps, float) - 27.0
    c2, c1, c0 = np.polyfit(dt, np.asarray(values, float), 2)
    if not c0 > 0:
        raise ValueError("the fitted resistance at 27 C is not positive")
    return c0, c1 / c0, c2 / c0


def scale_at_27(temps, values, a, b):
    """R27 of a part that follows the law (a, b): least squares over the temperatures."""
    f = 1.0 + a * (np.asarray(temps, float) - 27.0) + b * (np.asarray(temps, float) - 27.0) ** 2
    return float(np.dot(f, values) / np.dot(f, f))


def tg_conductance(cases, parts, temp, half):
    """Each TG's half-on conductance (S) against its node voltage (V, mid-drop) at one temperature:
    {k: (volts, siemens)} in rising volts, from the A sweep at code 255 with the other half off."""
    out = {k: ([], []) for k in range(8)}
    r_l = sum(parts["l"])
    for va in TG_VA:
        c = cases[f"t{temp}_va{va}_{half}"]
        i_c = I_TG - (c["xfix"] - c["a"]) / r_l
        for k in range(8):
            lo, hi = chain_node(k - 1), chain_node(k)
            i_p = i_c - (c[hi] - c[lo]) / sum(parts[f"n{k}"])
            drop = c[f"tg{k}"] - c[lo]
            out[k][0].append(c[lo] + 0.5 * drop)
            out[k][1].append(i_p / drop if drop > 1e-9 else 0.0)
    for k, (v, g) in out.items():
        if any(v2 <= v1 for v1, v2 in zip(v, v[1:])):
            raise ValueError(f"bit {k}: TG node voltages do not rise with VA at {temp} C")
    return out


def tg_tables(sweeps, widths, spans):
    """Unit tables and effective widths from each bit's measured conductance on TG_GRID.

    sweeps: {(temp, half): {k: (volts, siemens)}}; widths: {half: [drawn um of bits 0..7]};
    spans: {k: (v_low, v_high)}, the node voltages that bit k's TG meets in use. The unit table
    (S/um) is the sum over bits over the sum of drawn widths; each bit's width is its least-squares
    scale on that table within its span (over the whole table for a half that hardly conducts
    there). Returns ({(half, temp): [S/um]}, {half: [um]}, worst relative error of a TG's whole
    conductance within its span)."""
    grid = np.array(TG_GRID)
    tables, fitted, per_bit = {}, {"n": [], "p": []}, {}
    for half in ("n", "p"):
        for temp in TG_TEMPS:
            g = np.array([np.interp(grid, *sweeps[(temp, half)][k]) for k in range(8)])
            g[g < 0] = 0.0
            per_bit[(half, temp)] = g
            tables[(half, temp)] = g.sum(axis=0) / sum(widths[half])
    worst = 0.0
    for k in range(8):
        lo, hi = spans[k]
        near = (grid >= lo - 0.1) & (grid <= hi + 0.1)
        if near.sum() < 2:
            raise ValueError(f"bit {k}: span {lo:.3f}..{hi:.3f} V holds under two table points")
        for half in ("n", "p"):
            unit = np.concatenate([tables[(half, t)] for t in TG_TEMPS])
            meas = np.concatenate([per_bit[(half, t)][k] for t in TG_TEMPS])
            sel = np.tile(near, len(TG_TEMPS))
            if unit[sel].max() < 0.05 * unit.max():
                sel = np.ones_like(sel)
            fitted[half].append(float(np.dot(meas[sel], unit[sel]) / np.dot(unit[sel], unit[sel])))
        for t in TG_TEMPS:
            model = fitted["n"][k] * tables[("n", t)] + fitted["p"][k] * tables[("p", t)]
            meas = per_bit[("n", t)][k] + per_bit[("p", t)][k]
            worst = max(worst, float(np.abs(model[near] / meas[near] - 1.0).max()))
    return {key: list(val) for key, val in tables.items()}, fitted, worst


def tg_spans(c0, i_max=150e-6):
    """The node voltages each TG meets in use: from A to its low node at code 0 (the most
    resistance below it) at i_max, scaled from the 100 uA case."""
    out = {}
    for k in range(8):
        drop = c0[chain_node(k - 1)] - c0["a"]
        out[k] = (c0["a"], c0["a"] + drop * i_max / I_FIT)
    return out


def tg_widths(netlist_text):
    """Drawn widths (um) of each TG half from the matrix subcircuit: the nmos on Gk, the pmos on GkB,
    fingers and parallel devices summed."""
    m = re.search(r"(?ims)^\.subckt\s+matrix\b(.*?)^\.ends", netlist_text)
    if not m:
        raise ValueError("no matrix subcircuit in the netlist")
    widths = {"n": [0.0] * 8, "p": [0.0] * 8}
    for line in m.group(1).splitlines():
        dev = re.match(r"(?i)^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_([np])mos\b(.*)$", line.strip())
        if not dev:
            continue
        gate, half, params = dev.group(2).lower(), dev.group(4).lower(), dev.group(5)
        g = re.fullmatch(r"g([0-7])(b?)", gate)
        w = re.search(r"(?i)\bw=([0-9.eE+-]+)u\b", params)
        if not g or not w or (g.group(2) == "b") != (half == "p"):
            raise ValueError(f"a matrix MOS not on a TG gate: {line.strip()}")
        widths[half][int(g.group(1))] += float(w.group(1))
    if not all(w > 0 for half in widths.values() for w in half):
        raise ValueError(f"a TG half has no device: {widths}")
    return widths


def fit_matrix(cases, netlist_text):
    """The model's matrix coefficients from the matrix runs: {name: value} and the fit's residuals
    (law_fit_ppm: worst part against its law over temperature; tg_fit_pct: worst TG conductance
    against its unit table times its width, where it carries in use)."""
    parts = {t: element_parts(cases[f"t{t}_c0"], cases[f"t{t}_c128"], cases[f"t{t}_c255"], I_FIT)
             for t in R_TEMPS}
    names = ["fix", "l"] + [f"n{k}" for k in range(8)] + [f"p{k}" for k in range(8)]
    coef = {}
    worst = 0.0
    for side, mat in ((0, "rhigh"), (1, "rsil")):
        total = [sum(parts[t][n][side] for n in names) for t in R_TEMPS]
        _, a, b = fit_law(R_TEMPS, total)
        coef[f"a_{mat}"], coef[f"b_{mat}"] = a, b
        for n in names:
            vals = [parts[t][n][side] for t in R_TEMPS]
            r27 = scale_at_27(R_TEMPS, vals, a, b)
            coef[f"{mat}_{n}"] = r27
            for t, v in zip(R_TEMPS, vals):
                model = r27 * (1 + a * (t - 27) + b * (t - 27) ** 2)
                worst = max(worst, abs(model / v - 1.0))
    sweeps = {(t, half): tg_conductance(cases, parts[t], t, half) for t in TG_TEMPS for half in "np"}
    tables, fitted, tg_err = tg_tables(sweeps, tg_widths(netlist_text), tg_spans(cases["t27_c0"]))
    for k in range(8):
        coef[f"wn{k}"], coef[f"wp{k}"] = fitted["n"][k], fitted["p"][k]
    for i, t in enumerate(TG_TEMPS):
        coef[f"tg_t{i}"] = t
        for j in range(len(TG_GRID)):
            coef[f"gn_t{i}_v{j}"] = tables[("n", t)][j]
            coef[f"gp_t{i}_v{j}"] = tables[("p", t)][j]
    return coef, worst * 1e6, tg_err * 100.0


# ---------------------------------------------------------------------------------------------
# range 2's divider: its block run (benches/model/div_fit.sp)

I_DIV = 100e-6                         # A, drawn out of P in the divider's run (a quarter reaches S)
# each leg from P: its 500 Ohm units as (low node, between the rhigh pair and the rsil, high node),
# then its TG from the leg's top node to the held end, whose source's current is the leg's
DIV_LEGS = {"a": {"units": [("p", "ra1_2", "ra_m"), ("ra_m", "ra2_2", "ra_t")],
                  "end": "vcmb", "source": "vb", "tg": "tga"},
            "b": {"units": [("p", "rb1_2", "rb_1")] + [(f"rb_{u}", f"rb{u + 1}_2", f"rb_{u + 1}")
                                                         for u in range(1, 5)] + [("rb_5", "rb6_2", "rb_t")],
                  "end": "s", "source": "vs", "tg": "tgc"}}
DIV_NODES = sorted({n for leg in DIV_LEGS.values() for u in leg["units"] for n in u}
                   | {leg["end"] for leg in DIV_LEGS.values()})
DIV_SOURCES = [leg["source"] for leg in DIV_LEGS.values()]
DIV_PRINT = re.compile(r"^(v|i)\((?:xdut\.)?([a-z0-9_]+)\)\s*=\s*(\S+)$")
DIV_CASE = re.compile(r"^case\s+t(-?[0-9.]+)$")


def div_cases(text):
    """The divider run's cases: {temperature (C): {node: V, source: A}}. Each case must print every
    node of both legs and both sources' currents once; a case repeated, a value missing or repeated,
    or a value that is no number raises ValueError."""
    cases, cur, temp = {}, None, None
    for line in text.splitlines():
        line = line.strip()
        m = DIV_CASE.match(line)
        if m:
            temp = float(m.group(1))
            if temp in cases:
                raise ValueError(f"divider case at {temp:g} C printed twice")
            cur = cases[temp] = {}
            continue
        m = DIV_PRINT.match(line)
        if m and cur is not None:
            kind, name, value = m.groups()
            if (kind == "v") != (name in DIV_NODES) or (kind == "i") != (name in DIV_SOURCES):
                continue
            if name in cur:
                raise ValueError(f"divider case {temp:g} C: {name} printed twice")
            try:
                cur[name] = float(value)
            except ValueError:
                raise ValueError(f"divider case {temp:g} C: {name} = {value!r} is no number") from None
            if not math.isfinite(cur[name]):
                raise ValueError(f"divider case {temp:g} C: {name} is not finite")
    if not cases:
        raise ValueError("no divider case in the log")
    for temp, vals in cases.items():
        missing = [n for n in DIV_NODES + DIV_SOURCES if n not in vals]
        if missing:
            raise ValueError(f"divider case {temp:g} C: no value for {', '.join(missing)}")
    return cases


def div_parts(c, i_total=I_DIV):
    """One temperature's legs: {leg: (rhigh Ohm, rsil Ohm, TG Ohm, TG mid-drop V, leg current A)}
    and the measured ratio k = I_b / (I_a + I_b). The held ends source the legs' currents (each
    source's current is negative); they must add up to i_total."""
    out = {}
    for name, leg in DIV_LEGS.items():
        i = -c[leg["source"]]
        if not i > 0:
            raise ValueError(f"leg {name}: no current from {leg['end']} into P ({i:.6g} A)")
        rh = sum(c[mid] - c[lo] for lo, mid, _ in leg["units"]) / i
        rs = sum(c[hi] - c[mid] for _, mid, hi in leg["units"]) / i
        top = leg["units"][-1][2]
        drop = c[leg["end"]] - c[top]
        if not (rh > 0 and rs > 0 and drop > 0):
            raise ValueError(f"leg {name}: a drop is not positive (rhigh {rh:.6g}, rsil {rs:.6g} Ohm, TG {drop:.6g} V)")
        out[name] = (rh, rs, drop / i, c[top] + 0.5 * drop, i)
    total = out["a"][4] + out["b"][4]
    if abs(total / i_total - 1.0) > 1e-4:
        raise ValueError(f"the legs carry {total:.6g} A, not the {i_total:.6g} A drawn from P")
    return out, out["b"][4] / total


def div_tg_widths(netlist_text):
    """Drawn widths (um) of TG_a and TG_c in the divider subcircuit: {"tga": (n, p), "tgc": (n, p)},
    each the devices between the leg's top node (ra_t, rb_t) and its end (VCMB, S), the nmos on RG
    and the pmos on RGB, fingers and parallel devices summed."""
    m = re.search(r"(?ims)^\.subckt\s+divider\b(.*?)^\.ends", netlist_text)
    if not m:
        raise ValueError("no divider subcircuit in the netlist")
    ends = {"tga": {"ra_t", "vcmb"}, "tgc": {"rb_t", "s"}}
    widths = {"tga": [0.0, 0.0], "tgc": [0.0, 0.0]}
    for line in m.group(1).splitlines():
        dev = re.match(r"(?i)^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_([np])mos\b(.*)$", line.strip())
        if not dev:
            continue
        d, g, src, half, params = (dev.group(1).lower(), dev.group(2).lower(), dev.group(3).lower(),
                                   dev.group(4).lower(), dev.group(5))
        tg = [name for name, pair in ends.items() if {d, src} == pair]
        if not tg:
            continue
        w = re.search(r"(?i)\bw=([0-9.eE+-]+)u\b", params)
        if not w or g != ("rg" if half == "n" else "rgb"):
            raise ValueError(f"a divider TG device not on its gate: {line.strip()}")
        widths[tg[0]][0 if half == "n" else 1] += float(w.group(1))
    if not all(w[0] > 0 for w in widths.values()):
        raise ValueError(f"a divider TG has no nmos: {widths}")
    return {name: tuple(w) for name, w in widths.items()}


def fit_divider(cases, coef, widths):
    """The model's divider coefficients from its run, on the matrix's fitted laws and TG tables in
    coef: R_a's and R_b's rhigh and rsil parts at 27 C, and each TG's nmos width on the tables with
    its pmos at the drawn width (off near VCM). Returns ({name: value}, {T: measured k}, worst part
    against its law (ppm), worst TG conductance against its table (%))."""
    temps = sorted(cases)
    if 27.0 not in temps or not set(TG_TEMPS) <= set(temps) or len(temps) < 3:
        raise ValueError(f"the divider run needs 27 C and {TG_TEMPS} C, has {temps}")
    parts, k_meas = {}, {}
    for t in temps:
        parts[t], k_meas[t] = div_parts(cases[t])
    out, law_worst = {}, 0.0
    for leg in DIV_LEGS:
        for side, mat in ((0, "rhigh"), (1, "rsil")):
            a, b = coef[f"a_{mat}"], coef[f"b_{mat}"]
            vals = [parts[t][leg][side] for t in temps]
            r27 = scale_at_27(temps, vals, a, b)
            out[f"{mat}_r{leg}"] = r27
            for t, v in zip(temps, vals):
                law_worst = max(law_worst, abs(r27 * (1 + a * (t - 27) + b * (t - 27) ** 2) / v - 1.0))
    grid = np.array(TG_GRID)
    tg_worst = 0.0
    for leg, spec in DIV_LEGS.items():
        wn_drawn, wp = widths[spec["tg"]]
        gn, gp, g = [], [], []
        for i, t in enumerate(TG_TEMPS):
            _, _, r_tg, v_mid, _ = parts[float(t)][leg]
            gn.append(np.interp(v_mid, grid, [coef[f"gn_t{i}_v{j}"] for j in range(len(grid))]))
            gp.append(np.interp(v_mid, grid, [coef[f"gp_t{i}_v{j}"] for j in range(len(grid))]))
            g.append(1.0 / r_tg)
        gn, gp, g = np.array(gn), np.array(gp), np.array(g)
        wn = float(np.dot(g - wp * gp, gn) / np.dot(gn, gn))
        if not wn > 0:
            raise ValueError(f"{spec['tg']}: fitted nmos width {wn:.6g} um is not positive")
        out[f"wn_{spec['tg']}"], out[f"wp_{spec['tg']}"] = wn, wp
        tg_worst = max(tg_worst, float(np.abs((wn * gn + wp * gp) / g - 1.0).max()))
    return out, k_meas, law_worst * 1e6, tg_worst * 100.0


def fit_divider_run(folder, header, netlist_text, coef, temp):
    """Run benches/model/div_fit.sp at the corner and fit the divider from it."""
    drift.run(folder, "div_fit", drift.deck("Alnorm model: divider fit", header,
                                            drift.body_of("benches/model/div_fit.sp"), temp))
    with open(os.path.join(folder, "div_fit.log")) as f:
        cases = div_cases(f.read())
    return fit_divider(cases, coef, div_tg_widths(netlist_text))


# ---------------------------------------------------------------------------------------------
# op-amp, comparator and Cf

def top_cf_w(path=os.path.join(ROOT, "ip", "alnorm_tia.spice")):
    """The side of the top's Cf (cap_cmim, square), from its subcircuit line's cf_w default."""
    with open(path) as f:
        m = re.search(r"(?im)^\.subckt\s+alnorm_tia\b.*\bcf_w=(\S+)", f.read())
    if not m:
        raise ValueError(f"{path}: no cf_w on the alnorm_tia subcircuit line")
    return m.group(1)


def fit_amplifiers(folder, header, vdd):
    """Op-amp, comparator and Cf coefficients from their block runs."""
    op = drift.run(folder, "opamp_fit", drift.deck("Alnorm model: op-amp fit", header,
                   f".param cf_w={top_cf_w()}\n" + drift.body_of("benches/model/opamp_fit.sp"),
                   os.environ.get("SIGNOFF_TEMP", "27")))
    cmp = drift.run(folder, "comp_fit", drift.deck("Alnorm model: comparator fit", header,
                    drift.body_of("benches/model/comp_fit.sp"), os.environ.get("SIGNOFF_TEMP", "27")))
    coef = {"a0": drift.one(op, "a0_vv"), "vos_opamp_v": drift.one(op, "vos_v"),
            "cf_f": drift.one(op, "cf_f"), "vout_headroom_v": vdd - drift.one(op, "vout_max_v"),
            "vos_cmp_v": drift.one(cmp, "vos_cmp_v"), "t_cmp_s": drift.one(cmp, "t_cmp_s"),
            "tg_vdda_v": vdd}
    if not (coef["a0"] > 100 and 0 < coef["cf_f"] < 1e-11 and 0 < coef["t_cmp_s"] < 1e-6
            and abs(coef["vos_opamp_v"]) < 0.05 and abs(coef["vos_cmp_v"]) < 0.05):
        raise ValueError(f"op-amp or comparator fit out of range: {coef}")
    return coef


def write_coefficients(path, coef, corner):
    """The coefficient file that alnorm_tia_model.load reads: one 'name value' a line."""
    with open(path, "w") as f:
        f.write(f"# generated by benches/model_bench.py at corner {corner}: alnorm_tia_model coefficients\n")
        for name, value in coef.items():
            if not math.isfinite(value):
                raise ValueError(f"coefficient {name} is not finite")
            f.write(f"{name} {value:.12g}\n")


# ---------------------------------------------------------------------------------------------
# the model in Icarus, the transistors in normal mode, the figures

def compile_bench(folder, bench):
    """Compile the model, alnorm_ctrl and benches/model/BENCH_tb.sv into folder/BENCH.vvp; its path.
    A compile error, or an input port left floating (Icarus's 'dangling input port' warning: a
    port added to the logic or the model and not tied in the harness), raises RuntimeError."""
    vvp = os.path.join(folder, f"{bench}.vvp")
    src = [os.path.join(ROOT, p) for p in ("model/alnorm_tia.sv", "rtl/alnorm_ctrl.sv",
                                           f"benches/model/{bench}_tb.sv")]
    res = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", os.path.join(ROOT, "benches", "model"),
                          "-o", vvp] + src, capture_output=True, text=True)
    if res.returncode != 0:
        raise RuntimeError(f"iverilog failed: {res.stderr.strip()}")
    dangling = [line for line in (res.stdout + res.stderr).splitlines() if "dangling input port" in line]
    if dangling:
        raise RuntimeError("an input left floating: " + "; ".join(dangling))
    return vvp


def icarus(folder, bench, plusargs):
    """Compile the model, alnorm_ctrl and benches/model/BENCH_tb.sv into folder (compile_bench) and
    run it with the plusargs: its log, also in folder/BENCH.log. The bench bounds itself by clock
    counts. A compile error, a floating input, a non-zero exit or a fatal or error line raises
    RuntimeError."""
    vvp = compile_bench(folder, bench)
    res = subprocess.run(["vvp", "-n", vvp] + plusargs, capture_output=True, text=True)
    log = res.stdout + res.stderr
    with open(os.path.join(folder, f"{bench}.log"), "w") as f:
        f.write(log)
    if res.returncode != 0 or re.search(r"(?i)fatal|error", log):
        raise RuntimeError(f"the {bench} bench failed: see {folder}/{bench}.log")
    return log


def run_model(folder, coef_path, points, temp, vdd):
    """Run the search bench on the points: its figures as drift.figures gives them."""
    pts = os.path.join(folder, "points.txt")
    with open(pts, "w") as f:
        f.write("".join(p + "\n" for p in points))
    return drift.figures(icarus(folder, "search", [f"+coef={coef_path}", f"+points={pts}",
                                                   f"+temp={temp}", f"+vdda={vdd}"]))


NORMAL_BODY = """.include benches/lib/normal_mode.spice
IPD IIN 0 0
.control
save VOUT
{blocks}.endc
.end
"""


def normal_body(codes, temp, range_mode=0):
    """Normal mode at each code in turn: its chord, two operating points a code; range_mode 1 raises
    RANGE (range 2, the divider ahead of S) for every code."""
    if range_mode not in (0, 1):
        raise ValueError(f"range_mode is 0 or 1, not {range_mode!r}")
    blocks = f"alterparam range_mode = {range_mode}\n" if range_mode else ""
    for i, code in enumerate(codes):
        blocks += f"alterparam code = {code}\nreset\n" + drift.STEP.format(t=temp, n0=2 * i + 1)
    return NORMAL_BODY.format(blocks=blocks)


def agree_pct(z_model, z_tr):
    """100 |Zt_model - Zt_transistors| / Zt_transistors."""
    if not (z_model > 0 and z_tr > 0):
        raise ValueError(f"a transimpedance is not positive: model {z_model}, transistors {z_tr}")
    return 100.0 * abs(z_model - z_tr) / z_tr


def worst_agreement(pairs):
    """pairs: {label: (Zt_model, Zt_transistors)}. Returns ({label: pct}, worst label)."""
    if not pairs:
        raise ValueError("no codes to compare")
    pct = {label: agree_pct(*zz) for label, zz in pairs.items()}
    return pct, max(pct, key=lambda label: pct[label])


def read_coefficients(path):
    """A coefficient file as {name: value}; a line that is not 'name number' raises ValueError."""
    coef = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{n}: not 'name value'")
            try:
                coef[words[0]] = float(words[1])
            except ValueError:
                raise ValueError(f"{path}:{n}: {words[1]!r} is no number") from None
    return coef


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        header = f.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        netlist = f.read()
    drift.spiceinit(folder)

    # fit
    print("model: matrix block runs", file=sys.stderr, flush=True)
    drift.run(folder, "matrix_fit", drift.deck("Alnorm model: matrix fit", header,
                                               matrix_deck(vdd), temp))
    with open(os.path.join(folder, "matrix_fit.log")) as f:
        cases = node_cases(f.read())
    coef, law_ppm, tg_pct = fit_matrix(cases, netlist)
    print("model: op-amp and comparator block runs", file=sys.stderr, flush=True)
    coef.update(fit_amplifiers(folder, header, vdd))
    print("model: divider block run", file=sys.stderr, flush=True)
    div_coef, k_block, div_law_ppm, div_tg_pct = fit_divider_run(folder, header, netlist, coef, temp)
    if temp not in k_block:
        raise ValueError(f"the divider run has no case at the corner's {temp:g} C")
    coef.update(div_coef)
    coef_path = os.path.join(folder, "alnorm_tia.coef")
    write_coefficients(coef_path, coef, corner)

    # the model: search, the chords at both ends, the matrix at its fit points; then drift
    print("model: search in Icarus", file=sys.stderr, flush=True)
    checks = [(t, tag) for t in R_TEMPS for tag in CODES]
    first = run_model(folder, coef_path, [f"zt 0 {temp}", f"zt 255 {temp}"]
                      + [f"r {tag[1:]} {t} {cases[f't{t}_{tag}']['a']:.12g}" for t, tag in checks]
                      + [f"zt2 0 {temp}", f"zt2 255 {temp}", f"k {temp}"],
                      temp, vdd)
    code = int(drift.one(first, "code"))
    zt_model = drift.one(first, "zt_model_ohm")
    zt_ends = first.get("zt_point_ohm", [])
    rs = first.get("r_point_ohm", [])
    if len(zt_ends) != 2 or len(rs) != len(checks):
        raise RuntimeError(f"expected 2 model chords and {len(checks)} resistances, found "
                           f"{len(zt_ends)} and {len(rs)}")
    zt2_ends = first.get("zt2_point_ohm", [])
    if len(zt2_ends) != 2:
        raise RuntimeError(f"expected 2 model chords in range 2, found {len(zt2_ends)}")
    k_err = drift.one(first, "k_point") / k_block[temp] - 1.0
    r_err = max(abs(r / ((cases[f"t{t}_{tag}"]["b"] - cases[f"t{t}_{tag}"]["a"]) / I_FIT) - 1.0)
                for r, (t, tag) in zip(rs, checks))
    second = run_model(folder, coef_path, [f"zt {code} {t}" for t in drift.TEMPS] + [f"zt2 {code} {temp}"],
                       temp, vdd)
    if int(drift.one(second, "code")) != code:
        raise RuntimeError("the model's search gave two codes")
    zt2_model = drift.one(second, "zt2_point_ohm")
    zts = second.get("zt_point_ohm", [])
    if len(zts) != len(drift.TEMPS):
        raise RuntimeError(f"expected {len(drift.TEMPS)} model chords over temperature, found {len(zts)}")
    pp, _, _ = drift.drift_pp_pct(list(drift.TEMPS), zts)

    # the transistors: the whole top in normal mode at the found code and both ends
    print(f"model: transistors in normal mode at codes {code}, 0, 255", file=sys.stderr, flush=True)
    codes = [code, 0, 255]
    normal = drift.run(folder, "normal", drift.deck("Alnorm model: normal mode on transistors", header,
                                                    normal_body(codes, temp), temp))
    zt_tr = normal.get("zt_ohm", [])
    if len(zt_tr) != len(codes):
        raise RuntimeError(f"expected {len(codes)} values of zt_ohm, found {len(zt_tr)}")
    pct, worst = worst_agreement({"code": (zt_model, zt_tr[0]), "code0": (zt_ends[0], zt_tr[1]),
                                  "code255": (zt_ends[1], zt_tr[2])})

    # range 2 on the transistors: RANGE high, the same codes and temperature
    print(f"model: transistors in normal mode, range 2, at codes {code}, 0, 255", file=sys.stderr, flush=True)
    normal2 = drift.run(folder, "normal2", drift.deck("Alnorm model: normal mode in range 2 on transistors",
                                                      header, normal_body(codes, temp, 1), temp))
    zt2_tr = normal2.get("zt_ohm", [])
    if len(zt2_tr) != len(codes):
        raise RuntimeError(f"expected {len(codes)} values of zt_ohm in range 2, found {len(zt2_tr)}")
    pct2, worst2 = worst_agreement({"code": (zt2_model, zt2_tr[0]), "code0": (zt2_ends[0], zt2_tr[1]),
                                    "code255": (zt2_ends[1], zt2_tr[2])})

    print(f"code = {code}")
    print(f"zt_model_ohm = {zt_model:.8g}")
    print(f"zt_transistors_ohm = {zt_tr[0]:.8g}")
    print(f"zt_agree_code_pct = {pct['code']:.6g}")
    print(f"zt_agree_code0_pct = {pct['code0']:.6g}")
    print(f"zt_agree_code255_pct = {pct['code255']:.6g}")
    print(f"zt_agree_pct = {pct[worst]:.6g}")
    print(f"drift_pct = {pp:.6g}")
    print(f"r_fit_err_ppm = {r_err * 1e6:.6g}")
    print(f"law_fit_ppm = {law_ppm:.6g}")
    print(f"tg_fit_pct = {tg_pct:.6g}")
    print(f"a0_db = {20 * math.log10(coef['a0']):.6g}")
    print(f"vos_opamp_mv = {coef['vos_opamp_v'] * 1e3:.6g}")
    print(f"vos_cmp_mv = {coef['vos_cmp_v'] * 1e3:.6g}")
    print(f"t_cmp_ns = {coef['t_cmp_s'] * 1e9:.6g}")
    print(f"zt2_model_ohm = {zt2_model:.8g}")
    print(f"zt2_transistors_ohm = {zt2_tr[0]:.8g}")
    print(f"zt2_agree_code_pct = {pct2['code']:.6g}")
    print(f"zt2_agree_code0_pct = {pct2['code0']:.6g}")
    print(f"zt2_agree_code255_pct = {pct2['code255']:.6g}")
    print(f"zt2_agree_pct = {pct2[worst2]:.6g}")
    print(f"div_k = {k_block[temp]:.8g}")
    print(f"div_k_err_ppm = {k_err * 1e6:.6g}")
    print(f"div_law_fit_ppm = {div_law_ppm:.6g}")
    print(f"div_tg_fit_pct = {div_tg_pct:.6g}")


# ---------------------------------------------------------------------------------------------
# long records on the model, outside CI (make model-codes, make model-yield; doc/model_records.md)

RECORD_TEMPS = sorted([-40 + 5 * k for k in range(34)] + [27])  # C, -40..125 in 5 C steps, and 27
ZT_TARGET = 10e3                                          # Ohm, the trim's target
DIV_RATIO = 0.25                                          # range 2's divider: a quarter of I reaches S
ZT2_TARGET = DIV_RATIO * ZT_TARGET                        # Ohm, range 2 at range 1's code: 2.5 kOhm
DIE_SIGMA = {"rhigh_pct": 25.0 / 3, "rsil_pct": 14.0 / 3, "vos_opamp_mv": 0.7, "vos_cmp_mv": 0.7}
# benches/model/yield_tb.sv: die N CODE REF ZT ZT_MIN ZT_MAX ZT2 ZT2_MIN ZT2_MAX
DIE_RE = re.compile(r"^die (\d+) (\d+) (-?\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")


def coef_path_of(base, corner):
    """Where the model bench run through `signoff sim --out base/CORNER` left its coefficients."""
    return os.path.join(base, corner, "spec", "model", corner, "alnorm_tia.coef")


def codes_summary(temps, zt, t_corner):
    """Figures of a 256-code table zt[code][temp] (Ohm) over temps (C): the ends, cover and steps
    at the corner's temperature, the largest step and DNL anywhere, the code steps that rise at any
    temperature (non_monotonic), the drift of each code (p-p, % of Zt at 27 C), the worst of them,
    and the drift at the code nearest 10 kOhm at 27 C."""
    z = np.asarray(zt, float)
    if z.shape != (256, len(temps)) or not np.all(z > 0):
        raise ValueError(f"a code table needs 256 x {len(temps)} positive values, has {z.shape}")
    if 27 not in temps or t_corner not in temps:
        raise ValueError("the table must hold 27 C and the corner's temperature")
    i27, ic = temps.index(27), temps.index(t_corner)
    steps = np.abs(np.diff(z, axis=0)) / z[:-1] * 100.0
    lsb = (z[0] - z[255]) / 255.0
    dnl = -np.diff(z, axis=0) / lsb - 1.0
    drift = (z.max(axis=1) - z.min(axis=1)) / z[:, i27] * 100.0
    c10 = int(np.argmin(np.abs(z[:, i27] - ZT_TARGET)))
    k_step, t_step = np.unravel_index(np.argmax(steps), steps.shape)
    return {"zt0_ohm": z[0, ic], "zt255_ohm": z[255, ic],
            "cover_low_pct": (1 - ZT_TARGET / z[0, ic]) * 100, "cover_high_pct": (ZT_TARGET / z[255, ic] - 1) * 100,
            "step_max_pct": float(steps.max()), "step_max_code": int(k_step) + 1,
            "step_max_temp_c": temps[t_step], "step_corner_pct": float(steps[:, ic].max()),
            "dnl_max_lsb": float(np.abs(dnl).max()),
            "non_monotonic": int((np.diff(z, axis=0) > 0).any(axis=1).sum()),
            "drift_max_pct": float(drift.max()), "drift_max_code": int(np.argmax(drift)),
            "drift_min_pct": float(drift.min()), "code_10k": c10, "drift_10k_pct": float(drift[c10])}


def codes2_summary(temps, zt2, zt1, t_corner):
    """Figures of range 2's 256-code table zt2[code][temp] (Ohm) beside range 1's zt1 over the same
    temps: the ends at the corner's temperature, the largest step and DNL anywhere, the non-monotonic
    code steps, the drift of any code (p-p, % of Zt2 at 27 C); at range 1's code nearest 10 kOhm at
    27 C: Zt2 at 27 C, its drift, and Zt2 / Zt1 at 27 C against the divider's 0.25 (%); at the code a
    search at the corner's temperature fuses (offsets aside: the largest code whose Zt1 there is at
    least 10 kOhm): Zt2 there and its error against 2.5 kOhm (%); and Zt2 / Zt1's extremes over every
    code and temperature. A table whose codes all stay below 10 kOhm at the corner raises ValueError."""
    r2 = codes_summary(temps, zt2, t_corner)
    r1 = codes_summary(temps, zt1, t_corner)
    z2, z1 = np.asarray(zt2, float), np.asarray(zt1, float)
    i27, ic = temps.index(27), temps.index(t_corner)
    c10 = r1["code_10k"]
    reach = np.flatnonzero(z1[:, ic] >= ZT_TARGET)
    if reach.size == 0:
        raise ValueError(f"no code reaches {ZT_TARGET:g} Ohm at {t_corner} C: nothing for a search to fuse")
    ct = int(reach.max())
    ratio = z2 / z1
    return {"zt2_0_ohm": r2["zt0_ohm"], "zt2_255_ohm": r2["zt255_ohm"],
            "step2_max_pct": r2["step_max_pct"], "step2_max_code": r2["step_max_code"],
            "step2_max_temp_c": r2["step_max_temp_c"], "step2_corner_pct": r2["step_corner_pct"],
            "dnl2_max_lsb": r2["dnl_max_lsb"], "non_monotonic2": r2["non_monotonic"],
            "drift2_max_pct": r2["drift_max_pct"], "drift2_max_code": r2["drift_max_code"],
            "drift2_min_pct": r2["drift_min_pct"], "code_10k": c10,
            "zt2_10k_ohm": float(z2[c10, i27]),
            "drift2_10k_pct": float((z2[c10].max() - z2[c10].min()) / z2[c10, i27] * 100),
            "ratio_10k": float(ratio[c10, i27]),
            "ratio_10k_err_pct": float((ratio[c10, i27] / DIV_RATIO - 1) * 100),
            "code_trim": ct, "zt2_trim_ohm": float(z2[ct, ic]),
            "zt2_trim_err_pct": float((z2[ct, ic] / ZT2_TARGET - 1) * 100),
            "ratio_min": float(ratio.min()), "ratio_max": float(ratio.max())}


def record_codes(base, corners):
    """All 256 codes from -40 to 125 C at each corner's fitted coefficients, in range 1 and in range 2
    (RANGE high, the divider ahead of S): a table a corner and range in base/codes_CORNER.csv and
    base/codes2_CORNER.csv, range 1's summary printed a corner as it comes, then range 2's."""
    second = []
    for corner in corners:
        coef_file = coef_path_of(base, corner)
        coef = read_coefficients(coef_file)
        t_corner = {"tt": 27, "slow_cold": -40, "slow_hot": 125, "fast_cold": -40, "fast_hot": 125}[corner]
        folder = os.path.join(base, f"codes_{corner}")
        os.makedirs(folder, exist_ok=True)
        print(f"model codes: {corner}, 256 codes x {len(RECORD_TEMPS)} temperatures, ranges 1 and 2",
              file=sys.stderr, flush=True)
        figs = run_model(folder, coef_file, [f"zt {c} {t}" for c in range(256) for t in RECORD_TEMPS]
                         + [f"zt2 {c} {t}" for c in range(256) for t in RECORD_TEMPS],
                         t_corner, coef["tg_vdda_v"])
        tables = {}
        for key, name in (("zt_point_ohm", "codes"), ("zt2_point_ohm", "codes2")):
            vals = figs.get(key, [])
            if len(vals) != 256 * len(RECORD_TEMPS):
                raise RuntimeError(f"{corner}: expected {256 * len(RECORD_TEMPS)} values of {key}, found {len(vals)}")
            tables[name] = np.array(vals).reshape(256, len(RECORD_TEMPS))
            rng = "range 2 (RANGE high)" if name == "codes2" else "range 1"
            with open(os.path.join(base, f"{name}_{corner}.csv"), "w") as f:
                f.write(f"# generated by benches/model_bench.py codes: the model's normal-mode Zt (Ohm) in {rng}, "
                        f"corner {corner}\ncode," + ",".join(f"t{t}" for t in RECORD_TEMPS) + "\n")
                for c in range(256):
                    f.write(f"{c}," + ",".join(f"{v:.8g}" for v in tables[name][c]) + "\n")
        summary = codes_summary(RECORD_TEMPS, tables["codes"], t_corner)
        print(f"corner = {corner}")
        for name, value in summary.items():
            print(f"{name} = {value:.6g}")
        second.append((corner, codes2_summary(RECORD_TEMPS, tables["codes2"], tables["codes"], t_corner)))
    print("range 2: the same codes and temperatures with RANGE high; the divider's ratio as the model draws "
          "it from the corner's fit, with no mismatch between R_a and R_b")
    for corner, summary in second:
        print(f"corner2 = {corner}")
        for name, value in summary.items():
            print(f"{name} = {value:.6g}")


def draw_dies(n, seed, vos_opamp_v, vos_cmp_v):
    """n dies with a fixed seed: each material's spread (factors), each offset (its systematic plus
    a draw, V) and the die's operating temperature (uniform over -40..125 C; the search is at 27 C)."""
    rng = np.random.default_rng(seed)
    rh = 1 + rng.standard_normal(n) * DIE_SIGMA["rhigh_pct"] / 100
    rs = 1 + rng.standard_normal(n) * DIE_SIGMA["rsil_pct"] / 100
    vo = vos_opamp_v + rng.standard_normal(n) * DIE_SIGMA["vos_opamp_mv"] * 1e-3
    vc = vos_cmp_v + rng.standard_normal(n) * DIE_SIGMA["vos_cmp_mv"] * 1e-3
    temp = rng.uniform(-40.0, 125.0, n)
    return list(zip(rh, rs, vo, vc, temp))


def parse_dies(text, n):
    """The yield bench's lines: [(code, reference, zt, zt_min, zt_max, zt2, zt2_min, zt2_max)] for
    dies 0..n-1 in order, range 1's chords then range 2's at the same code; a die missing, repeated or
    out of order, a garbled line or a wrong count raises ValueError."""
    rows, count = [], None
    for line in text.splitlines():
        if line.startswith("die "):
            m = DIE_RE.match(line.strip())
            if not m:
                raise ValueError(f"not a die line: {line!r}")
            if int(m.group(1)) != len(rows):
                raise ValueError(f"die {m.group(1)} where die {len(rows)} was due")
            try:
                z = [float(m.group(i)) for i in range(4, 10)]
            except ValueError:
                raise ValueError(f"a die line with no number: {line!r}") from None
            if not all(math.isfinite(v) and v > 0 for v in z):
                raise ValueError(f"a die's Zt is not positive: {line!r}")
            rows.append((int(m.group(2)), int(m.group(3)), *z))
        elif line.startswith("dies = "):
            count = int(line.split("=")[1])
    if count != n or len(rows) != n:
        raise ValueError(f"expected {n} dies, the bench reports {count} and prints {len(rows)}")
    return rows


def yield_summary(rows, limit_pct=1.5, target=ZT_TARGET):
    """Trim results, the code found at 27 C: the error at the die's operating temperature and the
    worst over -40..125 C (% of target, 10 kOhm unless told), the share within limit_pct of each,
    the worst die of each, the failures and the searches that missed their reference code."""
    if not rows:
        raise ValueError("no dies")
    if not target > 0:
        raise ValueError(f"the target {target!r} is not positive")
    err = [100 * (z / target - 1) for _, _, z, _, _ in rows]
    span = [max(abs(100 * (lo / target - 1)), abs(100 * (hi / target - 1))) for *_, lo, hi in rows]
    worst = max(range(len(rows)), key=lambda i: abs(err[i]))
    worst_span = max(range(len(rows)), key=lambda i: span[i])
    return {"dies": len(rows),
            "within_pct": 100.0 * sum(abs(e) <= limit_pct for e in err) / len(rows),
            "worst_err_pct": err[worst], "worst_die": worst,
            "failures": [i for i, e in enumerate(err) if abs(e) > limit_pct],
            "within_over_temp_pct": 100.0 * sum(s <= limit_pct for s in span) / len(rows),
            "worst_over_temp_pct": span[worst_span], "worst_over_temp_die": worst_span,
            "failures_over_temp": [i for i, s in enumerate(span) if s > limit_pct],
            "reference_misses": [i for i, (c, r, *_) in enumerate(rows) if c != r]}


def spread_summary(rows, target):
    """The dies' Zt over -40..125 C against target (Ohm), from rows of (zt, zt_min, zt_max): each
    die's drift p-p (% of target) at the median, the 95th percentile (linear between ranks) and the
    largest, with the die; the lowest and the highest Zt of any die (% against target) and the median
    die's (the medians of the dies' lowest and highest)."""
    if not rows:
        raise ValueError("no dies")
    if not target > 0:
        raise ValueError(f"the target {target!r} is not positive")
    z = np.asarray(rows, float)
    if z.ndim != 2 or z.shape[1] != 3 or not np.all(np.isfinite(z)) or not np.all(z > 0):
        raise ValueError("each die needs three positive values: Zt, its lowest and its highest")
    if np.any(z[:, 1] > z[:, 0]) or np.any(z[:, 0] > z[:, 2]):
        raise ValueError("a die's Zt lies outside its own lowest and highest")
    pp = (z[:, 2] - z[:, 1]) / target * 100.0
    lo = (z[:, 1] / target - 1.0) * 100.0
    hi = (z[:, 2] / target - 1.0) * 100.0
    return {"drift_median_pct": float(np.median(pp)), "drift_p95_pct": float(np.percentile(pp, 95)),
            "drift_max_pct": float(pp.max()), "drift_max_die": int(np.argmax(pp)),
            "lowest_pct": float(lo.min()), "highest_pct": float(hi.max()),
            "median_lowest_pct": float(np.median(lo)), "median_highest_pct": float(np.median(hi))}


def print_summary(summary):
    """A summary's figures, 'name = value' a line; a list as its length and its first 20 dies."""
    for name, value in summary.items():
        if isinstance(value, list):
            print(f"{name} = {len(value)}" + (f" (dies {', '.join(map(str, value[:20]))}"
                                               f"{' ...' if len(value) > 20 else ''})" if value else ""))
        else:
            print(f"{name} = {value:.6g}")


def record_yield(base, corner, n=1000, seed=1):
    """The trim of n dies at a corner's fitted coefficients (alnorm_ctrl + the model in Icarus), then
    range 2 at each die's fused code: its Zt2 at the operating temperature and every 5 C against
    2.5 kOhm. The model has no mismatch between the divider's R_a and R_b: the dies draw none."""
    coef_file = coef_path_of(base, corner)
    coef = read_coefficients(coef_file)
    folder = os.path.join(base, f"yield_{corner}")
    os.makedirs(folder, exist_ok=True)
    dies = draw_dies(n, seed, coef["vos_opamp_v"], coef["vos_cmp_v"])
    with open(os.path.join(folder, "dies.txt"), "w") as f:
        f.write("".join("%.9g %.9g %.9g %.9g %.6g\n" % d for d in dies))
    print(f"model yield: {n} dies at {corner}, seed {seed}", file=sys.stderr, flush=True)
    log = icarus(folder, "yield", [f"+coef={coef_file}", f"+dies={folder}/dies.txt",
                                   f"+vdda={coef['tg_vdda_v']}"])
    rows = parse_dies(log, n)
    summary = yield_summary([r[:5] for r in rows])
    print(f"corner = {corner}")
    print(f"seed = {seed}")
    print_summary(summary)
    for i in summary["failures"] + [i for i in summary["failures_over_temp"] if i not in summary["failures"]][:10]:
        d, r = dies[i], rows[i]
        print(f"die {i}: rhigh {100 * (d[0] - 1):+.2f} %, rsil {100 * (d[1] - 1):+.2f} %, "
              f"vos {d[2] * 1e3:+.3f} / {d[3] * 1e3:+.3f} mV, {d[4]:.1f} C: code {r[0]}, "
              f"Zt {r[2]:.1f} Ohm ({100 * (r[2] / ZT_TARGET - 1):+.3f} %), {r[3]:.1f}..{r[4]:.1f} Ohm over -40..125 C")

    # range 2 at the same fused code: no search of its own, so no reference code
    s2 = yield_summary([(r[0], r[1], *r[5:8]) for r in rows], target=ZT2_TARGET)
    del s2["reference_misses"]
    print(f"range 2: RANGE high at each die's fused code, against {ZT2_TARGET:g} Ohm; the divider's "
          "ratio drawn ideal (no mismatch between R_a and R_b in the model)")
    print_summary({f"r2_{name}": value for name, value in s2.items()})
    print_summary({f"r2_{name}": value
                   for name, value in spread_summary([r[5:8] for r in rows], ZT2_TARGET).items()})
    ratio = [r[5] / r[2] for r in rows]                   # Zt2 / Zt1 at the operating temperature
    print(f"r2_ratio_min = {min(ratio):.6g}")
    print(f"r2_ratio_max = {max(ratio):.6g}")
    for i in (s2["failures"] + [i for i in s2["failures_over_temp"] if i not in s2["failures"]])[:10]:
        d, r = dies[i], rows[i]
        print(f"die {i} range 2: rhigh {100 * (d[0] - 1):+.2f} %, rsil {100 * (d[1] - 1):+.2f} %, "
              f"{d[4]:.1f} C: code {r[0]}, Zt2 {r[5]:.1f} Ohm ({100 * (r[5] / ZT2_TARGET - 1):+.3f} %), "
              f"{r[6]:.1f}..{r[7]:.1f} Ohm over -40..125 C")


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2 and sys.argv[1] == "codes":
            record_codes(sys.argv[2], sys.argv[3:])
        elif len(sys.argv) == 4 and sys.argv[1] == "yield":
            record_yield(sys.argv[2], sys.argv[3])
        elif len(sys.argv) == 1:
            main()
        else:
            raise ValueError("usage: model_bench.py | model_bench.py codes DIR CORNER... | model_bench.py yield DIR CORNER")
    except (RuntimeError, ValueError, KeyError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
