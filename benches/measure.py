#!/usr/bin/env python3
"""Alnorm's own measurements on what a bench deck wrote (ngspice wrdata tables), as post scripts.

    python3 benches/measure.py startup    settle_us of each start-up case (benches/startup.sp)
    python3 benches/measure.py range      cover, step and the virtual-ground guard (benches/range.sp)
    python3 benches/measure.py matrix_mc  the matrix's steps over every code, DC (benches/matrix_mc.sp)
    python3 benches/measure.py loop       loop gain by double injection, phase margin (benches/loop.sp)
    python3 benches/measure.py trim       the code found, and Zt after the search (benches/trim.sp)
    python3 benches/measure.py verify     read-back and window verify in read mode (benches/verify.sp)
    python3 benches/measure.py ac         -3 dB bandwidth and peaking of Zt(f) (benches/ac.sp)
    python3 benches/measure.py noise      the integrated input noise split into its parts (benches/noise.sp)
    python3 benches/measure.py overload   recovery from ten times full scale, input excursions (benches/overload.sp)
    python3 benches/measure.py wake       power-down current, the S switch, wake-up time (benches/wake.sp)

Each reads its tables from $SIGNOFF_DIR (the run's folder) and prints 'name = number' lines. A
missing table, a garbled line or a figure that can't be decided raises, so the script exits
non-zero and the run gives no value (a check that can't run fails).
"""
import math
import os
import sys

# ---------------------------------------------------------------------------------------------
# tables


def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames: a header of names, then rows of
    numbers. Returns {name: [float, ...]}. A missing file, no rows, a ragged or non-numeric row, or a
    NaN raises ValueError."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such table")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows")
    names = [n.lower() for n in lines[0]]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a column name repeats")
    cols = [[] for _ in names]
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}:{n}: {len(row)} values for {len(names)} names")
        for c, text in zip(cols, row):
            try:
                x = float(text)
            except ValueError:
                raise ValueError(f"{path}:{n}: {text!r} is no number") from None
            if math.isnan(x):
                raise ValueError(f"{path}:{n}: NaN")
            c.append(x)
    return dict(zip(names, cols))


def column(table, name, path="table"):
    name = name.lower()
    if name not in table:
        raise ValueError(f"{path}: no column {name!r} (has {', '.join(table)})")
    return table[name]


# ---------------------------------------------------------------------------------------------
# operating point of a linearising bench (ac, loop, noise): the state it linearises about

GATE_TOL_V = 0.1                          # each TG gate within this of its rail
VG_TOL_V = 0.02                           # the summing node within this of VCM
VOUT_DARK_TOL_V = 0.02                    # dark VOUT within this of VCM


def check_state(path, code, test_mode=False, i_test=0.0, r_span=(7e3, 15e3), range_mode=0):
    """The operating point in a state table (one row: the gates v(xdut.gK), v(xdut.gKb), TEN and
    TENB, RG and RGB, VDDA, the summing node xdut.s, VCM, VOUT). Each gate must lie within
    GATE_TOL_V of the rail that its bit of code (TEST for TEN, range_mode for RG: 0 range 1, 1 range
    2) sets, the summing node within VG_TOL_V of VCM, and VOUT within VOUT_DARK_TOL_V of VCM when
    dark, or i_test times a matrix resistance in r_span (a quarter of it in range 2) above it in test
    mode. Returns the largest gate distance from its rail (V); a wrong state raises ValueError."""
    tab = read_table(path)
    row = {}
    for name, col in tab.items():
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if len(col) != 1:
            raise ValueError(f"{path}: {len(col)} rows, an operating point has one")
        row[key] = col[0]

    def v(node):
        if node not in row:
            raise ValueError(f"{path}: no value for {node}")
        return row[node]

    vdda = v("vdda")
    if not 2.5 < vdda < 4.0:
        raise ValueError(f"{path}: VDDA {vdda:.3f} V")
    rails = {f"xdut.g{k}": (code >> k) & 1 for k in range(8)}
    rails.update({f"xdut.g{k}b": 1 - ((code >> k) & 1) for k in range(8)})
    rails.update({"xdut.ten": int(test_mode), "xdut.tenb": 1 - int(test_mode)})
    if range_mode not in (0, 1):
        raise ValueError(f"range_mode {range_mode!r}: 0 (range 1) or 1 (range 2)")
    rails.update({"xdut.rg": range_mode, "xdut.rgb": 1 - range_mode})
    worst = 0.0
    for node, high in rails.items():
        err = abs(v(node) - (vdda if high else 0.0))
        if err > GATE_TOL_V:
            raise ValueError(f"{path}: {node} at {v(node):.3f} V, not at {'VDDA' if high else '0'} "
                             f"for code {code}{' in test mode' if test_mode else ''}"
                             f"{' in range 2' if range_mode else ''}")
        worst = max(worst, err)
    vcm = v("vcm")
    if abs(v("xdut.s") - vcm) > VG_TOL_V:
        raise ValueError(f"{path}: summing node {v('xdut.s') - vcm:+.4f} V from VCM")
    rise = v("vout") - vcm
    if test_mode:
        share = 0.25 if range_mode else 1.0
        lo, hi = i_test * r_span[0] * share, i_test * r_span[1] * share
        if not lo < rise < hi:
            raise ValueError(f"{path}: VOUT {rise:.3f} V above VCM in test mode, not {lo:.2f}..{hi:.2f} V")
    elif abs(rise) > VOUT_DARK_TOL_V:
        raise ValueError(f"{path}: dark VOUT {rise:+.4f} V from VCM")
    return worst


# ---------------------------------------------------------------------------------------------
# startup: settled = each bias output within band of its conducting operating-point current

DEAD_A = 5e-6      # a reference current below this (half the nominal 10 uA) is a dead bias
BAND = 0.05        # settled: within 5 % of the reference current


def rise_time(t, v, level):
    """First time v rises through level (linear interpolation); ValueError if it never does."""
    for i in range(1, len(t)):
        if v[i - 1] < level <= v[i]:
            return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    if v and v[0] >= level:
        return t[0]
    raise ValueError(f"the supply never reaches {level:.4g} V")


def settle_us(t, vdda, ib1, ib2, i1ref, i2ref, forced, band=BAND, dead=DEAD_A):
    """settle_us of one start-up case.

    t, vdda, ib1, ib2: the transient (s, V, A; ib signed as the reference is). i1ref, i2ref: each
    output's current at the conducting operating point of the corner. Counts from VDDA reaching
    90 % of its final value (from t = 0 when forced); 0 when already settled; the run's length
    (t[-1], in us) when a reference is below `dead` or an output is outside the band at the end."""
    n = len(t)
    if n < 2 or not (len(vdda) == len(ib1) == len(ib2) == n):
        raise ValueError("the transient's columns differ in length or are too short")
    if any(t[i] <= t[i - 1] for i in range(1, n)):
        raise ValueError("time does not increase")
    run_us = t[-1] * 1e6
    if abs(i1ref) < dead or abs(i2ref) < dead:
        return run_us
    err = [max(abs(a / i1ref - 1.0), abs(b / i2ref - 1.0)) for a, b in zip(ib1, ib2)]
    if err[-1] > band:
        return run_us
    t0 = 0.0 if forced else rise_time(t, vdda, 0.9 * vdda[-1])
    last_out = max((i for i in range(n) if err[i] > band), default=None)
    if last_out is None:
        return 0.0
    # the crossing back into the band after the last point outside it
    i = last_out
    tx = t[i] + (err[i] - band) * (t[i + 1] - t[i]) / (err[i] - err[i + 1])
    return max(0.0, tx - t0) * 1e6


def startup(folder):
    ref = read_table(os.path.join(folder, "startup_ref.txt"))
    i1ref = column(ref, "i1", "startup_ref.txt")[0]
    i2ref = column(ref, "i2", "startup_ref.txt")[0]
    out = []
    for case, forced in ((1, True), (2, False), (3, False)):
        name = f"startup_case{case}.txt"
        tab = read_table(os.path.join(folder, name))
        t = column(tab, "time", name)
        s = settle_us(t, column(tab, "va", name), column(tab, "ib1", name),
                      column(tab, "ib2", name), i1ref, i2ref, forced)
        out.append(("settle_us", s))
    return out


# ---------------------------------------------------------------------------------------------
# range: every code at 0 and 100 uA, with the virtual-ground guard

GUARD_V = 2e-3       # the summing node moves less than 2 mV from dark to 100 uA
OFFSET_V = 20e-3     # and sits within 20 mV of VCM dark (the op-amp's offset is a few mV)
HEADROOM_V = 0.25    # VOUT below VDDA - 0.25 V
I_TEST = 100e-6


def range_figures(v_dark, v_lit, vg_dark, vg_lit, vdda, target=10e3):
    """Figures of the range bench from per-code tables (index = code, 0..255).

    v_dark, v_lit: VOUT at 0 and 100 uA; vg_dark, vg_lit: V(IIN) - V(VCM). A code clips when its
    summing node moves more than GUARD_V between the two currents (the op-amp's offset, which
    does not move, is not a clip), sits more than OFFSET_V off VCM dark, or VOUT at 100 uA is above
    VDDA - HEADROOM_V. Returns a list of
    (name, value): r0_kohm, r255_kohm, cover_low_pct, cover_high_pct, code_10k, clipped_codes,
    and step_max_pct only when no code clips (a missing figure fails its row)."""
    n = len(v_dark)
    if n != 256 or not (len(v_lit) == len(vg_dark) == len(vg_lit) == n):
        raise ValueError(f"expected 256 codes in every column, got {n}")
    r = [(b - a) / I_TEST for a, b in zip(v_dark, v_lit)]
    if any(x <= 0 for x in r):
        raise ValueError("a code has a transimpedance that is not positive")
    top = vdda - HEADROOM_V
    clipped = sum(1 for k in range(n) if abs(vg_lit[k] - vg_dark[k]) > GUARD_V
                  or abs(vg_dark[k]) > OFFSET_V or v_lit[k] > top)
    above = [k for k in range(n) if r[k] > target]
    code_10k = max(above) if above else -1
    figs = [("r0_kohm", r[0] / 1e3), ("r255_kohm", r[255] / 1e3),
            ("cover_low_pct", (1 - target / r[0]) * 100), ("cover_high_pct", (target / r[255] - 1) * 100),
            ("code_10k", code_10k), ("clipped_codes", clipped)]
    if clipped == 0:
        figs.append(("step_max_pct", max(abs(r[k + 1] - r[k]) / r[k] for k in range(n - 1)) * 100))
    return figs


def current_shift_pct(v_dark, v_lit, v_half, codes=range(0, 101)):
    """the largest |R(k) at 100 uA / R(k) at 50 uA - 1| in % over the given codes."""
    worst = 0.0
    for k in codes:
        r100 = (v_lit[k] - v_dark[k]) / I_TEST
        r50 = (v_half[k] - v_dark[k]) / (I_TEST / 2)
        if r100 <= 0 or r50 <= 0:
            raise ValueError(f"code {k}: a transimpedance is not positive")
        worst = max(worst, abs(r100 / r50 - 1) * 100)
    return worst


TCODE = 1.2e-6        # the code period of benches/range.sp (.param tcode)
T_BEFORE = 10e-9      # each VOUT is taken this long before the end of its phase
SETTLE_DT = 60e-9     # and compared with its value this much earlier
SETTLE_V = 100e-6     # within this: settled (a residual of some 15 uV, 0.0015 % of R, for the 30 ns tail seen)


def sample(t, y, times):
    """y at each of the sorted times, by linear interpolation (bisection); ValueError outside."""
    import bisect
    out = []
    for x in times:
        if x < t[0] or x > t[-1]:
            raise ValueError(f"time {x:.4g} s is outside the run")
        i = bisect.bisect_left(t, x)
        if t[i] == x or i == 0:
            out.append(y[i])
        else:
            out.append(y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1]))
    return out


def range_from_wave(t, vout, vg, tcode=TCODE):
    """Per-code VOUT and summing-node offsets from the counting transient: (v_dark, v_half, v_lit,
    vg_dark, vg_lit, unsettled, unsettled_half), code k in [k T, (k+1) T), the photocurrent 0, 50
    and 100 uA for T/3 each. unsettled counts codes whose dark or lit VOUT is not settled (they gate
    the step figure), unsettled_half those whose 50 uA VOUT is not (they gate r_50_100_max_pct)."""
    if abs(t[-1] - 256 * tcode) > 0.01 * tcode:
        raise ValueError(f"the run ends at {t[-1]:.4g} s, not at 256 code periods of {tcode:.3g} s")
    ends = {ph: [k * tcode + (ph + 1) * tcode / 3 - T_BEFORE for k in range(256)] for ph in range(3)}
    v = {ph: sample(t, vout, ends[ph]) for ph in range(3)}
    early = {ph: sample(t, vout, [x - SETTLE_DT for x in ends[ph]]) for ph in range(3)}
    unsettled = sum(1 for k in range(256) if any(abs(v[ph][k] - early[ph][k]) > SETTLE_V for ph in (0, 2)))
    unsettled_half = sum(1 for k in range(256) if abs(v[1][k] - early[1][k]) > SETTLE_V)
    g = {ph: sample(t, vg, ends[ph]) for ph in (0, 2)}
    return v[0], v[1], v[2], g[0], g[2], unsettled, unsettled_half


def read_range_wave(folder):
    """(time, vout, vg, vdda) of a range deck's range_wave.txt."""
    name = "range_wave.txt"
    tab = read_table(os.path.join(folder, name))
    t = column(tab, "time", name)
    # ngspice repeats a time stamp where it takes steps below the printed digits: allowed; a time
    # that goes back is not
    if any(t[i] < t[i - 1] for i in range(1, len(t))):
        raise ValueError(f"{name}: time goes back")
    return t, column(tab, "vout", name), column(tab, "vg", name), column(tab, "vdda_v", name)


def matrix_step_figures(codes, r):
    """Figures of the matrix_mc deck from its DC sweep: codes must be exactly 0, 1, .. 255 and every
    R positive. r0_kohm, r255_kohm, step_max_pct = max |R(k+1) - R(k)| / R(k) * 100 over k = 0..254,
    and step_max_code, the k of that step (the step from k to k + 1)."""
    if len(codes) != 256 or len(r) != 256:
        raise ValueError(f"expected 256 codes, got {len(codes)} codes and {len(r)} values")
    if any(abs(c - k) > 1e-6 for k, c in enumerate(codes)):
        raise ValueError("the sweep is not the codes 0..255 in order")
    if any(not math.isfinite(x) or x <= 0 for x in r):
        raise ValueError("a code has a resistance that is not positive")
    steps = [abs(r[k + 1] - r[k]) / r[k] * 100 for k in range(255)]
    k_max = max(range(255), key=lambda k: steps[k])
    return [("r0_kohm", r[0] / 1e3), ("r255_kohm", r[255] / 1e3), ("step_max_pct", steps[k_max]),
            ("step_max_code", k_max)]


def matrix_mc_bench(folder):
    """The matrix_mc deck's table matrix_mc.txt (the sweep's code and r_ohm)."""
    name = "matrix_mc.txt"
    tab = read_table(os.path.join(folder, name))
    return matrix_step_figures(column(tab, "v-sweep", name), column(tab, "r_ohm", name))


def range_bench(folder):
    t, vout, vg, vdda = read_range_wave(folder)
    v_dark, v_half, v_lit, vg_dark, vg_lit, unsettled, unsettled_half = range_from_wave(t, vout, vg)
    figs = range_figures(v_dark, v_lit, vg_dark, vg_lit, vdda[0])
    figs.append(("unsettled_codes", unsettled))
    if unsettled:
        figs = [(n, x) for n, x in figs if n != "step_max_pct"]
    figs.append(("unsettled_half_codes", unsettled_half))
    if not unsettled_half:
        figs.append(("r_50_100_max_pct", current_shift_pct(v_dark, v_lit, v_half)))
    return figs


# ---------------------------------------------------------------------------------------------
# loop: Middlebrook's double injection, as in Tian's method


def read_complex_table(path):
    """A wrdata table of complex vectors: a header 'frequency a a b b ...' (each complex vector as
    its real and imaginary columns) and rows of numbers. Returns (freq, {name: [complex, ...]})."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such table")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows")
    head = lines[0]
    if head[0] != "frequency" or (len(head) - 1) % 2 or any(
            head[i] != head[i + 1] for i in range(1, len(head), 2)):
        raise ValueError(f"{path}: header {' '.join(head)!r} is not 'frequency' and complex pairs")
    names = head[1::2]
    freq, cols = [], {n: [] for n in names}
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != len(head):
            raise ValueError(f"{path}:{n}: {len(row)} values for {len(head)} columns")
        try:
            x = [float(v) for v in row]
        except ValueError:
            raise ValueError(f"{path}:{n}: a value is no number") from None
        if any(math.isnan(v) for v in x):
            raise ValueError(f"{path}:{n}: NaN")
        freq.append(x[0])
        for k, name in enumerate(names):
            cols[name].append(complex(x[1 + 2 * k], x[2 + 2 * k]))
    return freq, cols


def loop_gain(tv, ip):
    """T = (Tv Ti - 1) / (Tv + Ti + 2) from the voltage ratio Tv = -v(y)/v(x) of the voltage
    injection and the probe current ip of the current injection, Ti = -ip / (1 + ip)."""
    out = []
    for v, i in zip(tv, ip):
        ti = -i / (1 + i)
        out.append((v * ti - 1) / (v + ti + 2))
    return out


def phase_margin(freq, t):
    """(a0_db, ugf_hz, pm_deg) of a loop gain T(f): a0 at the lowest frequency; ugf where |T|
    first falls through 1 (interpolated in log f and dB); pm = 180 + the phase of T there, the
    phase unwrapped from the lowest frequency. ValueError if |T| never falls through 1."""
    if len(freq) != len(t) or len(freq) < 2:
        raise ValueError("the loop gain needs two or more points")
    if any(freq[i] <= freq[i - 1] or freq[i - 1] <= 0 for i in range(1, len(freq))):
        raise ValueError("frequency does not increase")
    db = [20 * math.log10(abs(x)) for x in t]
    ph = [math.degrees(math.atan2(t[0].imag, t[0].real))]
    for x in t[1:]:
        p = math.degrees(math.atan2(x.imag, x.real))
        p += 360 * round((ph[-1] - p) / 360)
        ph.append(p)
    for i in range(1, len(t)):
        if db[i - 1] >= 0 > db[i]:
            a = db[i - 1] / (db[i - 1] - db[i])
            lf = math.log10(freq[i - 1]) + a * (math.log10(freq[i]) - math.log10(freq[i - 1]))
            return db[0], 10 ** lf, 180 + ph[i - 1] + a * (ph[i] - ph[i - 1])
    raise ValueError("the loop gain never falls through 0 dB")


# (stem, mode, range_mode, code, names of (a0, ugf, pm) or None to leave one out)
LOOP_CASES = tuple(
    [(f"loop_r0_2000f_c{c}", "normal", 0, c, ("a0_db", "ugf_mhz", "pm_deg")) for c in (0, 255)]
    + [(f"loop_r1_2000f_c{c}", "normal", 1, c, ("a02_db", "ugf2_mhz", "pm2_deg")) for c in (0, 255)]
    + [(f"loop_r{r}_{cf}f_c{c}", "normal", r, c, (None, "ugf_cpd_mhz", "pm_cpd_deg"))
       for r in (0, 1) for cf in (500, 2500) for c in (0, 255)]
    + [("loop_t_2000f_c128", "test", 0, 128, (None, "ugf_test_mhz", "pm_test_deg"))])


def loop_bench(folder):
    out = []
    for stem, mode, rng, code, names in LOOP_CASES:
        test = mode != "normal"
        out.append(("state_gate_err_v", check_state(os.path.join(folder, stem + "_state.txt"), code,
                                                    test_mode=test, i_test=100e-6 if test else 0.0,
                                                    range_mode=rng)))
        fv, cv = read_complex_table(os.path.join(folder, stem + "_v.txt"))
        fi, ci = read_complex_table(os.path.join(folder, stem + "_i.txt"))
        if len(fv) != len(fi) or any(abs(a - b) > 1e-9 * a for a, b in zip(fv, fi)):
            raise ValueError(f"{stem}: the two injections ran at different frequencies")
        tv = cv.get("tv")
        ip = ci.get("ip")
        if tv is None or ip is None:
            raise ValueError(f"{stem}: no tv or ip column")
        a0, ugf, pm = phase_margin(fv, loop_gain(tv, ip))
        out.append(("code", code))
        out += [(n, x) for n, x in zip(names, (a0, ugf / 1e6, pm)) if n]
    return out


# ---------------------------------------------------------------------------------------------
# trim: the code the on-chip search found, and Zt in normal mode after it

# the timeline of benches/trim.sp (s)
T_VDDD = 1e-6          # VDDD read here: the bridges' threshold is VDDD / 2
T_READ = 34e-6         # the tester reads CODE_OUT (after DONE, before it lets go at 35 us)
T_NORMAL = 44e-6       # the fused code on D7..D0 in normal mode
DARK = (38e-6, 39e-6)  # VOUT averaged dark ...
LIT = (44e-6, 45e-6)   # ... and at 100 uA
LIT_RUN = (47e-6, 48e-6)    # the same chord with the clock running and rst_n high
DARK_RUN = (51e-6, 52e-6)
T_NORMAL_RUN = 50e-6
MARGIN = 0.2           # a logic level must be this share of VDDD away from VDDD / 2


def value_at(t, y, t0):
    """y at time t0, by linear interpolation; ValueError outside the run."""
    if not t or t0 < t[0] or t0 > t[-1]:
        raise ValueError(f"time {t0:.4g} s is outside the run")
    for i in range(1, len(t)):
        if t[i] >= t0:
            if t[i] == t[i - 1]:
                return y[i]
            return y[i - 1] + (y[i] - y[i - 1]) * (t0 - t[i - 1]) / (t[i] - t[i - 1])
    return y[-1]


def average(t, y, t1, t2):
    """Time average of y over [t1, t2] (trapezoids, ends interpolated)."""
    if not t1 < t2:
        raise ValueError("the window is empty")
    pts = [(t1, value_at(t, y, t1))] + [(a, b) for a, b in zip(t, y) if t1 < a < t2] + \
        [(t2, value_at(t, y, t2))]
    area = sum((pts[i][0] - pts[i - 1][0]) * (pts[i][1] + pts[i - 1][1]) / 2 for i in range(1, len(pts)))
    return area / (t2 - t1)


def decode(levels, vddd):
    """The code of eight logic levels, bit 0 first; a level near VDDD / 2 raises (undecided)."""
    if len(levels) != 8:
        raise ValueError("a code has eight bits")
    code = 0
    for k, v in enumerate(levels):
        if abs(v - vddd / 2) < MARGIN * vddd:
            raise ValueError(f"bit {k} is undecided: {v:.3g} V at VDDD {vddd:.3g} V")
        code |= (v > vddd / 2) << k
    return code


def search_done(tab, path, t_last):
    """The time axis, VDDD and DONE's rise of a search bench's table (trim, verify). DONE must start
    low and rise by t_last; else ValueError."""
    t = column(tab, "time", path)
    vddd = value_at(t, column(tab, "v(vddd)", path), T_VDDD)
    done = column(tab, "v(done)", path)
    try:
        t_done = rise_time(t, done, vddd / 2)
    except ValueError:
        raise ValueError("DONE never rose: the search did not finish") from None
    if t_done > t_last or done[0] > vddd / 2:
        raise ValueError(f"DONE rose at {t_done * 1e6:.3g} us, not within the search")
    return t, vddd, t_done


def trim_figures(tab, path="trim_wave.txt"):
    t, vddd, t_done = search_done(tab, path, T_READ)
    code = decode([value_at(t, column(tab, f"v(co{k})", path), T_READ) for k in range(8)], vddd)
    coden = decode([value_at(t, column(tab, f"v(d{k})", path), T_NORMAL) for k in range(8)], vddd)
    vout = column(tab, "v(vout)", path)
    zt = (average(t, vout, *LIT) - average(t, vout, *DARK)) / I_TEST
    coden_run = decode([value_at(t, column(tab, f"v(d{k})", path), T_NORMAL_RUN) for k in range(8)], vddd)
    zt_run = (average(t, vout, *LIT_RUN) - average(t, vout, *DARK_RUN)) / I_TEST
    settle_mv = decision_settling(t, [column(tab, f"v(d{k})", path) for k in range(8)], vout, vddd)
    return [("code", code), ("code_normal", coden), ("done_us", t_done * 1e6), ("zt_ohm", zt),
            ("zt_err_pct", (zt / 10e3 - 1) * 100), ("decision_settle_mv", settle_mv),
            ("code_clock_running", coden_run),
            ("zt_clock_running_ohm", zt_run), ("clock_shift_pct", (zt_run / zt - 1) * 100)]


def search_trials(t, d_cols, vddd, t_from=1e-6, t_to=34e-6):
    """The start times of the search's eight trials, seen on D.

    The code on D is read at every whole microsecond (mid-way between the 1 MHz clock's rising
    edges at 0.5 us + n us, where the code lines move); a trial starts at the edge before the first
    reading with its code. ValueError unless D shows exactly the eight trials (bit k set, the bits
    below it clear, MSB first), and at most the final clearing of bit 0 after them."""
    changes, last = [], None
    n = int(round(t_from * 1e6))
    while n * 1e-6 <= t_to:
        code = decode([value_at(t, d, n * 1e-6) for d in d_cols], vddd)
        if last is not None and code != last:
            changes.append((n * 1e-6 - 0.5e-6, last, code))
        last = code
        n += 1
    if len(changes) == 9 and changes[8][2] == changes[8][1] & ~1 and changes[8][1] & 1:
        changes = changes[:8]
    if len(changes) != 8:
        raise ValueError(f"{len(changes)} trials seen on D during the search, not 8")
    for i, (_, _, code) in enumerate(changes):
        if not code & (1 << (7 - i)) or code & ((1 << (7 - i)) - 1):
            raise ValueError(f"change {i + 1} on D ({code}) is not the trial of bit {7 - i}")
    return [c[0] for c in changes]


def decision_settling(t, d_cols, vout, vddd):
    """the largest |VOUT(decision) - VOUT(settled)| over the eight trials, in mV. The comparator
    is sampled one clock after a trial starts (rtl/alnorm_ctrl.sv); the trial's settled value is
    VOUT 20 ns before its third edge, when the next trial is set."""
    worst = 0.0
    for t0 in search_trials(t, d_cols, vddd):
        v_dec = value_at(t, vout, t0 + 1e-6 - 5e-9)
        v_set = value_at(t, vout, t0 + 3e-6 - 20e-9)
        worst = max(worst, abs(v_dec - v_set))
    return worst * 1e3


def last_decision(tab, path="trim_wave.txt"):
    """(VOUT, VREF) at the comparator's sampling of the last trial (bit 0), in V."""
    t = column(tab, "time", path)
    vddd = value_at(t, column(tab, "v(vddd)", path), T_VDDD)
    t0 = search_trials(t, [column(tab, f"v(d{k})", path) for k in range(8)], vddd)[-1]
    at = t0 + 1e-6 - 5e-9
    return value_at(t, column(tab, "v(vout)", path), at), value_at(t, column(tab, "v(vref)", path), at)


# range 2 at the fused code, after the range 1 chords (benches/trim.sp)
T_RANGE_UP = 54e-6          # RANGE rises, 100 uA of light
LIT2 = (56.5e-6, 57e-6)     # range 2 at 100 uA
DARK2 = (58.5e-6, 59e-6)    # range 2 dark
FULL2 = (60.5e-6, 61e-6)    # range 2 at 600 uA
T_RANGE_DOWN = 63e-6        # RANGE falls, 100 uA of light
LIT1_BACK = (65.5e-6, 66e-6)
I_FULL2 = 600e-6
ZT2_TARGET = 2.5e3
SWITCH_BAND = 0.01          # settled: within 1 % of the new range's signal


def settle_time(t, y, t0, t1, final, band):
    """Time from t0 until y stays within band of final (up to t1), in s; 0 if it never leaves.
    ValueError if y is still outside the band at t1 (on a sample there or interpolated between two)."""
    last_out = None
    for x, v in zip(t, y):
        if t0 <= x <= t1 and abs(v - final) > band:
            last_out = x
    if (last_out is not None and last_out >= t1 - 1e-12) or abs(value_at(t, y, t1) - final) > band:
        raise ValueError(f"not settled within {band * 1e3:.3g} mV by {t1 * 1e6:.4g} us")
    return 0.0 if last_out is None else last_out - t0


def peak_to_peak(t, y, t1, t2):
    """Largest less smallest y over [t1, t2], ends interpolated; ValueError on an empty window."""
    if not t1 < t2:
        raise ValueError("the window is empty")
    ys = [value_at(t, y, t1), value_at(t, y, t2)] + [b for a, b in zip(t, y) if t1 < a < t2]
    return max(ys) - min(ys)


def range2_figures(tab, path="trim_wave.txt"):
    """Range 2 at the fused code: Zt2 = (VOUT(100 uA) - VOUT(0)) / 100 uA and its error from
    2.5 kOhm, VOUT at 600 uA from the chord's line in % of the line's rise, and the settling after
    RANGE changes both ways, each to 1 % of the new range's signal (VOUT lit less VOUT dark), and
    ripple2_mv, VOUT's largest peak-to-peak in range 2's three settled windows (an oscillation shows
    there: doc/notes/vcmbuf-oscillation.md)."""
    t = column(tab, "time", path)
    if t[-1] < LIT1_BACK[1]:
        raise ValueError(f"{path}: the run ends at {t[-1] * 1e6:.4g} us, before range 2's phases end")
    vout = column(tab, "v(vout)", path)
    v_lit2, v_dark2 = average(t, vout, *LIT2), average(t, vout, *DARK2)
    v_full2 = average(t, vout, *FULL2)
    zt2 = (v_lit2 - v_dark2) / I_TEST
    if zt2 <= 0:
        raise ValueError(f"range 2's chord is {zt2:.4g} Ohm: VOUT does not rise with the light")
    line = v_dark2 + I_FULL2 * zt2
    linear = (v_full2 - line) / (I_FULL2 * zt2) * 100
    v_lit1 = average(t, vout, *LIT1_BACK)
    v_dark1 = average(t, vout, *DARK_RUN)
    up = settle_time(t, vout, T_RANGE_UP, LIT2[0], v_lit2, SWITCH_BAND * abs(v_lit2 - v_dark2))
    down = settle_time(t, vout, T_RANGE_DOWN, LIT1_BACK[0], v_lit1, SWITCH_BAND * abs(v_lit1 - v_dark1))
    ripple = max(peak_to_peak(t, vout, *w) for w in (LIT2, DARK2, FULL2))
    return [("zt2_ohm", zt2), ("zt2_err_pct", (zt2 / ZT2_TARGET - 1) * 100),
            ("linear2_pct", abs(linear)), ("switch_up_us", up * 1e6), ("switch_down_us", down * 1e6),
            ("range_switch_us", max(up, down) * 1e6), ("ripple2_mv", ripple * 1e3)]


def trim(folder):
    tab = read_table(os.path.join(folder, "trim_wave.txt"))
    return trim_figures(tab) + range2_figures(tab)


# ---------------------------------------------------------------------------------------------
# verify: the tester's read-back and window verify in read mode, after the search (benches/verify.sp)

# the timeline of benches/verify.sp (s)
T_FUSED = 32.6e-6            # CODE_OUT read here: after DONE (32.5 us), before READ ...
T_READ_ON = 32.7e-6          # ... rises here
VERIFY_WINDOW = 0.2e-6       # each VREF level read over 0.2 us ...
VERIFY_GUARD = 20e-9         # ... ending 20 ns before the level ends (clear of the next edges)
VERIFY_I = 100e-6            # the tester's sink
VERIFY_STEP = 15e-3          # VREF at VCM + the level's centre -/+ 15 mV
# each range: the centre of VREF - VCM, Zt's target and its window (relative)
VERIFY_RANGE = {1: (1.0, 10e3, 0.015), 2: (0.25, 2.5e3, 0.06)}
VREF_TOL = 5e-3              # VREF within this of its level, or the deck and this table differ
# each case: name, range, the misread (bits flipped in what the fuse reads), the end of its lower
# and of its upper VREF level
VERIFY_CASES = [("fused", 1, 0x00, 33.2e-6, 33.7e-6),
                ("fused", 2, 0x00, 35.7e-6, 36.2e-6),
                ("flip7", 2, 0x80, 37.2e-6, 37.7e-6),
                ("flip7", 1, 0x80, 39.2e-6, 39.7e-6),
                ("flip0", 1, 0x01, 40.7e-6, 41.2e-6),
                ("flip0", 2, 0x01, 43.2e-6, 43.7e-6)]


def logic_level(v, vddd, what="level"):
    """0 or 1 of a VDDD logic level against VDDD / 2; within MARGIN * VDDD of it raises (undecided)."""
    if abs(v - vddd / 2) < MARGIN * vddd:
        raise ValueError(f"{what} is undecided: {v:.3g} V at VDDD {vddd:.3g} V")
    return int(v > vddd / 2)


def verify_verdict(cmp_lo, cmp_hi):
    """The tester's verdict on one case: pass (True) when CMP is 1 with VREF at the window's lower
    edge and 0 at its upper edge (VOUT between them)."""
    return cmp_lo == 1 and cmp_hi == 0


def zt_in_window(zt, rng):
    """(inside, error in %): Zt against its range's target and window (VERIFY_RANGE)."""
    if rng not in VERIFY_RANGE:
        raise ValueError(f"range {rng!r}: 1 or 2")
    _, target, tol = VERIFY_RANGE[rng]
    err = zt / target - 1
    return abs(err) <= tol, err * 100


def verify_figures(tab, path="verify_wave.txt"):
    """The verify bench's figures. In each VREF level's window (its last VERIFY_WINDOW, less
    VERIFY_GUARD at its end): CMP at the window's
    middle (undecided raises) against the truth VOUT > VREF (each averaged over the window), and
    CODE_OUT and D7..D0 there against the fused code with the case's misread applied. Each case's
    verdict (CMP 1 at the lower level and 0 at the upper) against whether its Zt = (VOUT - VCM) /
    100 uA in its upper window lies in its range's window. The pins (TEST, READ, RANGE, the misreads)
    and VREF's level are checked in every window, so a deck whose timeline differs fails."""
    t, vddd, t_done = search_done(tab, path, T_FUSED)
    if t[-1] < VERIFY_CASES[-1][4] - 1e-12:
        raise ValueError(f"{path}: the run ends at {t[-1] * 1e6:.4g} us, before the last window")
    co = [column(tab, f"v(co{k})", path) for k in range(8)]
    dd = [column(tab, f"v(d{k})", path) for k in range(8)]
    fused = decode([value_at(t, c, T_FUSED) for c in co], vddd)
    vout, vref, vcm = (column(tab, f"v({n})", path) for n in ("vout", "vref", "vcm"))
    cmp_ = column(tab, "v(cmp)", path)
    pins = {n: column(tab, f"v({n})", path) for n in ("test", "read", "range", "mr7", "mr0")}

    wrong_dec = wrong_ver = readback = decisions = 0
    margin = math.inf
    settle = 0.0
    figs = []
    for name, rng, flip, end_lo, end_hi in VERIFY_CASES:
        centre = VERIFY_RANGE[rng][0]
        want = {"test": 1, "read": 1, "range": rng - 1, "mr7": int(bool(flip & 0x80)),
                "mr0": int(bool(flip & 0x01))}
        cmps, vouts = [], []
        for sign, end in ((-1, end_lo), (+1, end_hi)):
            w1 = end - VERIFY_GUARD
            w0, mid = w1 - VERIFY_WINDOW, w1 - VERIFY_WINDOW / 2
            at = f"{name} range {rng} at {mid * 1e6:.4g} us"
            for pin, level in want.items():
                if logic_level(value_at(t, pins[pin], mid), vddd, f"{pin.upper()} ({at})") != level:
                    raise ValueError(f"{pin.upper()} is not {level} ({at}): the deck's timeline differs")
            v_out, v_ref, v_cm = (average(t, y, w0, w1) for y in (vout, vref, vcm))
            if abs(v_ref - v_cm - (centre + sign * VERIFY_STEP)) > VREF_TOL:
                raise ValueError(f"VREF is VCM {v_ref - v_cm:+.4f} V ({at}), not "
                                 f"{centre + sign * VERIFY_STEP:+.4f} V: the deck's timeline differs")
            c = logic_level(value_at(t, cmp_, mid), vddd, f"CMP ({at})")
            decisions += 1
            wrong_dec += c != int(v_out > v_ref)
            margin = min(margin, abs(v_out - v_ref))
            want_code = fused ^ flip
            readback += decode([value_at(t, y, mid) for y in co], vddd) != want_code
            readback += decode([value_at(t, y, mid) for y in dd], vddd) != want_code
            cmps.append(c)
            vouts.append(v_out)
        settle = max(settle, abs(vouts[1] - vouts[0]))
        zt = (vouts[1] - v_cm) / VERIFY_I
        inside, err = zt_in_window(zt, rng)
        passed = verify_verdict(*cmps)
        wrong_ver += passed != inside
        figs += [(f"{name}_r{rng}_zt_err_pct", err), (f"{name}_r{rng}_pass", int(passed))]
    return [("fused_code", fused), ("verify_errors", wrong_dec + wrong_ver),
            ("wrong_decisions", wrong_dec), ("wrong_verdicts", wrong_ver), ("decisions", decisions),
            ("readback_errors", readback), ("margin_mv", margin * 1e3),
            ("vout_settle_mv", settle * 1e3)] + figs


def verify(folder):
    return verify_figures(read_table(os.path.join(folder, "verify_wave.txt")))


# ---------------------------------------------------------------------------------------------
# noise: the integrated input-referred noise split into the matrix, the op-amp's input pair,
# the rest of the op-amp, the bias and everything else


def read_raw_point(path):
    """The one point of an ASCII raw file (ngspice `write` of the integrated-noise plot), as
    {name: float}. A missing file, a count that does not match or a non-number raises."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such raw file")
    with open(path) as f:
        lines = f.read().split("\n")
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        i = lines.index("Variables:")
        j = next(k for k, ln in enumerate(lines) if ln.startswith("Values:"))
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    names = []
    for ln in lines[i + 1:j]:
        parts = ln.split("\t")
        if len(parts) < 4:
            raise ValueError(f"{path}: garbled variable line {ln!r}")
        names.append(parts[2])
    tokens = " ".join(lines[j + 1:]).split()
    if len(names) != nvar or len(tokens) != nvar + 1:
        raise ValueError(f"{path}: {len(names)} names and {len(tokens) - 1} values for {nvar}")
    try:
        vals = [float(x) for x in tokens[1:]]
    except ValueError:
        raise ValueError(f"{path}: a value is no number") from None
    return dict(zip(names, vals))


def input_pair(cells_path, cell="opamp"):
    """Instance names (lower case) of the MOS in subcircuit `cell` of a netlist whose gate is on
    one of its first two ports (INP, INN): the op-amp's input pair, found by its terminals, since an
    extracted netlist names and splits devices its own way. Both inputs must have one, or ValueError."""
    if not os.path.isfile(cells_path):
        raise ValueError(f"{cells_path}: no such netlist")
    lines = []
    with open(cells_path) as f:
        for ln in f:
            ln = ln.split("$")[0].rstrip()
            if ln.startswith("+") and lines:
                lines[-1] += " " + ln[1:]
            elif ln and not ln.startswith("*"):
                lines.append(ln)
    ports, names, gates = None, [], set()
    for ln in lines:
        tok = ln.split()
        if tok[0].lower() == ".subckt" and len(tok) > 2 and tok[1].lower() == cell:
            ports = [p.lower() for p in tok[2:] if "=" not in p]
            continue
        if ports is None:
            continue
        if tok[0].lower() == ".ends":
            break
        if tok[0][0].lower() not in "xm":
            continue
        plain = [t for t in tok[1:] if "=" not in t]
        if len(plain) < 5 or "mos" not in plain[-1].lower():
            continue
        gate = plain[1].lower()
        if gate in ports[:2]:
            names.append(tok[0].lower())
            gates.add(gate)
    if ports is None:
        raise ValueError(f"{cells_path}: no subcircuit {cell}")
    if len(ports) < 2 or gates != set(ports[:2]):
        raise ValueError(f"{cells_path}: no MOS gate on each of {cell}'s inputs")
    return names


def noise_part_patterns(pair):
    """The parts and the name patterns of their noise sources; pair: the input pair's instances."""
    import re
    return (("in_matrix_na", r"\.xdut\.xmat\."),
            ("in_pair_na", r"\.xdut\.xoa\.(%s)\." % "|".join(re.escape(n) for n in pair)),
            ("in_opamp_rest_na", r"\.xdut\.xoa\."),
            ("in_bias_na", r"\.xdut\.xbias\."),
            ("in_divider_na", r"\.xdut\.xdiv\."),
            ("in_vcmbuf_na", r"\.xdut\.xbuf\."))


NOISE_PARTS = noise_part_patterns(["xm1", "xm2"])


def noise_parts(point, tol=0.01, parts=NOISE_PARTS):
    """[(part, nA rms)] of the input-referred noise, and the total, from the integrated-noise
    point. Each noise source's own total (inoise_total_DEV, not its sub-parts) goes to the first
    part whose pattern its name matches, else to in_other_na; parts add in power. Their sum must
    equal inoise_total within tol, or ValueError."""
    import re
    total = point.get("i(inoise_total)")
    if total is None or total <= 0:
        raise ValueError("no positive inoise_total")
    src = {n[len("i(inoise_total_"):-1]: v for n, v in point.items()
           if n.startswith("i(inoise_total_") and n.endswith(")")}
    if not src:
        raise ValueError("no noise source is listed: was the noise run given its summary points?")

    def has_parent(n):
        return any(n[k] == "_" and n[:k] in src for k in range(1, len(n)))

    power = {name: 0.0 for name, _ in parts}
    power["in_other_na"] = 0.0
    for n, v in src.items():
        if has_parent(n):
            continue
        for name, pat in parts:
            if re.search(pat, n):
                power[name] += v * v
                break
        else:
            power["in_other_na"] += v * v
    if power["in_matrix_na"] == 0 or power["in_pair_na"] == 0:
        raise ValueError("no noise from the matrix or from the op-amp's input pair")
    s = sum(power.values())
    if abs(math.sqrt(s) / total - 1) > tol:
        raise ValueError(f"the sources add to {math.sqrt(s):.4g} A, the total is {total:.4g} A")
    return [(name, math.sqrt(p) * 1e9) for name, p in power.items()] + [("in_parts_total_na", total * 1e9)]


def noise_bench(folder):
    """Range 1 (files state_c*, noise_c*), then range 2 (state2_c*, noise2_c*); range 2's parts are
    printed as in2_*."""
    parts = noise_part_patterns(input_pair(os.path.join(folder, "cells.spice")))
    out = []
    for rng, tag in ((0, ""), (1, "2")):
        for code in (0, 255):
            out.append(("code", code))
            out.append(("state_gate_err_v", check_state(os.path.join(folder, f"state{tag}_c{code}.txt"), code,
                                                        range_mode=rng)))
            split = noise_parts(read_raw_point(os.path.join(folder, f"noise{tag}_c{code}.raw")), parts=parts)
            out += [(name.replace("in_", f"in{tag}_", 1), value) for name, value in split]
    return out


# ---------------------------------------------------------------------------------------------
# ac: closed-loop bandwidth


def bandwidth(freq, z):
    """(z0_ohm, bw_hz, peaking_db) of a transimpedance Zt(f): z0 = |Zt| at the lowest frequency;
    bw where |Zt| first falls 3 dB below z0 (interpolated in log f and dB); peaking = the highest
    |Zt| over z0, in dB. ValueError if |Zt| never falls 3 dB."""
    if len(freq) != len(z) or len(freq) < 2:
        raise ValueError("Zt needs two or more points")
    if any(freq[i] <= freq[i - 1] or freq[i - 1] <= 0 for i in range(1, len(freq))):
        raise ValueError("frequency does not increase")
    db = [20 * math.log10(abs(x)) for x in z]
    edge = db[0] - 20 * math.log10(math.sqrt(2))
    for i in range(1, len(db)):
        if db[i - 1] >= edge > db[i]:
            a = (db[i - 1] - edge) / (db[i - 1] - db[i])
            lf = math.log10(freq[i - 1]) + a * (math.log10(freq[i]) - math.log10(freq[i - 1]))
            return abs(z[0]), 10 ** lf, max(db) - db[0]
    raise ValueError("|Zt| never falls 3 dB")


def ac_bench(folder):
    """Range 1 (files state_c*, ac_c*: zt_kohm, bw_mhz, peaking_db), then range 2 (state2_c*, ac2_c*:
    zt2_kohm, bw2_mhz, peaking2_db), each at code 0 and 255."""
    out = []
    for rng, tag in ((0, ""), (1, "2")):
        for code in (0, 255):
            out.append(("state_gate_err_v", check_state(os.path.join(folder, f"state{tag}_c{code}.txt"), code,
                                                        range_mode=rng)))
            f, cols = read_complex_table(os.path.join(folder, f"ac{tag}_c{code}.txt"))
            if "zt" not in cols:
                raise ValueError(f"ac{tag}_c{code}.txt: no zt column")
            z0, bw, pk = bandwidth(f, cols["zt"])
            out += [("code", code), (f"zt{tag}_kohm", z0 / 1e3), (f"bw{tag}_mhz", bw / 1e6),
                    (f"peaking{tag}_db", pk)]
    return out


# ---------------------------------------------------------------------------------------------
# overload: ten times full scale for 1 us, then 10 uA (benches/overload.sp), each range a table

OVL_END = 5e-6              # the overload ends: the light starts to fall
OVL_FROM = 4e-6             # the overload starts; excursions are taken from here ...
OVL_TO = 14e-6              # ... to the end of the run
OVL_SETTLED = (13e-6, 14e-6)  # VOUT's settled value: its average here, at 10 uA
OVL_BAND_V = 10e-3          # recovered: VOUT within 10 mV of its settled value
OVL_NODES = ("itest", "its", "ra_t", "rb_t", "cs2", "tg0", "out1")   # nodes with a junction to watch


def node_name(col):
    """'v(xdut.xdiv.ra_t)' -> 'ra_t': the node's own name, for a figure's name."""
    if not (col.startswith("v(") and col.endswith(")")):
        raise ValueError(f"{col!r} is not a node voltage")
    return col[2:-1].split(".")[-1]


def overload_figures(tab, rng, path="overload_r0.txt"):
    """One range's figures: the recovery time in us, S's and IIN's lowest and highest value from 4 us
    to the end in mV from VCM, and each watched node's forward bias in mV (how far it goes below VSS
    or above VDDA; negative: never)."""
    t = column(tab, "time", path)
    if t[0] > OVL_FROM or t[-1] < OVL_SETTLED[1] * (1 - 1e-9):
        raise ValueError(f"{path}: the run covers {t[0] * 1e6:.4g}..{t[-1] * 1e6:.4g} us, not "
                         f"{OVL_FROM * 1e6:.4g}..{OVL_SETTLED[1] * 1e6:.4g} us")
    vout = column(tab, "v(vout)", path)
    settled = average(t, vout, *OVL_SETTLED)
    rec = settle_time(t, vout, OVL_END, OVL_SETTLED[0], settled, OVL_BAND_V)
    vcm, vdda = column(tab, "v(vcm)", path), column(tab, "v(vdda)", path)
    figs = [(f"overload_r{rng}_us", rec * 1e6), (f"vout_settled_r{rng}_v", settled)]
    win = [i for i, x in enumerate(t) if OVL_FROM <= x <= OVL_TO]
    for col, tag in (("v(xdut.s)", "s"), ("v(iin)", "iin")):
        y = column(tab, col, path)
        d = [(y[i] - vcm[i]) * 1e3 for i in win]
        figs += [(f"{tag}_min_r{rng}_mv", min(d)), (f"{tag}_max_r{rng}_mv", max(d))]
    for col in tab:
        if col.startswith("v(") and node_name(col) in OVL_NODES:
            y = tab[col]
            fwd = max(max(-y[i], y[i] - vdda[i]) for i in range(len(t)))
            figs.append((f"fwd_{node_name(col)}_r{rng}_mv", fwd * 1e3))
    missing = set(OVL_NODES) - {node_name(c) for c in tab if c.startswith("v(")}
    if missing:
        raise ValueError(f"{path}: no column for node(s) {', '.join(sorted(missing))}")
    return figs


def overload_bench(folder):
    figs, worst = [], []
    for rng in (0, 1):
        path = os.path.join(folder, f"overload_r{rng}.txt")
        f = overload_figures(read_table(path), rng + 1, path)
        figs += f
        worst.append(f[0][1])
    return figs + [("overload_us", max(worst))]


# ---------------------------------------------------------------------------------------------
# wake: power-down current, the S switch under light, and the wake-up after PD falls (benches/wake.sp)

WAKE_PD = ((0.0, 3e-6), (15e-6, 25e-6))   # PD high: from the operating point, then from running
WAKE_END = 37e-6            # the run's end; PD low from each fall to the next rise or the end
WAKE_EDGE_TOL = 50e-9       # PD's edges seen on the pin within this of the timeline
WAKE_GUARD = 20e-9          # a window read up to this before the edge that ends it
IDD_SPAN = 5e-6             # idd: averaged over the last 5 us of a power-down (all of 1-3 us in the first)
IDD_FROM = 1e-6             # ... and not before 1 us
SETTLED_SPAN = 1e-6         # VOUT's settled value: its average over the last 1 us of an awake window
WAKE_BAND = 0.01            # woken: VOUT within 1 % of its settled value, and staying there
WAKE_MIN_LIGHT_A = 1e-6     # a case with less light is dark: no switch resistance from it
WAKE_R_SPAN = (7e3, 15e3)   # a running TIA: VOUT - VCM = light x Zt with Zt in this span (a quarter in range 2)


def pd_edges(t, pd, vddd):
    """Times at which PD crosses VDDD / 2 (interpolated), with +1 rising and -1 falling; PD must
    start high. ValueError when it starts low."""
    if pd[0] < vddd / 2:
        raise ValueError("PD starts low: a wake case starts in power-down")
    edges = []
    for i in range(1, len(t)):
        a, b = pd[i - 1] - vddd / 2, pd[i] - vddd / 2
        if (a < 0) != (b < 0):
            edges.append((t[i - 1] + a * (t[i] - t[i - 1]) / (a - b), 1 if b >= 0 else -1))
    return edges


def wake_figures(tab, rng, lit, path="wake_r0_l0.txt"):
    """One case of benches/wake.sp (range rng = 1 or 2, lit or dark). Figures, each tagged r{rng}{d|l}:
    idd_pd_ua, the largest of VDDA's plus VDDD's current averaged late in each power-down (uA);
    wake_us, the longer of the two wake-ups: from PD's fall on the pin until VOUT stays within 1 % of
    its settled value (the average of the awake window's last 1 us), or the whole window (a failing
    figure) when VOUT is not settled there, or not where a running TIA holds it (S within
    VG_TOL_V of VCM, VOUT - VCM within VOUT_DARK_TOL_V dark, within light x WAKE_R_SPAN lit);
    s_min_pd_v, iin_min_pd_v, the lowest S and IIN in power-down, s_min_wake_v and iin_min_wake_v
    while awake; lit: pd_switch_ohm, (VCM - S) / light averaged late in the second power-down; dark:
    ivcm_pd_ua, the VCM pin's current either way (its magnitude), averaged as idd_pd (lit, the light
    is in it)."""
    t = column(tab, "time", path)
    if any(t[i] < t[i - 1] for i in range(1, len(t))):
        raise ValueError(f"{path}: time goes back")
    if t[0] > 0 or t[-1] < WAKE_END * (1 - 1e-9):
        raise ValueError(f"{path}: the run covers {t[0] * 1e6:.4g}..{t[-1] * 1e6:.4g} us, not "
                         f"0..{WAKE_END * 1e6:.4g} us")
    vout, vcm, s = column(tab, "v(vout)", path), column(tab, "v(vcm)", path), column(tab, "v(xdut.s)", path)
    iin, pd = column(tab, "v(iin)", path), column(tab, "v(pd)", path)
    vddd = column(tab, "v(vddd)", path)[0]
    idd = [a + d for a, d in zip(column(tab, "idda", path), column(tab, "iddd", path))]
    light = column(tab, "@ipd[current]", path)
    ivcm = column(tab, "ivcm", path)
    if vddd <= 0.5:
        raise ValueError(f"{path}: VDDD {vddd:.3g} V")
    edges = pd_edges(t, pd, vddd)
    want = [(WAKE_PD[0][1], -1), (WAKE_PD[1][0], 1), (WAKE_PD[1][1], -1)]
    if len(edges) != len(want) or any(e[1] != w[1] or abs(e[0] - w[0]) > WAKE_EDGE_TOL
                                      for e, w in zip(edges, want)):
        raise ValueError(f"{path}: PD's edges at {[(round(e[0] * 1e6, 4), e[1]) for e in edges]} "
                         f"(us, +1 rising), not the timeline's {[(w[0] * 1e6, w[1]) for w in want]}")
    # the windows from the edges seen on the pin, each ending WAKE_GUARD before the edge that ends it
    fall1, rise, fall2 = (e[0] for e in edges)
    pd_win = ((0.0, fall1 - WAKE_GUARD), (rise, fall2 - WAKE_GUARD))
    awake_win = ((fall1, rise - WAKE_GUARD), (fall2, WAKE_END))
    tag = f"r{rng}{'l' if lit else 'd'}"
    idd_pd = max(average(t, idd, max(IDD_FROM, b - IDD_SPAN), b) for _, b in pd_win)
    in_pd = [i for i, x in enumerate(t) if any(a <= x <= b for a, b in pd_win)]
    awake = [i for i, x in enumerate(t) if any(a < x <= b for a, b in awake_win)]
    figs = [(f"idd_pd_{tag}_ua", idd_pd * 1e6)]
    if not lit:
        figs.append((f"ivcm_pd_{tag}_ua", max(abs(average(t, ivcm, max(IDD_FROM, b - IDD_SPAN), b))
                                              for _, b in pd_win) * 1e6))
    wakes = []
    for t0, end in awake_win:
        t1 = end - SETTLED_SPAN
        settled = average(t, vout, t1, end)
        band = WAKE_BAND * abs(settled)
        i_light = average(t, light, t1, end)
        rise_v = settled - average(t, vcm, t1, end)
        share = 0.25 if rng == 2 else 1.0
        alive = abs(average(t, s, t1, end) - average(t, vcm, t1, end)) <= VG_TOL_V and (
            WAKE_R_SPAN[0] * share < rise_v / i_light < WAKE_R_SPAN[1] * share if lit and i_light > 0
            else not lit and abs(rise_v) <= VOUT_DARK_TOL_V)
        if not alive or peak_to_peak(t, vout, t1, end) > band:
            wakes.append(end - t0)
            continue
        try:
            wakes.append(settle_time(t, vout, t0, t1, settled, band))
        except ValueError:
            wakes.append(end - t0)
    figs.append((f"wake_{tag}_us", max(wakes) * 1e6))
    figs += [(f"s_min_pd_{tag}_v", min(s[i] for i in in_pd)), (f"iin_min_pd_{tag}_v", min(iin[i] for i in in_pd)),
             (f"s_min_wake_{tag}_v", min(s[i] for i in awake)), (f"iin_min_wake_{tag}_v", min(iin[i] for i in awake))]
    if lit:
        a, b = pd_win[1][1] - IDD_SPAN, pd_win[1][1]
        i_light = average(t, light, a, b)
        if i_light < WAKE_MIN_LIGHT_A:
            raise ValueError(f"{path}: a lit case with {i_light * 1e6:.3g} uA of light")
        figs.append((f"pd_switch_{tag}_ohm", (average(t, vcm, a, b) - average(t, s, a, b)) / i_light))
    return figs


def wake_bench(folder):
    """The four cases wake_r{0,1}_l{0,1}.txt (range_mode, lit), then the worst of each figure over
    them: idd_pd_ua and wake_us the largest, pd_switch_ohm the largest of the lit cases, and the
    lowest S and IIN in power-down (s_min_pd_v, iin_min_pd_v) and while waking; ivcm_pd_ua the largest
    of the dark cases."""
    figs, worst = [], {}
    pick = {"idd_pd": max, "ivcm_pd": max, "wake": max, "pd_switch": max, "s_min_pd": min, "iin_min_pd": min,
            "s_min_wake": min, "iin_min_wake": min}
    for rm in (0, 1):
        for lit in (0, 1):
            path = os.path.join(folder, f"wake_r{rm}_l{lit}.txt")
            for name, value in wake_figures(read_table(path), rm + 1, lit, path):
                figs.append((name, value))
                worst.setdefault(name.rsplit("_", 2)[0], []).append(value)
    if set(worst) != set(pick):
        raise ValueError(f"the cases gave {sorted(worst)}, not {sorted(pick)}")
    unit = {"idd_pd": "ua", "ivcm_pd": "ua", "wake": "us", "pd_switch": "ohm"}
    return figs + [(f"{k}_{unit.get(k, 'v')}", pick[k](v)) for k, v in worst.items()]


# ---------------------------------------------------------------------------------------------

BENCHES = {"startup": startup, "range": range_bench, "matrix_mc": matrix_mc_bench, "loop": loop_bench, "trim": trim, "verify": verify, "noise": noise_bench, "ac": ac_bench, "overload": overload_bench, "wake": wake_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figs = BENCHES[argv[1]](folder)
    except ValueError as e:
        print(f"measure {argv[1]}: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
