"""Short tests of the benches' own measurements (benches/measure.py): known answers tight enough to
catch a factor of 2 or a swapped sign or edge, both orders where a worst is picked, and missing or
garbled input, which must fail."""
import math
import os

import pytest

from project import load

measure = load("benches/measure.py")

CASES = os.path.join(os.path.dirname(__file__), "cases")


# --- startup -----------------------------------------------------------------------------------

def ramp_case(tau_us=2.0, t_on_us=5.0, n=2001, t_end_us=20.0, forced=True, iref=10e-6, other=None):
    """A supply up from t = 0 (forced) or ramping 0..3.3 V over 1 us; one output that switches on
    at t_on and settles as 1 - exp(-(t - t_on) / tau), the other at its reference throughout."""
    t = [t_end_us * 1e-6 * i / (n - 1) for i in range(n)]
    vdda = [3.3 if forced else min(3.3, 3.3 * x / 1e-6) for x in t]
    ib = [0.0 if x < t_on_us * 1e-6 else iref * (1 - math.exp(-(x - t_on_us * 1e-6) / (tau_us * 1e-6)))
          for x in t]
    ok = [iref] * n if other is None else other
    return t, vdda, ib, ok


def test_settle_known_answer_forced():
    # back within 5 %: t_on + tau * ln(20) = 5 + 2 * 3.0 = 10.99 us
    t, v, ib, ok = ramp_case()
    s = measure.settle_us(t, v, ib, ok, 10e-6, 10e-6, forced=True)
    assert s == pytest.approx(5 + 2 * math.log(20), abs=0.02)


def test_settle_counts_from_90_percent_of_the_ramp():
    # the 1 us ramp reaches 90 % at 0.9 us: the same output settles 0.9 us earlier in the figure
    t, v, ib, ok = ramp_case(forced=False)
    s = measure.settle_us(t, v, ib, ok, 10e-6, 10e-6, forced=False)
    assert s == pytest.approx(5 + 2 * math.log(20) - 0.9, abs=0.02)


def test_settle_worst_output_in_both_orders():
    # ib1 settles at ~11 us, ib2 at ~7 us: the figure is the later one, whichever line it is on
    t, v, slow, _ = ramp_case(tau_us=2.0)
    _, _, fast, _ = ramp_case(tau_us=0.67)
    s12 = measure.settle_us(t, v, slow, fast, 10e-6, 10e-6, forced=True)
    s21 = measure.settle_us(t, v, fast, slow, 10e-6, 10e-6, forced=True)
    assert s12 == pytest.approx(s21) == pytest.approx(5 + 2 * math.log(20), abs=0.02)


def test_settle_zero_when_never_out_of_band():
    t, v, _, ok = ramp_case()
    assert measure.settle_us(t, v, ok, ok, 10e-6, 10e-6, forced=True) == 0.0


def test_dead_bias_fails_with_the_run_length():
    # a bias that never starts: its operating point is the zero-current state, and the output
    # "agrees" with it from t = 0; the floor makes the figure the run's length, 20 us
    t, v, _, _ = ramp_case()
    zero = [1e-12] * len(t)
    assert measure.settle_us(t, v, zero, zero, 1e-12, 1e-12, forced=True) == pytest.approx(20.0)


def test_unsettled_at_the_end_fails_with_the_run_length():
    t, v, ib, ok = ramp_case(t_on_us=19.5)
    assert measure.settle_us(t, v, ok, ib, 10e-6, 10e-6, forced=True) == pytest.approx(20.0)


def test_reversed_current_is_not_settled():
    # a current of the wrong sign is 200 % off its reference, never within the band
    t, v, _, ok = ramp_case()
    neg = [-x for x in ok]
    assert measure.settle_us(t, v, neg, ok, 10e-6, 10e-6, forced=True) == pytest.approx(20.0)


def test_settle_rejects_bad_transients():
    t, v, ib, ok = ramp_case()
    with pytest.raises(ValueError):
        measure.settle_us(t, v[:-1], ib, ok, 10e-6, 10e-6, forced=True)
    with pytest.raises(ValueError):
        measure.settle_us(list(reversed(t)), v, ib, ok, 10e-6, 10e-6, forced=True)
    # a ramp that never reaches 90 % of its end value
    with pytest.raises(ValueError):
        measure.rise_time([0, 1, 2], [0.0, 0.1, 0.2], 0.9)


def test_read_table_case_and_garbled_tables():
    tab = measure.read_table(os.path.join(CASES, "wrdata_ok.txt"))
    assert tab["ib1"] == [0.0, 5e-06, 1e-05]
    for name in ("wrdata_ragged.txt", "wrdata_text.txt", "wrdata_header_only.txt",
                 "wrdata_nan.txt", "no_such_table.txt"):
        with pytest.raises(ValueError):
            measure.read_table(os.path.join(CASES, name))


def test_startup_fails_on_a_missing_case(tmp_path):
    (tmp_path / "startup_ref.txt").write_text(" vdda i1 i2\n 3.3 1e-05 1e-05\n")
    with pytest.raises(ValueError):
        measure.startup(str(tmp_path))


# --- range -------------------------------------------------------------------------------------

def linear_range(r0=13.6e3, lsb=23.0, vcm=1.0):
    r = [r0 - lsb * k for k in range(256)]
    dark = [vcm] * 256
    lit = [vcm + 100e-6 * x for x in r]
    zero = [0.0] * 256
    return r, dark, lit, zero


def figs(pairs):
    return dict(pairs)


def test_range_known_answer():
    r, dark, lit, zero = linear_range()
    f = figs(measure.range_figures(dark, lit, zero, zero, 3.3))
    assert f["r0_kohm"] == pytest.approx(13.6)
    assert f["r255_kohm"] == pytest.approx((13.6e3 - 23 * 255) / 1e3)
    assert f["cover_low_pct"] == pytest.approx((1 - 10 / 13.6) * 100)
    assert f["cover_high_pct"] == pytest.approx((10e3 / (13.6e3 - 23 * 255) - 1) * 100)
    # the largest step of a linear R is the last one: 23 / R(254)
    assert f["step_max_pct"] == pytest.approx(23 / (13.6e3 - 23 * 254) * 100)
    # 13.6 k - 23 k > 10 k up to k = 156
    assert f["code_10k"] == 156
    assert f["clipped_codes"] == 0


def test_range_step_is_the_largest_in_either_direction():
    # one step of +60 Ohm (non-monotonic) and one of -40 Ohm: the +60 Ohm one is the figure
    for up, dn in ((100, 200), (200, 100)):
        r, dark, lit, zero = linear_range()
        lit = list(lit)
        lit[up] += 100e-6 * (23 + 60)          # R(up) - R(up - 1) = +60 Ohm
        lit[dn] -= 100e-6 * (40 - 23)          # R(dn) - R(dn - 1) = -40 Ohm
        f = figs(measure.range_figures(dark, lit, zero, zero, 3.3))
        rk = [(b - a) / 100e-6 for a, b in zip(dark, lit)]
        assert f["step_max_pct"] == pytest.approx(max(abs(rk[up] - rk[up - 1]) / rk[up - 1],
                                                       abs(rk[up + 1] - rk[up]) / rk[up]) * 100)


def test_range_guard_withholds_the_step_figure():
    r, dark, lit, zero = linear_range()
    vg = list(zero)
    vg[40] = 3e-3                                # the summing node moves 3 mV at code 40
    f = figs(measure.range_figures(dark, lit, zero, vg, 3.3))
    assert f["clipped_codes"] == 1 and "step_max_pct" not in f
    # an offset of -2.5 mV that does not move with the current is no clip, in either sign
    for off in (-2.5e-3, 2.5e-3):
        vo = [off] * 256
        f = figs(measure.range_figures(dark, lit, vo, [off + 0.4e-3] * 256, 3.3))
        assert f["clipped_codes"] == 0 and "step_max_pct" in f
    # an op-amp stuck 50 mV off VCM dark at every code is
    f = figs(measure.range_figures(dark, lit, [50e-3] * 256, [50e-3] * 256, 3.3))
    assert f["clipped_codes"] == 256
    # VOUT at code 0 is 2.36 V: above VDDA - 0.25 V with VDDA 2.5 V
    f = figs(measure.range_figures(dark, lit, zero, zero, 2.5))
    assert f["clipped_codes"] > 0 and "step_max_pct" not in f


def test_range_rejects_bad_tables():
    r, dark, lit, zero = linear_range()
    with pytest.raises(ValueError):
        measure.range_figures(dark[:255], lit[:255], zero[:255], zero[:255], 3.3)
    with pytest.raises(ValueError):
        # swapped dark and lit: every transimpedance negative
        measure.range_figures(lit, dark, zero, zero, 3.3)


def test_main_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "startup"]) == 2
    assert measure.main(["measure.py", "nosuchbench"]) == 2


# --- loop --------------------------------------------------------------------------------------

def two_pole(f, a0=1e4, f1=1e3, f2=1e6):
    return a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def exact_ugf_pm(a0=1e4, f1=1e3, f2=1e6):
    lo, hi = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(two_pole(mid, a0, f1, f2)) > 1:
            lo = mid
        else:
            hi = mid
    return lo, 180 - math.degrees(math.atan(lo / f1) + math.atan(lo / f2))


def injections(t, r):
    """Tv and the probe current ip that a loop with T and a source-to-load impedance ratio r gives:
    Tv = T (1 + r) + r, Ti = T (1 + 1/r) + 1/r, ip = -Ti / (1 + Ti)."""
    tv = [x * (1 + r) + r for x in t]
    ti = [x * (1 + 1 / r) + 1 / r for x in t]
    return tv, [-x / (1 + x) for x in ti]


FREQ = [10 ** (1 + k / 200) for k in range(8 * 200 + 1)]


def test_loop_known_two_pole_answer():
    # A0 80 dB, poles at 1 kHz and 1 MHz: ugf about 2.9 MHz, pm about 19 deg (exact by bisection)
    t = [two_pole(f) for f in FREQ]
    ugf, pm = exact_ugf_pm()
    for r in (0.01, 1.0, 30.0):
        tv, ip = injections(t, r)
        a0, u, p = measure.phase_margin(FREQ, measure.loop_gain(tv, ip))
        assert a0 == pytest.approx(80, abs=0.01)
        assert u == pytest.approx(ugf, rel=1e-3)
        assert p == pytest.approx(pm, abs=0.2)


def test_loop_sign_of_the_voltage_ratio_matters():
    # Tv taken without its minus sign: the figure must not come out as the true one
    t = [two_pole(f, f2=30e6) for f in FREQ]
    tv, ip = injections(t, 1.0)
    _, _, p_true = measure.phase_margin(FREQ, measure.loop_gain(tv, ip))
    try:
        _, _, p_bad = measure.phase_margin(FREQ, measure.loop_gain([-x for x in tv], ip))
    except ValueError:
        return
    assert abs(p_bad - p_true) > 10


def test_loop_pm_tracks_the_second_pole():
    # a second pole 10x higher gives much more margin: 10 MHz pole vs 100 MHz pole, same A0 f1
    t_lo = [two_pole(f, a0=1e3, f1=1e4, f2=10e6) for f in FREQ]
    t_hi = [two_pole(f, a0=1e3, f1=1e4, f2=100e6) for f in FREQ]
    _, _, p_lo = measure.phase_margin(FREQ, t_lo)
    _, _, p_hi = measure.phase_margin(FREQ, t_hi)
    assert p_lo == pytest.approx(exact_ugf_pm(1e3, 1e4, 10e6)[1], abs=0.2)
    assert p_hi == pytest.approx(exact_ugf_pm(1e3, 1e4, 100e6)[1], abs=0.2)
    assert p_hi > p_lo + 20


def test_loop_never_crossing_fails():
    with pytest.raises(ValueError):
        measure.phase_margin([1e3, 1e4, 1e5], [100 + 0j, 50 + 0j, 10 + 0j])


def test_complex_table_garbled(tmp_path):
    good = tmp_path / "g.txt"
    good.write_text(" frequency tv tv\n 1e3 1 0\n 1e4 0.5 -0.5\n")
    f, cols = measure.read_complex_table(str(good))
    assert f == [1e3, 1e4] and cols["tv"][1] == complex(0.5, -0.5)
    for text in (" frequency tv\n 1e3 1\n 1e4 2\n",            # a real column where a pair is due
                 " frequency tv tv\n 1e3 1 0\n 1e4 x 0\n",      # no number
                 " frequency tv tv\n 1e3 1 0\n"):               # one row only
        bad = tmp_path / "b.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            measure.read_complex_table(str(bad))
    with pytest.raises(ValueError):
        measure.loop_bench(str(tmp_path))                        # the case tables are missing


# --- trim --------------------------------------------------------------------------------------

def trim_table(code=157, coden=None, t_done=32.5e-6, v_dark=1.0, v_lit=2.0, vddd=1.2, v_lit_run=None):
    """A trim run as the deck writes it: DONE at t_done, CODE_OUT = code from DONE on, the fused
    code on D from 36 us, VOUT v_dark to 39 us then v_lit (a 50 ns edge); from 46 us (clock
    running) v_lit_run, and v_dark again from 49 us."""
    coden = code if coden is None else coden
    v_lit_run = v_lit if v_lit_run is None else v_lit_run
    t = [i * 20e-9 for i in range(52 * 50 + 1)]
    tab = {"time": t, "v(vddd)": [vddd] * len(t),
           "v(done)": [vddd if x >= t_done else 0.0 for x in t]}
    # the search on D: trial k set at 9.5 + 3 (7 - k) us, kept if the final code has bit k
    def d_code(x):
        if x >= 35e-6:
            return coden
        c = 0
        for k in range(7, -1, -1):
            t0 = (9.5 + 3 * (7 - k)) * 1e-6
            if x < t0:
                return c
            if x < t0 + 3e-6:
                return c | (1 << k)
            c |= code & (1 << k)
        return c
    dc = [d_code(x) for x in t]
    for k in range(8):
        tab[f"v(co{k})"] = [vddd * ((code >> k) & 1) if x >= t_done else 0.0 for x in t]
        tab[f"v(d{k})"] = [vddd * ((c >> k) & 1) for c in dc]
    tab["v(vout)"] = [v_dark if x < 39e-6 or x > 49e-6 else v_lit_run if x > 46e-6 else
                      v_lit if x > 39.05e-6 else v_dark + (v_lit - v_dark) * (x - 39e-6) / 50e-9
                      for x in t]
    tab["v(vref)"] = [2.0] * len(t)
    return tab


def test_trim_known_answer():
    f = dict(measure.trim_figures(trim_table(v_lit=2.0002)))
    assert f["code"] == 157 and f["code_normal"] == 157
    assert f["zt_ohm"] == pytest.approx(10002, abs=0.01)
    assert f["zt_err_pct"] == pytest.approx(0.02, abs=1e-4)
    assert f["done_us"] == pytest.approx(32.5, abs=0.03)
    # a Zt of 5 kOhm (half) reads -50 %, and a VOUT that falls reads negative
    assert dict(measure.trim_figures(trim_table(v_lit=1.5)))["zt_err_pct"] == pytest.approx(-50)
    assert dict(measure.trim_figures(trim_table(v_lit=0.5)))["zt_err_pct"] == pytest.approx(-150)


def test_trim_decision_settling():
    assert dict(measure.trim_figures(trim_table()))["decision_settle_mv"] == pytest.approx(0)
    # VOUT 3 mV away from its settled value at the decision of the bit-4 trial (set at 18.5 us)
    tab = trim_table()
    tab["v(vout)"] = [v + (3e-3 if 18.6e-6 < x < 19.6e-6 else 0) for x, v in zip(tab["time"], tab["v(vout)"])]
    assert dict(measure.trim_figures(tab))["decision_settle_mv"] == pytest.approx(3.0, abs=1e-6)
    # a search that made only seven trials fails
    tab = trim_table()
    for k in range(8):
        col = tab[f"v(d{k})"]
        tab[f"v(d{k})"] = [col[i] if x < 30.5e-6 or x >= 35e-6 else col[int(30.4e-6 / 20e-9)]
                           for i, x in enumerate(tab["time"])]
    with pytest.raises(ValueError):
        measure.trim_figures(tab)


def test_trim_clock_shift():
    # the chord with the clock running 1 % larger, then 1 % smaller: +1 % and -1 %
    up = dict(measure.trim_figures(trim_table(v_lit=2.0, v_lit_run=2.01)))
    dn = dict(measure.trim_figures(trim_table(v_lit=2.0, v_lit_run=1.99)))
    assert up["clock_shift_pct"] == pytest.approx(1.0, abs=1e-6)
    assert dn["clock_shift_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert up["zt_clock_running_ohm"] == pytest.approx(10100, abs=0.01)
    assert up["code_clock_running"] == 157


def test_trim_bit_order_and_two_codes():
    # bit 0 alone is code 1 and bit 7 alone 128; the tester's and the fused code are read apart
    f = dict(measure.trim_figures(trim_table(code=1, coden=128)))
    assert (f["code"], f["code_normal"]) == (1, 128)
    f = dict(measure.trim_figures(trim_table(code=128, coden=1)))
    assert (f["code"], f["code_normal"]) == (128, 1)


def test_trim_fails_without_done_or_with_undecided_bits():
    with pytest.raises(ValueError):
        measure.trim_figures(trim_table(t_done=50e-6))      # DONE never rose in the run
    with pytest.raises(ValueError):
        measure.trim_figures(trim_table(t_done=34.5e-6))    # DONE after the tester read the code
    tab = trim_table()
    tab["v(co3)"] = [0.6] * len(tab["time"])                 # a bit at VDDD / 2
    with pytest.raises(ValueError):
        measure.trim_figures(tab)
    tab = trim_table()
    del tab["v(vout)"]
    with pytest.raises(ValueError):
        measure.trim_figures(tab)


def test_average_known_answer():
    t = [0.0, 1.0, 2.0, 3.0]
    y = [0.0, 1.0, 2.0, 3.0]
    assert measure.average(t, y, 0.5, 2.5) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        measure.average(t, y, 2.0, 1.0)
    with pytest.raises(ValueError):
        measure.value_at(t, y, 4.0)


# --- noise -------------------------------------------------------------------------------------

def noise_point(mat=4e-9, pair=3e-9, rest=2e-9, bias=1e-9, other=0.5e-9):
    """An integrated-noise point: each source's own total, some with sub-parts (which must not be
    counted twice), and the total that they add to in power."""
    p = {"i(inoise_total_n.xdut.xmat.xrn7h.nr1)": mat * math.sqrt(0.5),
         "i(inoise_total_n.xdut.xmat.xrn7h.nr1_body thermal noise)": mat * 0.7,
         "i(inoise_total_n.xdut.xmat.xmn7.nsg13_hv_nmos)": mat * math.sqrt(0.5),
         "i(inoise_total_n.xdut.xoa.xm1.nsg13_hv_pmos)": pair * math.sqrt(0.5),
         "i(inoise_total_n.xdut.xoa.xm1.nsg13_hv_pmos_flicker)": pair * 0.6,
         "i(inoise_total_n.xdut.xoa.xm2.nsg13_hv_pmos)": pair * math.sqrt(0.5),
         "i(inoise_total_n.xdut.xoa.xm3.nsg13_hv_nmos)": rest,
         "i(inoise_total_n.xdut.xbias.xr.nr1)": bias,
         "v(onoise_total_r.xdut.xcf.r1_thermal)": 1.0,
         "i(inoise_total_r.xdut.xcf.r1_thermal)": other}
    p["i(inoise_total)"] = math.sqrt(mat ** 2 + pair ** 2 + rest ** 2 + bias ** 2 + other ** 2)
    return p


def test_noise_parts_known_answer():
    f = dict(measure.noise_parts(noise_point()))
    assert f["in_matrix_na"] == pytest.approx(4.0)
    assert f["in_pair_na"] == pytest.approx(3.0)
    assert f["in_opamp_rest_na"] == pytest.approx(2.0)
    assert f["in_bias_na"] == pytest.approx(1.0)
    assert f["in_other_na"] == pytest.approx(0.5)
    assert f["in_parts_total_na"] == pytest.approx(math.sqrt(16 + 9 + 4 + 1 + 0.25))


def test_noise_parts_unequal_values_either_way():
    f = dict(measure.noise_parts(noise_point(mat=1e-9, pair=4e-9)))
    assert (f["in_matrix_na"], f["in_pair_na"]) == (pytest.approx(1.0), pytest.approx(4.0))


def test_noise_parts_must_add_up_and_name_their_devices():
    p = noise_point()
    p["i(inoise_total)"] *= 2                        # a total twice the sources' sum
    with pytest.raises(ValueError):
        measure.noise_parts(p)
    p = {k: v for k, v in noise_point().items() if ".xoa.xm1." not in k and ".xoa.xm2." not in k}
    with pytest.raises(ValueError):                  # no input pair found under its names
        measure.noise_parts(p)
    with pytest.raises(ValueError):                  # a run without summary points
        measure.noise_parts({"i(inoise_total)": 1e-9})


def test_raw_point_garbled(tmp_path):
    good = ("Title: t\nPlotname: Integrated Noise\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
            "\t0\ti(inoise_total)\tcurrent\n\t1\ti(inoise_total_r.r1)\tcurrent\nValues:\n"
            "0\t1.0e-09\n\t1.0e-09\n")
    (tmp_path / "ok.raw").write_text(good)
    assert measure.read_raw_point(str(tmp_path / "ok.raw"))["i(inoise_total)"] == 1e-9
    (tmp_path / "short.raw").write_text(good.rsplit("\t1.0e-09\n", 1)[0] + "\n")
    (tmp_path / "text.raw").write_text(good.replace("\t1.0e-09\n", "\tabc\n"))
    (tmp_path / "noraw.raw").write_text("hello\n")
    for name in ("short.raw", "text.raw", "noraw.raw", "missing.raw"):
        with pytest.raises(ValueError):
            measure.read_raw_point(str(tmp_path / name))


# --- ac ----------------------------------------------------------------------------------------

def test_bandwidth_known_answers():
    # one pole at 12 MHz on 10 kOhm: bw 12 MHz, no peaking
    z = [10e3 / (1 + 1j * f / 12e6) for f in FREQ]
    z0, bw, pk = measure.bandwidth(FREQ, z)
    assert z0 == pytest.approx(10e3, rel=1e-6)
    assert bw == pytest.approx(12e6, rel=2e-3)
    assert pk == pytest.approx(0, abs=1e-6)
    # two poles with Q = 1 at 10 MHz: |H| peaks by 1.25 dB; -3 dB at 12.72 MHz
    w0 = 10e6
    z = [1 / (1 - (f / w0) ** 2 + 1j * f / w0) for f in FREQ]
    _, bw, pk = measure.bandwidth(FREQ, z)
    assert pk == pytest.approx(1.249, abs=0.01)
    assert bw == pytest.approx(12.72e6, rel=3e-3)


def test_bandwidth_garbled():
    with pytest.raises(ValueError):
        measure.bandwidth([1e3, 1e4], [1 + 0j, 0.9 + 0j])          # never 3 dB down
    with pytest.raises(ValueError):
        measure.bandwidth([1e4, 1e3], [1 + 0j, 0.1 + 0j])          # frequency falls
    with pytest.raises(ValueError):
        measure.ac_bench("/nonexistent")


# --- trim_vref (R5) ----------------------------------------------------------------------------

trim_vref = load("benches/trim_vref.py")


def test_last_decision_and_offset():
    tab = trim_table(v_dark=1.9987)
    vout, vref = measure.last_decision(tab)
    assert (vout, vref) == (pytest.approx(1.9987), pytest.approx(2.0))
    # VOUT - VREF = -1.3 mV now; to make it +0.5 mV, VREF moves down by 1.8 mV, and to -0.5 mV by 0.8
    assert trim_vref.vref_offset(vout, vref, 0.5e-3) == pytest.approx(-1.8e-3)
    assert trim_vref.vref_offset(vout, vref, -0.5e-3) == pytest.approx(-0.8e-3)
    assert trim_vref.vref_offset(vout, vref, 0.0, ofs_now=1e-3) == pytest.approx(-0.3e-3)


def test_with_offset_needs_its_line():
    assert ".param vref_ofs = -0.0018" in trim_vref.with_offset(".param vref_ofs = 0\nX\n", -1.8e-3)
    with pytest.raises(ValueError):
        trim_vref.with_offset("no such line\n", 1e-3)


def test_current_shift_known_answer_and_worst():
    r, dark, lit, zero = linear_range()
    half = [1.0 + 50e-6 * x for x in r]
    assert measure.current_shift_pct(dark, lit, half) == pytest.approx(0, abs=1e-9)
    # code 30 reads 1 % low at 100 uA (clipping), code 70 0.5 % high: 1 % either way round
    for a, b in ((30, 70), (70, 30)):
        lit2 = list(lit)
        lit2[a] = 1.0 + 100e-6 * r[a] * 0.99
        lit2[b] = 1.0 + 100e-6 * r[b] * 1.005
        assert measure.current_shift_pct(dark, lit2, half) == pytest.approx(1.0, abs=1e-6)
    # a code past 100 is not counted
    lit3 = list(lit)
    lit3[200] = 1.0 + 100e-6 * r[200] * 0.9
    assert measure.current_shift_pct(dark, lit3, half) == pytest.approx(0, abs=1e-9)
    with pytest.raises(ValueError):
        measure.current_shift_pct(dark, dark, half)


# --- range from the counting transient ----------------------------------------------------------

def counting_wave(r, tcode=measure.TCODE, dt=5e-9, slow_code=None, tau=15e-9):
    """VOUT of the counting transient: code k in [k T, (k+1) T), 0 / 50 / 100 uA for T/3 each, VOUT = 1 V + I R(k), settling with tau (a 1.36 V step to
    1 uV in 14 tau, 210 ns); slow_code settles with 1 us instead."""
    n = int(round(256 * tcode / dt))
    t = [i * dt for i in range(n + 1)]
    vout, prev, last = [], 1.0, 0.0
    for x in t:
        k = min(int(x / tcode), 255)
        ph = min(int((x - k * tcode) / (tcode / 3)), 2)
        target = 1.0 + 50e-6 * ph * r[k]
        tc = 1e-6 if k == slow_code else tau
        prev = target + (prev - target) * math.exp(-(x - last) / tc)
        last = x
        vout.append(prev)
    return t, vout


def test_range_from_wave_known_answer():
    r = [13.6e3 - 23 * k for k in range(256)]
    t, v = counting_wave(r)
    vd, vh, vl, gd, gl, uns, uns_half = measure.range_from_wave(t, v, [0.0] * len(t))
    assert uns == 0 and uns_half == 0
    rk = [(b - a) / 100e-6 for a, b in zip(vd, vl)]
    assert rk[0] == pytest.approx(13.6e3, rel=1e-5) and rk[200] == pytest.approx(13.6e3 - 4600, rel=1e-5)
    assert measure.current_shift_pct(vd, vl, vh) == pytest.approx(0, abs=1e-3)


def test_range_from_wave_flags_an_unsettled_code():
    r = [13.6e3 - 23 * k for k in range(256)]
    t, v = counting_wave(r, slow_code=77)
    out = measure.range_from_wave(t, v, [0.0] * len(t))
    assert out[5] == 1 and out[6] == 1
    with pytest.raises(ValueError):                 # a run of 255 code periods
        measure.range_from_wave(t[: int(len(t) * 255 / 256)], v, [0.0] * len(t))


def write_matrix_table(path, r, codes=None):
    codes = list(range(256)) if codes is None else codes
    with open(path, "w") as f:
        f.write(" v-sweep r_ohm\n")
        f.writelines(f" {c:.10e} {x:.10e}\n" for c, x in zip(codes, r))


def test_matrix_mc_step_known_answer(tmp_path):
    # an even 22 Ohm step, and 52 Ohm at the MSB carry 127 -> 128
    r = [13.4e3 - 22 * k for k in range(256)]
    for k in range(128, 256):
        r[k] -= 30
    write_matrix_table(tmp_path / "matrix_mc.txt", r)
    figs = dict(measure.matrix_mc_bench(str(tmp_path)))
    assert figs["step_max_pct"] == pytest.approx(52 / (13.4e3 - 22 * 127) * 100, rel=1e-9)
    assert figs["step_max_code"] == 127
    assert figs["r0_kohm"] == pytest.approx(13.4) and figs["r255_kohm"] == pytest.approx((13.4e3 - 22 * 255 - 30) / 1e3)


def ramp_with_steps(steps):
    """R(k) = 13.4 kOhm - 22 Ohm a code, with R(k+1) - R(k) = d Ohm at each k of steps {k: d}."""
    r = [13.4e3]
    for k in range(255):
        r.append(r[-1] + steps.get(k, -22.0))
    return r


def test_matrix_mc_step_is_a_magnitude_in_both_orders(tmp_path):
    # a non-monotonic carry (R rises 40 Ohm) and a 25 Ohm fall: the rise is the worst, first or last
    for rise_at, fall_at in ((63, 199), (199, 63)):
        r = ramp_with_steps({rise_at: +40.0, fall_at: -25.0})
        write_matrix_table(tmp_path / "matrix_mc.txt", r)
        figs = dict(measure.matrix_mc_bench(str(tmp_path)))
        assert figs["step_max_code"] == rise_at
        assert figs["step_max_pct"] == pytest.approx(40 / r[rise_at] * 100, rel=1e-9)
    # and a 60 Ohm fall outweighs the 40 Ohm rise, in either order
    for rise_at, fall_at in ((63, 199), (199, 63)):
        r = ramp_with_steps({rise_at: +40.0, fall_at: -60.0})
        write_matrix_table(tmp_path / "matrix_mc.txt", r)
        assert dict(measure.matrix_mc_bench(str(tmp_path)))["step_max_code"] == fall_at


def test_matrix_mc_rejects_bad_tables(tmp_path):
    r = [13.4e3 - 22 * k for k in range(256)]
    with pytest.raises(ValueError):                 # no table
        measure.matrix_mc_bench(str(tmp_path))
    write_matrix_table(tmp_path / "matrix_mc.txt", r[:255])
    with pytest.raises(ValueError):                 # 255 codes
        measure.matrix_mc_bench(str(tmp_path))
    write_matrix_table(tmp_path / "matrix_mc.txt", r, codes=[k + (k == 100) for k in range(256)])
    with pytest.raises(ValueError):                 # a code out of order
        measure.matrix_mc_bench(str(tmp_path))
    bad = list(r)
    bad[10] = -5.0
    write_matrix_table(tmp_path / "matrix_mc.txt", bad)
    with pytest.raises(ValueError):                 # a negative resistance
        measure.matrix_mc_bench(str(tmp_path))
    with open(tmp_path / "matrix_mc.txt", "w") as f:
        f.write(" v-sweep r_ohm\n 0 13400\n 1 garbled\n")
    with pytest.raises(ValueError):
        measure.matrix_mc_bench(str(tmp_path))


def test_range_bench_accepts_repeated_times_and_rejects_going_back(tmp_path):
    r = [13.6e3 - 23 * k for k in range(256)]
    t, v = counting_wave(r)
    rows = [(x, y) for x, y in zip(t, v)]
    rows.insert(1000, rows[1000])                   # a time stamp printed twice
    with open(tmp_path / "range_wave.txt", "w") as f:
        f.write(" time vout vg vdda_v\n")
        f.writelines(f" {x:.10e} {y:.10e} 0 3.3\n" for x, y in rows)
    figs = dict(measure.range_bench(str(tmp_path)))
    assert figs["step_max_pct"] == pytest.approx(23 / (13.6e3 - 23 * 254) * 100, rel=1e-3)
    rows[2000], rows[2001] = rows[2001], rows[2000]  # time going back
    with open(tmp_path / "range_wave.txt", "w") as f:
        f.write(" time vout vg vdda_v\n")
        f.writelines(f" {x:.10e} {y:.10e} 0 3.3\n" for x, y in rows)
    with pytest.raises(ValueError):
        measure.range_bench(str(tmp_path))


# check_state: the operating point a linearising bench (ac, loop, noise) runs about

def _state_table(tmp_path, code, test_mode=False, vdda=3.3, vout=1.0, s=1.0, offsets=None, range_mode=0):
    names, vals = [], []
    for k in range(7, -1, -1):
        bit = (code >> k) & 1
        names += [f"v(xdut.g{k})", f"v(xdut.g{k}b)"]
        vals += [vdda if bit else 0.0, 0.0 if bit else vdda]
    names += ["v(xdut.ten)", "v(xdut.tenb)", "v(xdut.rg)", "v(xdut.rgb)", "v(VDDA)", "v(xdut.s)", "v(VCM)",
              "v(VOUT)"]
    vals += [vdda if test_mode else 0.0, 0.0 if test_mode else vdda, vdda if range_mode else 0.0,
             0.0 if range_mode else vdda, vdda, s, 1.0, vout]
    for node, dv in (offsets or {}).items():
        vals[names.index(node)] += dv
    path = tmp_path / "state.txt"
    path.write_text(" ".join(["vdda_src"] + names) + "\n" + " ".join("%.9e" % x for x in [vdda] + vals) + "\n")
    return str(path)


def test_state_right_code_gives_largest_gate_error(tmp_path):
    # code 0xA5: bit 0 set, bit 1 clear; g0 0.03 V below VDDA and g1b 0.07 V below it, in both orders
    p = _state_table(tmp_path, 0xA5, offsets={"v(xdut.g0)": -0.03, "v(xdut.g1b)": -0.07})
    assert measure.check_state(p, 0xA5) == pytest.approx(0.07, abs=1e-9)
    p = _state_table(tmp_path, 0xA5, offsets={"v(xdut.g0)": -0.07, "v(xdut.g1b)": -0.03})
    assert measure.check_state(p, 0xA5) == pytest.approx(0.07, abs=1e-9)


def test_state_wrong_bit_or_swapped_gates_fail(tmp_path):
    # the table holds code 0xA5; checked as 0xA4 (bit 0 differs) it must fail
    p = _state_table(tmp_path, 0xA5)
    with pytest.raises(ValueError, match="xdut.g0"):
        measure.check_state(p, 0xA4)
    # an unresolved latch: g3 half way
    p = _state_table(tmp_path, 0, offsets={"v(xdut.g3)": 1.65})
    with pytest.raises(ValueError, match="xdut.g3"):
        measure.check_state(p, 0)
    # test mode expected, normal mode found
    p = _state_table(tmp_path, 128, vout=2.04)
    with pytest.raises(ValueError, match="xdut.ten"):
        measure.check_state(p, 128, test_mode=True, i_test=100e-6)


def test_state_summing_node_and_vout(tmp_path):
    assert measure.check_state(_state_table(tmp_path, 128, test_mode=True, vout=2.04), 128,
                               test_mode=True, i_test=100e-6) < 1e-9
    with pytest.raises(ValueError, match="dark VOUT"):
        measure.check_state(_state_table(tmp_path, 128, vout=2.04), 128)
    with pytest.raises(ValueError, match="test mode"):
        measure.check_state(_state_table(tmp_path, 128, test_mode=True, vout=1.0), 128,
                            test_mode=True, i_test=100e-6)
    with pytest.raises(ValueError, match="summing node"):
        measure.check_state(_state_table(tmp_path, 0, s=1.03), 0)


def test_state_range(tmp_path):
    # range 2 found where range 1 is expected, and the other way round, must fail on RG
    p = _state_table(tmp_path, 17, range_mode=1)
    assert measure.check_state(p, 17, range_mode=1) < 1e-9
    with pytest.raises(ValueError, match="xdut.rg"):
        measure.check_state(p, 17)
    p = _state_table(tmp_path, 17)
    with pytest.raises(ValueError, match="xdut.rg"):
        measure.check_state(p, 17, range_mode=1)
    with pytest.raises(ValueError, match="range_mode"):
        measure.check_state(p, 17, range_mode=2)
    # test mode in range 2: 100 uA over a quarter of 7..15 kOhm, 0.175..0.375 V above VCM
    p = _state_table(tmp_path, 128, test_mode=True, vout=1.25, range_mode=1)
    assert measure.check_state(p, 128, test_mode=True, i_test=100e-6, range_mode=1) < 1e-9
    p = _state_table(tmp_path, 128, test_mode=True, vout=2.0, range_mode=1)
    with pytest.raises(ValueError, match="test mode"):
        measure.check_state(p, 128, test_mode=True, i_test=100e-6, range_mode=1)


def test_state_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        measure.check_state(str(tmp_path / "none.txt"), 0)
    p = tmp_path / "short.txt"
    p.write_text("v(xdut.g0) v(VDDA)\n0 3.3\n")
    with pytest.raises(ValueError, match="no value"):
        measure.check_state(str(p), 0)
    p.write_text("v(xdut.g0) v(VDDA)\n0 3.3\n0 3.3\n")
    with pytest.raises(ValueError, match="rows"):
        measure.check_state(str(p), 0)


def test_input_pair_found_by_terminals():
    # renamed, split devices: the pair is every MOS whose gate is on INP or INN, dummies not
    names = measure.input_pair(os.path.join(CASES, "opamp_renamed.spice"))
    assert sorted(names) == ["x0", "x1", "x2"]
    parts = measure.noise_part_patterns(names)
    p = {k.replace(".xoa.xm1.", ".xoa.x0.").replace(".xoa.xm2.", ".xoa.x2.").replace(".xoa.xm3.", ".xoa.x4."): v
         for k, v in noise_point().items()}
    f = dict(measure.noise_parts(p, parts=parts))
    assert f["in_pair_na"] == pytest.approx(3.0)
    assert f["in_opamp_rest_na"] == pytest.approx(2.0)
    # the schematic's names no longer match: no pair noise, which must fail
    with pytest.raises(ValueError):
        measure.noise_parts(p)


def test_input_pair_missing_or_one_sided(tmp_path):
    with pytest.raises(ValueError):
        measure.input_pair(str(tmp_path / "none.spice"))
    with pytest.raises(ValueError):
        measure.input_pair(os.path.join(CASES, "opamp_renamed.spice"), cell="nocell")
    one = tmp_path / "one.spice"
    one.write_text(".subckt opamp INP INN OUT IB VDDA VSS\nX0 d1 INN tail tail sg13_hv_pmos w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError, match="each"):
        measure.input_pair(str(one))


# --- range 2 and overload ----------------------------------------------------------------------

def test_settle_time_known_answer_from_t0():
    # flat at 1 V to 0.2, then e^-(t - 0.2)/0.1 towards 0: within 0.01 from 0.2 + 0.1 ln 100
    t = [k * 0.01 for k in range(201)]
    y = [1.0 if x < 0.2 else math.exp(-(x - 0.2) / 0.1) for x in t]
    s = measure.settle_time(t, y, 0.2, 1.5, 0.0, 0.01)
    assert s == pytest.approx(0.1 * math.log(100), abs=0.011)      # the last sample out, one step early
    assert measure.settle_time(t, [0.0] * len(t), 0.2, 1.5, 0.0, 0.01) == 0.0


def test_settle_time_last_excursion_in_both_orders_and_edges():
    # out of band at 0.5 and 0.8 (one of them below final), the later one counts whatever its size;
    # excursions before t0 and after t1 do not count
    t = [k * 0.01 for k in range(201)]
    for big, small in ((50, 80), (80, 50)):
        y = [0.0] * len(t)
        y[big], y[small] = 0.5, -0.02
        y[10], y[180] = 9.0, 9.0
        assert measure.settle_time(t, y, 0.2, 1.5, 0.0, 0.01) == pytest.approx(0.8 - 0.2)


def test_settle_time_fails_when_out_at_t1_on_its_sample():
    t = [k * 0.01 for k in range(201)]
    with pytest.raises(ValueError):
        measure.settle_time(t, [1.0] * len(t), 0.2, 1.5, 0.0, 0.01)


def test_settle_time_fails_when_out_at_t1_between_samples():
    t = [0.0, 0.3, 0.6, 0.9, 1.2]
    with pytest.raises(ValueError):
        measure.settle_time(t, [1.0] * 5, 0.0, 1.0, 0.0, 0.01)


def test_peak_to_peak_known_answer_and_window():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 5.0, -3.0, 2.0, 10.0]
    # ends interpolated: 2.5 at 0.5 and 6 at 3.5; inside 5, -3, 2
    assert measure.peak_to_peak(t, y, 0.5, 3.5) == pytest.approx(9.0)
    assert measure.peak_to_peak(t, [-v for v in y], 0.5, 3.5) == pytest.approx(9.0)
    assert measure.peak_to_peak(t, y, 1.5, 2.5) == pytest.approx(1.0 - (-3.0))
    for t1, t2 in ((2.0, 2.0), (3.0, 1.0), (3.0, 5.0)):
        with pytest.raises(ValueError):
            measure.peak_to_peak(t, y, t1, t2)


def range2_table(zt2=2500.0, full_err=0.0, tau_up=0.2e-6, tau_down=0.1e-6, ripple=None, v_dark=1.0,
                 v_lit=2.0):
    """trim_table's run extended to 66 us with range 2's phases (benches/trim.sp): 100 uA from 52 us,
    RANGE up at 54 us (VOUT settles to v_dark + 100 uA zt2 with tau_up), dark from 57 us, 600 uA
    (from the chord's line by full_err) from 59 us, 100 uA from 61 us, RANGE down at 63 us (back to
    v_lit with tau_down); ripple {(t1, t2): A} adds +-A on alternate samples inside (t1, t2)."""
    tab = trim_table(v_dark=v_dark, v_lit=v_lit)
    t = [i * 20e-9 for i in range(66 * 50 + 1)]
    n = len(tab["time"])
    for name, col in tab.items():
        if name not in ("time", "v(vout)"):
            tab[name] = col + [col[-1]] * (len(t) - n)
    lit2, full2 = v_dark + 100e-6 * zt2, v_dark + 600e-6 * zt2 * (1 + full_err)

    def ramp(x, t0, a, b):
        return a + (b - a) * min(1.0, (x - t0) / 50e-9)

    def v(x):
        us = x * 1e6
        if us < 54:
            return ramp(x, 52e-6, v_dark, v_lit)
        if us < 57:
            return lit2 + (v_lit - lit2) * math.exp(-(x - 54e-6) / tau_up)
        if us < 59:
            return ramp(x, 57e-6, lit2, v_dark)
        if us < 61:
            return ramp(x, 59e-6, v_dark, full2)
        if us < 63:
            return ramp(x, 61e-6, full2, lit2)
        return v_lit + (lit2 - v_lit) * math.exp(-(x - 63e-6) / tau_down)
    vout = tab["v(vout)"] + [v(x) for x in t[n:]]
    for (t1, t2), a in (ripple or {}).items():
        vout = [y + (a if i % 2 else -a) * (t1 < x < t2) for i, (x, y) in enumerate(zip(t, vout))]
    tab["time"], tab["v(vout)"] = t, vout
    return tab


def test_range2_known_answer():
    f = dict(measure.range2_figures(range2_table(zt2=2450.0, full_err=-0.004)))
    assert f["zt2_ohm"] == pytest.approx(2450.0, abs=0.1)
    assert f["zt2_err_pct"] == pytest.approx(-2.0, abs=0.005)
    assert f["linear2_pct"] == pytest.approx(0.4, abs=0.005)
    # 600 uA above the line reads the same
    assert dict(measure.range2_figures(range2_table(full_err=0.004)))["linear2_pct"] == pytest.approx(0.4, abs=0.005)
    # up: 2.0 V to 1.245 V, to 1 % of range 2's 0.245 V; down: 1.245 V to 2.0 V, to 1 % of range 1's 1 V
    assert f["switch_up_us"] == pytest.approx(0.2 * math.log(0.755 / 0.00245), abs=0.025)
    assert f["switch_down_us"] == pytest.approx(0.1 * math.log(0.755 / 0.01), abs=0.025)
    assert f["ripple2_mv"] == pytest.approx(0.0, abs=0.01)   # the tail of the switch: 2.8 uV


@pytest.mark.parametrize("tau_up, tau_down", [(0.2e-6, 0.1e-6), (0.1e-6, 0.25e-6)])
def test_range2_switch_is_the_later_in_both_orders(tau_up, tau_down):
    f = dict(measure.range2_figures(range2_table(tau_up=tau_up, tau_down=tau_down)))
    up, down = tau_up * 1e6 * math.log(300), tau_down * 1e6 * math.log(75)
    assert f["switch_up_us"] == pytest.approx(up, abs=0.025)
    assert f["switch_down_us"] == pytest.approx(down, abs=0.025)
    assert f["range_switch_us"] == max(f["switch_up_us"], f["switch_down_us"])
    assert f["range_switch_us"] == pytest.approx(max(up, down), abs=0.025)


@pytest.mark.parametrize("big, small", [(measure.DARK2, measure.FULL2), (measure.FULL2, measure.LIT2)])
def test_range2_ripple_is_the_largest_window_in_both_orders(big, small):
    f = dict(measure.range2_figures(range2_table(ripple={big: 0.4e-3, small: 0.15e-3})))
    assert f["ripple2_mv"] == pytest.approx(0.8, abs=0.01)
    # a ripple outside the three windows (dark, before 58.5 us) is not counted
    f = dict(measure.range2_figures(range2_table(ripple={(57.5e-6, 58.4e-6): 1e-3})))
    assert f["ripple2_mv"] == pytest.approx(0.0, abs=0.01)   # the tail of the switch: 2.8 uV


def test_range2_fails_on_short_falling_or_missing():
    with pytest.raises(ValueError):
        measure.range2_figures(trim_table())                 # range 1 only: the run ends at 52 us
    with pytest.raises(ValueError):
        measure.range2_figures(range2_table(zt2=-2500.0))    # VOUT falls with the light
    tab = range2_table()
    del tab["v(vout)"]
    with pytest.raises(ValueError):
        measure.range2_figures(tab)


def test_range2_fails_when_range_2_never_settles():
    with pytest.raises(ValueError):
        measure.range2_figures(range2_table(tau_up=5e-6))


def test_node_name():
    assert measure.node_name("v(xdut.xdiv.ra_t)") == "ra_t"
    assert measure.node_name("v(itest)") == "itest"
    assert measure.node_name("v(xdut.xbuf.out1)") == "out1"
    for bad in ("@ipd[current]", "i(vb)", "v(vout", "time"):
        with pytest.raises(ValueError):
            measure.node_name(bad)


OVL_COLUMNS = ["time", "v(vout)", "v(vcm)", "v(vdda)", "v(iin)", "v(xdut.s)", "v(itest)", "v(xdut.its)",
               "v(xdut.xdiv.ra_t)", "v(xdut.xdiv.rb_t)", "v(xdut.xdiv.cs2)", "v(xdut.xmat.tg0)",
               "v(xdut.xbuf.out1)", "@ipd[current]"]


def overload_table(tau=0.2e-6, tg0=(-0.2, 0.1), t_end=14e-6):
    """One range of benches/overload.sp, 10 ns steps: VOUT 1.1 V, at 3.1 V from 4 to 5 us, then back
    with tau; VCM 1 V; VDDA 3.3 V, 3.25 V in the overload. S: +100 mV at 2 us (before the window),
    -30 mV in the overload, +12 mV at 6-6.5 us; IIN -500 mV in the overload, +20 mV at 7-7.5 us.
    Junction nodes (below VSS or above VDDA in the overload): itest -0.4 V, its -0.35 V, rb_t -0.3 V,
    cs2 -0.05 V, out1 VDDA + 0.2 V; ra_t stays at 1 V; tg0 goes tg0[0] below VSS at 4.5 us and tg0[1]
    above VDDA at 6 us."""
    t = [k / 1e8 for k in range(int(round(t_end * 1e8)) + 1)]
    ovl = [4e-6 <= x < 5e-6 for x in t]
    at = [lambda x, a=a, b=b: a <= x * 1e6 < b for a, b in ((2, 2.01), (6, 6.5), (7, 7.5), (4.5, 4.51))]
    vdda = [3.25 if o else 3.3 for o in ovl]
    tab = {"time": t,
           "v(vout)": [3.1 if o else 1.1 + (2.0 * math.exp(-(x - 5e-6) / tau) if x >= 5e-6 else 0.0)
                       for x, o in zip(t, ovl)],
           "v(vcm)": [1.0] * len(t), "v(vdda)": vdda,
           "v(iin)": [0.5 if o else 1.02 if at[2](x) else 1.0 for x, o in zip(t, ovl)],
           "v(xdut.s)": [0.97 if o else 1.1 if at[0](x) else 1.012 if at[1](x) else 1.0 for x, o in zip(t, ovl)],
           "v(itest)": [-0.4 if o else 4e-4 for o in ovl],
           "v(xdut.its)": [-0.35 if o else 4e-4 for o in ovl],
           "v(xdut.xdiv.ra_t)": [1.0] * len(t),
           "v(xdut.xdiv.rb_t)": [-0.3 if o else 1.0 for o in ovl],
           "v(xdut.xdiv.cs2)": [-0.05 if o else 0.0 for o in ovl],
           "v(xdut.xmat.tg0)": [-tg0[0] if at[3](x) else v + tg0[1] if 6e-6 <= x < 6.01e-6 else 1.0
                                for x, v in zip(t, vdda)],
           "v(xdut.xbuf.out1)": [v + 0.2 if o else v for v, o in zip(vdda, ovl)],
           "@ipd[current]": [1.5e-3 if o else 10e-6 for o in ovl]}
    return tab


def test_overload_known_answer():
    f = dict(measure.overload_figures(overload_table(), 1))
    assert f["overload_r1_us"] == pytest.approx(0.2 * math.log(2.0 / 0.01), abs=0.015)
    assert f["vout_settled_r1_v"] == pytest.approx(1.1, abs=1e-6)
    # from VCM, in mV, from 4 us on: the +100 mV at 2 us is before the window
    assert (f["s_min_r1_mv"], f["s_max_r1_mv"]) == (pytest.approx(-30.0), pytest.approx(12.0))
    assert (f["iin_min_r1_mv"], f["iin_max_r1_mv"]) == (pytest.approx(-500.0), pytest.approx(20.0))
    assert f["fwd_itest_r1_mv"] == pytest.approx(400.0)
    assert f["fwd_its_r1_mv"] == pytest.approx(350.0)
    assert f["fwd_rb_t_r1_mv"] == pytest.approx(300.0)
    assert f["fwd_cs2_r1_mv"] == pytest.approx(50.0)
    assert f["fwd_out1_r1_mv"] == pytest.approx(200.0)        # from VDDA as it is then (3.25 V)
    assert f["fwd_ra_t_r1_mv"] == pytest.approx(-1000.0)      # never: 1 V from VSS
    assert dict(measure.overload_figures(overload_table(), 2))["overload_r2_us"] == f["overload_r1_us"]


@pytest.mark.parametrize("below, above", [(0.2, 0.1), (0.1, 0.2)])
def test_overload_forward_bias_either_side(below, above):
    f = dict(measure.overload_figures(overload_table(tg0=(below, above)), 1))
    assert f["fwd_tg0_r1_mv"] == pytest.approx(200.0)


@pytest.mark.parametrize("tau0, tau1", [(0.2e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_overload_bench_worst_range_in_both_orders(tmp_path, tau0, tau1):
    for rng, tau in ((0, tau0), (1, tau1)):
        tab = overload_table(tau=tau)
        with open(tmp_path / f"overload_r{rng}.txt", "w") as f:
            f.write(" " + " ".join(f"{c:<16}" for c in OVL_COLUMNS) + "\n")
            f.writelines(" " + " ".join(f"{tab[c][i]:.10e}" for c in OVL_COLUMNS) + "\n"
                         for i in range(len(tab["time"])))
    f = dict(measure.overload_bench(str(tmp_path)))
    ln200 = math.log(2.0 / 0.01)
    # overload_r0.txt is range 1, overload_r1.txt range 2
    assert f["overload_r1_us"] == pytest.approx(tau0 * 1e6 * ln200, abs=0.015)
    assert f["overload_r2_us"] == pytest.approx(tau1 * 1e6 * ln200, abs=0.015)
    assert f["overload_us"] == max(f["overload_r1_us"], f["overload_r2_us"])
    # a garbled line in range 2's table, then range 2's table missing
    text = (tmp_path / "overload_r1.txt").read_text().splitlines()
    text[100] = text[100].replace("e-", "x-", 1)
    (tmp_path / "overload_r1.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        measure.overload_bench(str(tmp_path))
    os.remove(tmp_path / "overload_r1.txt")
    with pytest.raises(ValueError):
        measure.overload_bench(str(tmp_path))


def test_overload_fails_on_short_run_or_missing_column():
    with pytest.raises(ValueError):
        measure.overload_figures(overload_table(t_end=12e-6), 1)       # ends before the settled window
    late = {c: v[500:] for c, v in overload_table().items()}           # starts at 5 us
    with pytest.raises(ValueError):
        measure.overload_figures(late, 1)
    for col in ("v(xdut.xdiv.cs2)", "v(vcm)", "v(xdut.s)", "v(vout)"):
        tab = overload_table()
        del tab[col]
        with pytest.raises(ValueError):
            measure.overload_figures(tab, 1)
    tab = overload_table()
    tab["v(vout)"] = [1.1 + (0.5 if x > 3e-6 else 0.0) * (1 if i % 2 else -1)
                      for i, x in enumerate(tab["time"])]                # never settles: rings to the end
    with pytest.raises(ValueError):
        measure.overload_figures(tab, 1)


# --- verify ------------------------------------------------------------------------------------

# each case's Zt (Ohm) in the synthetic run: range 1 fused +0.5 % (VOUT - VCM 1.005 V: 10 mV from the
# upper level, the smallest margin), bit 7 misread +28 % in range 1 and -28 % in range 2
VERIFY_ZT = {("fused", 1): 10.05e3, ("fused", 2): 2.51e3, ("flip7", 2): 1.8e3,
             ("flip7", 1): 12.8e3, ("flip0", 1): 10.03e3, ("flip0", 2): 2.512e3}


def verify_table(code=157, zt=None, cmp_wrong=(), co_flip=None, d_flip=None, vcm=1.0, vddd=1.2,
                 t_end=None, lo_shift=None, t_done=32.5e-6):
    """A synthetic verify run on a 10 ns grid: DONE at 32.5 us with `code`, READ from 32.7 us, each
    case's VOUT = VCM + 100 uA * Zt from the end of the case before, VREF at the deck's levels, and an
    ideal comparator (CMP = VOUT > VREF) except in the levels listed in cmp_wrong, (case index,
    0 lower or 1 upper), where it is inverted from 0.1 us into the level to its end. co_flip and
    d_flip: {case index: mask} to show on CODE_OUT or D in place of the case's misread. lo_shift:
    {case index: volts} added to VOUT in that case's lower level only."""
    zt = dict(VERIFY_ZT if zt is None else zt)
    t_end = measure.VERIFY_CASES[-1][4] if t_end is None else t_end
    n = int(round(t_end / 10e-9)) + 1
    t = [i * 10e-9 for i in range(n)]
    cases = measure.VERIFY_CASES
    starts = [measure.T_READ_ON] + [c[4] for c in cases[:-1]]
    tab = {"time": t, "v(vddd)": [vddd] * n, "v(vcm)": [vcm] * n}
    cols = {k: [] for k in ("vout", "vref", "cmp", "test", "read", "range", "mr7", "mr0", "done")}
    codes, dcodes = [], []
    for x in t:
        i = next((j for j, c in enumerate(cases) if starts[j] <= x < c[4] + 1e-15), None)
        if i is None:                                   # the search: VREF at VCM + 1.0 V
            vo, vr, rng, flip = vcm + 1.0, vcm + 1.0, 1, 0
            c = 1
            level = None
        else:
            name, rng, flip, end_lo, end_hi = cases[i]
            level = 0 if x < end_lo else 1
            centre = measure.VERIFY_RANGE[rng][0]
            vr = vcm + centre + (2 * level - 1) * measure.VERIFY_STEP
            vo = vcm + 100e-6 * zt[(name, rng)]
            if lo_shift and i in lo_shift and level == 0:
                vo += lo_shift[i]
            c = int(vo > vr)
            lstart = starts[i] if level == 0 else end_lo
            if (i, level) in cmp_wrong and x >= lstart + 0.1e-6:
                c = 1 - c
        cols["vout"].append(vo)
        cols["vref"].append(vr)
        cols["cmp"].append(vddd * c)
        cols["test"].append(vddd if x > 1.005e-6 else 0.0)
        cols["read"].append(vddd if x > measure.T_READ_ON + 5e-9 else 0.0)
        cols["range"].append(vddd * (rng - 1))
        cols["mr7"].append(vddd * bool(flip & 0x80))
        cols["mr0"].append(vddd * bool(flip & 0x01))
        cols["done"].append(vddd if x >= t_done else 0.0)
        shown = code ^ flip
        if i is not None and co_flip and i in co_flip:
            shown_co = code ^ co_flip[i]
        else:
            shown_co = shown
        if i is not None and d_flip and i in d_flip:
            shown_d = code ^ d_flip[i]
        else:
            shown_d = shown
        codes.append(shown_co if x >= 32.5e-6 else 0)
        dcodes.append(shown_d)
    for k, col in cols.items():
        tab[f"v({k})"] = col
    for k in range(8):
        tab[f"v(co{k})"] = [vddd * ((c >> k) & 1) for c in codes]
        tab[f"v(d{k})"] = [vddd * ((c >> k) & 1) for c in dcodes]
    return tab


def test_verify_known_answer():
    f = dict(measure.verify_figures(verify_table()))
    assert f["fused_code"] == 157
    assert (f["verify_errors"], f["wrong_decisions"], f["wrong_verdicts"]) == (0, 0, 0)
    assert f["decisions"] == 12 and f["readback_errors"] == 0
    assert f["margin_mv"] == pytest.approx(10.0, abs=1e-6)
    assert f["vout_settle_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["fused_r1_zt_err_pct"] == pytest.approx(0.5, abs=1e-6)
    assert f["fused_r2_zt_err_pct"] == pytest.approx(0.4, abs=1e-6)
    assert f["flip7_r1_zt_err_pct"] == pytest.approx(28.0, abs=1e-6)
    assert f["flip7_r2_zt_err_pct"] == pytest.approx(-28.0, abs=1e-6)
    assert f["flip0_r1_zt_err_pct"] == pytest.approx(0.3, abs=1e-6)
    assert (f["fused_r1_pass"], f["flip7_r1_pass"], f["flip7_r2_pass"], f["flip0_r2_pass"]) == (1, 0, 0, 1)


def test_verify_bit_order_of_the_fused_code():
    assert dict(measure.verify_figures(verify_table(code=1)))["fused_code"] == 1
    assert dict(measure.verify_figures(verify_table(code=128)))["fused_code"] == 128


def test_verify_smallest_margin_in_both_orders():
    # 1.5 mV and 4 mV from a level in the first and in the last case, each way round
    a = dict(VERIFY_ZT)
    a[("fused", 1)], a[("flip0", 2)] = 10.19e3, 2.365e3      # 4 mV above the upper, 1.5 mV above the lower
    b = dict(VERIFY_ZT)
    b[("fused", 1)], b[("flip0", 2)] = 10.135e3, 2.31e3      # 1.5 mV below the upper, 4 mV below the lower
    fa = dict(measure.verify_figures(verify_table(zt=a)))
    fb = dict(measure.verify_figures(verify_table(zt=b)))
    assert fa["margin_mv"] == pytest.approx(1.5, abs=1e-6)
    assert fb["margin_mv"] == pytest.approx(1.5, abs=1e-6)
    # and their verdicts: out of the window is a fail (no error), in it a pass
    assert (fa["fused_r1_pass"], fa["flip0_r2_pass"]) == (0, 1)
    assert (fb["fused_r1_pass"], fb["flip0_r2_pass"]) == (1, 0)
    assert fa["verify_errors"] == fb["verify_errors"] == 0


def test_verify_wrong_decision_and_verdict():
    # the fused code's upper range 1 level decided 1: one wrong decision, and its verdict (fail) is
    # wrong for a Zt inside the window
    f = dict(measure.verify_figures(verify_table(cmp_wrong=[(0, 1)])))
    assert (f["wrong_decisions"], f["wrong_verdicts"], f["verify_errors"]) == (1, 1, 2)
    # the lower level of bit 7's range 2 case decided 1 (VOUT 0.18 V is below 0.235 V): a wrong
    # decision, and a wrong pass of a part 28 % off
    f = dict(measure.verify_figures(verify_table(cmp_wrong=[(2, 0), (2, 1)])))
    assert (f["wrong_decisions"], f["wrong_verdicts"]) == (2, 0)   # (0, 1): still a fail
    f = dict(measure.verify_figures(verify_table(cmp_wrong=[(2, 0)])))
    assert (f["wrong_decisions"], f["wrong_verdicts"], f["flip7_r2_pass"]) == (1, 1, 1)


def test_verify_reads_cmp_in_the_window_not_before():
    # CMP wrong for the first 0.1 us of a level only (fused code, range 1, upper level 33.2-33.7
    # us): right in the window, no error
    tab = verify_table()
    t = tab["time"]
    tab["v(cmp)"] = [1.2 - c if 33.2e-6 <= x < 33.3e-6 else c for x, c in zip(t, tab["v(cmp)"])]
    assert dict(measure.verify_figures(tab))["verify_errors"] == 0
    # wrong in the last 0.15 us of the same level: read there (its window 33.48-33.68 us)
    tab = verify_table()
    tab["v(cmp)"] = [1.2 - c if 33.55e-6 <= x <= 33.7e-6 else c for x, c in zip(t, tab["v(cmp)"])]
    assert dict(measure.verify_figures(tab))["wrong_decisions"] == 1


def test_zt_in_window_edges_and_ranges():
    assert measure.zt_in_window(10.149e3, 1) == (True, pytest.approx(1.49))
    assert measure.zt_in_window(10.151e3, 1)[0] is False
    assert measure.zt_in_window(9.851e3, 1)[0] is True
    assert measure.zt_in_window(9.849e3, 1) == (False, pytest.approx(-1.51))
    assert measure.zt_in_window(2.649e3, 2) == (True, pytest.approx(5.96))
    assert measure.zt_in_window(2.351e3, 2)[0] is True
    assert measure.zt_in_window(2.349e3, 2)[0] is False
    assert measure.zt_in_window(10.2e3, 2)[0] is False        # range 1's Zt against range 2's target
    with pytest.raises(ValueError):
        measure.zt_in_window(10e3, 3)


def test_verify_verdict_order():
    assert measure.verify_verdict(1, 0) is True
    assert measure.verify_verdict(0, 1) is False               # the edges swapped
    assert measure.verify_verdict(1, 1) is False
    assert measure.verify_verdict(0, 0) is False


def test_verify_readback_errors():
    # bit 0 misread shown on CODE_OUT as the fused code (misread not seen): two levels of one case
    f = dict(measure.verify_figures(verify_table(co_flip={4: 0x00})))
    assert f["readback_errors"] == 2 and f["verify_errors"] == 0
    # bit 7's misread seen on D as bit 0's (bit order): two levels of each of two cases
    f = dict(measure.verify_figures(verify_table(d_flip={2: 0x01, 3: 0x01})))
    assert f["readback_errors"] == 4
    # both words wrong in the fused case
    f = dict(measure.verify_figures(verify_table(co_flip={0: 0x02}, d_flip={0: 0x02})))
    assert f["readback_errors"] == 4


def test_verify_settle_in_both_orders():
    # VOUT in a case's lower window 3 mV above and in another's 2 mV below its upper window: the
    # larger move, whichever case holds it
    a = dict(measure.verify_figures(verify_table(lo_shift={1: 3e-3, 4: -2e-3})))
    b = dict(measure.verify_figures(verify_table(lo_shift={1: -2e-3, 4: 3e-3})))
    assert a["vout_settle_mv"] == pytest.approx(3.0, abs=1e-6)
    assert b["vout_settle_mv"] == pytest.approx(3.0, abs=1e-6)
    assert dict(measure.verify_figures(verify_table(lo_shift={4: -2e-3})))["vout_settle_mv"] == \
        pytest.approx(2.0, abs=1e-6)


def test_verify_fails_on_missing_or_garbled_input(tmp_path):
    tab = verify_table()
    del tab["v(cmp)"]
    with pytest.raises(ValueError):
        measure.verify_figures(tab)
    tab = verify_table()
    tab["v(cmp)"] = [0.6 if 35.5e-6 < x < 35.7e-6 else c for x, c in zip(tab["time"], tab["v(cmp)"])]
    with pytest.raises(ValueError, match="undecided"):              # CMP at VDDD / 2 in a window
        measure.verify_figures(tab)
    tab = verify_table()
    tab["v(done)"] = [0.0] * len(tab["time"])
    with pytest.raises(ValueError, match="DONE"):
        measure.verify_figures(tab)
    with pytest.raises(ValueError, match="DONE"):                   # DONE after CODE_OUT was read
        measure.verify_figures(verify_table(t_done=32.65e-6))
    with pytest.raises(ValueError, match="ends"):
        measure.verify_figures(verify_table(t_end=43e-6))
    tab = verify_table()
    tab["v(range)"] = [0.0] * len(tab["time"])                     # range 2 never entered
    with pytest.raises(ValueError, match="RANGE"):
        measure.verify_figures(tab)
    tab = verify_table()
    tab["v(vref)"] = [v + (0.75 if 41.2e-6 <= x else 0) for x, v in zip(tab["time"], tab["v(vref)"])]
    with pytest.raises(ValueError, match="VREF"):                   # range 1's level in range 2
        measure.verify_figures(tab)
    tab = verify_table()
    tab["v(co5)"] = [0.6] * len(tab["time"])
    with pytest.raises(ValueError):
        measure.verify_figures(tab)
    with pytest.raises(ValueError):
        measure.verify(str(tmp_path))                               # no table
    (tmp_path / "verify_wave.txt").write_text("time v(vout)\n0 1.0\n1e-6 abc\n")
    with pytest.raises(ValueError):
        measure.verify(str(tmp_path))

# --- wake: power-down current, the S switch, the wake-up (benches/wake.sp) ----------------------

WAKE_COLUMNS = ["time", "v(vout)", "v(vcm)", "v(pd)", "v(vddd)", "v(iin)", "v(xdut.s)", "idda", "iddd",
                "ivcm", "@ipd[current]"]


def wake_table(rng=1, lit=False, taus=(1e-6, 1e-6), idd_pd=(0.2e-6, 0.3e-6), r_sw=100.0, zt=10e3,
               pd=None, t_end=37e-6, vout_end=None, s_end=1.0, ivcm_pd=(0.5e-6, 2e-6)):
    """One case of benches/wake.sp, 10 ns steps. PD (VDDD 1.2 V) high to 3 us and from 15 to 25 us
    (steps between two samples, so each edge is seen 5 ns before the step). Light 150 uA (range 1)
    or 600 uA (range 2) when lit. VCM 1.0 V awake, 0.98 V in a lit power-down. In power-down S is
    r_sw x light below VCM and IIN 50 mV below S, VOUT at VCM; awake, VOUT goes from its start (0.4 V
    dark, 1.0 V lit) to its final value (VCM + 5 mV dark, VCM + light x zt (/4 in range 2) lit) as
    exp(-t / tau), one tau per wake-up, and S dips (1.5 V lit, 0.2 V dark) with 0.1 us.
    idd: idd_pd[0] in the first power-down, in the second 5 uA to 19 us then idd_pd[1]; 1.3 mA awake.
    The VCM pin's current: the light plus ivcm_pd[0] in the first power-down, ivcm_pd[1] in the
    second; the light awake (the op-amp then holds S)."""
    n = int(round(t_end * 1e8)) + 1
    t = [k * 1e-8 for k in range(n)]
    light = (150e-6 * (1 + 3 * (rng == 2))) if lit else 0.0
    final = 1.005 if not lit else 1.0 + light * zt * (0.25 if rng == 2 else 1.0)
    start = 1.0 if lit else 0.4
    tab = {c: [] for c in WAKE_COLUMNS}
    for x in t:
        in_pd = (x < 3e-6 - 1e-12) or (15e-6 - 1e-12 <= x < 25e-6 - 1e-12)
        k = 0 if x < 15e-6 else 1
        tf = (3e-6, 25e-6)[k]
        vcm = 0.98 if in_pd and lit else 1.0
        if in_pd:
            s = vcm - r_sw * light
            vout = vcm
            ia = idd_pd[0] if x < 3e-6 else (5e-6 if x < 19e-6 else idd_pd[1])
            iv = light + ivcm_pd[0 if x < 3e-6 else 1]
        else:
            fin = final if vout_end is None else vout_end
            vout = fin + (start - fin) * math.exp(-(x - tf) / taus[k])
            s = vcm + (s_end - 1.0) - (1.5 if lit else 0.2) * math.exp(-(x - tf) / 0.1e-6)
            ia = 1.3e-3
            iv = light
        row = {"time": x, "v(vout)": vout, "v(vcm)": vcm, "v(pd)": 1.2 if in_pd else 0.0, "v(vddd)": 1.2,
               "v(iin)": s - 0.05 * (light > 0), "v(xdut.s)": s, "idda": ia, "iddd": 0.01e-6,
               "ivcm": iv, "@ipd[current]": light}
        if pd is not None:
            row["v(pd)"] = pd(x)
        for c in WAKE_COLUMNS:
            tab[c].append(row[c])
    return tab


def wake_known(tau, a, band):
    """wake_us of wake_table: the edge seen 5 ns before the step, then tau ln(a / band)."""
    return (0.005e-6 + tau * math.log(a / band)) * 1e6


def test_wake_known_answer_dark():
    f = dict(measure.wake_figures(wake_table(), 1, False))
    assert f["wake_r1d_us"] == pytest.approx(wake_known(1e-6, 0.605, 0.01005), abs=0.02)   # 4.10 us
    # the larger power-down: 0.3 uA late in the second (its 5 uA to 19 us is before the window), + VDDD
    assert f["idd_pd_r1d_ua"] == pytest.approx(0.31, abs=1e-6)
    assert f["ivcm_pd_r1d_ua"] == pytest.approx(2.0, abs=1e-6)
    assert f["s_min_pd_r1d_v"] == pytest.approx(1.0)
    assert f["s_min_wake_r1d_v"] == pytest.approx(0.8, abs=1e-3)
    assert "pd_switch_r1d_ohm" not in f


@pytest.mark.parametrize("rng", [1, 2])
def test_wake_known_answer_lit(rng):
    f = dict(measure.wake_figures(wake_table(rng=rng, lit=True), rng, True))
    light = 150e-6 * (1 + 3 * (rng == 2))
    rise = 1.5                                       # 150 uA x 10 kOhm, 600 uA x 2.5 kOhm
    assert f[f"wake_r{rng}l_us"] == pytest.approx(wake_known(1e-6, rise, 0.025), abs=0.02)   # 4.10 us
    # (VCM - S) / light: a swapped sign or the light taken as 1 A would miss
    assert f[f"pd_switch_r{rng}l_ohm"] == pytest.approx(100.0, rel=1e-6)
    assert f[f"s_min_pd_r{rng}l_v"] == pytest.approx(0.98 - 100 * light, abs=1e-9)
    assert f[f"iin_min_pd_r{rng}l_v"] == pytest.approx(0.98 - 100 * light - 0.05, abs=1e-9)
    assert f[f"s_min_wake_r{rng}l_v"] == pytest.approx(-0.5, abs=2e-3)
    assert f"ivcm_pd_r{rng}l_ua" not in f


@pytest.mark.parametrize("ivcm", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_wake_vcm_current_larger_power_down_in_both_orders(ivcm):
    assert dict(measure.wake_figures(wake_table(ivcm_pd=ivcm), 1, False))["ivcm_pd_r1d_ua"] == \
        pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("taus", [(1.2e-6, 0.5e-6), (0.5e-6, 1.2e-6)])
def test_wake_longer_wake_up_in_both_orders(taus):
    f = dict(measure.wake_figures(wake_table(taus=taus), 1, False))
    assert f["wake_r1d_us"] == pytest.approx(wake_known(1.2e-6, 0.605, 0.01005), abs=0.03)   # 4.9 us


@pytest.mark.parametrize("idd", [(0.8e-6, 0.3e-6), (0.3e-6, 0.8e-6)])
def test_wake_idd_larger_power_down_in_both_orders(idd):
    f = dict(measure.wake_figures(wake_table(idd_pd=idd), 1, False))
    assert f["idd_pd_r1d_ua"] == pytest.approx(0.81, abs=1e-6)


def test_wake_unsettled_or_dead_gives_the_window():
    # VOUT still far from its end at 30 us a tau: not within 1 % at 36 us, so the whole window
    assert dict(measure.wake_figures(wake_table(taus=(1e-6, 30e-6)), 1, False))["wake_r1d_us"] == \
        pytest.approx(12.005, abs=1e-3)
    # settled, but not where a running TIA holds it: the loop dead (S 0.2 V off VCM), VOUT below
    # VCM under light (a swapped sign), VOUT at VCM under light (no gain)
    for kw in ({"s_end": 1.2}, {"lit": True, "vout_end": 0.5}, {"lit": True, "vout_end": 1.0}):
        lit = kw.get("lit", False)
        f = dict(measure.wake_figures(wake_table(**kw), 1, lit))
        assert f[f"wake_r1{'l' if lit else 'd'}_us"] == pytest.approx(12.005, abs=1e-3)


def test_wake_rejects_bad_tables():
    with pytest.raises(ValueError):
        measure.wake_figures(wake_table(t_end=34e-6), 1, False)             # ends in the awake window
    with pytest.raises(ValueError):                                          # PD starts low
        measure.wake_figures(wake_table(pd=lambda x: 0.0 if x < 1e-6 or 3e-6 <= x < 15e-6 or x >= 25e-6 else 1.2),
                             1, False)
    with pytest.raises(ValueError):                                          # PD never rises again
        measure.wake_figures(wake_table(pd=lambda x: 1.2 if x < 3e-6 else 0.0), 1, False)
    with pytest.raises(ValueError):                                          # its second fall 1 us late
        measure.wake_figures(wake_table(pd=lambda x: 1.2 if x < 3e-6 or 15e-6 <= x < 26e-6 else 0.0), 1, False)
    for col in ("v(vout)", "v(xdut.s)", "idda", "iddd", "ivcm", "@ipd[current]", "v(pd)"):
        tab = wake_table()
        del tab[col]
        with pytest.raises(ValueError):
            measure.wake_figures(tab, 1, False)
    with pytest.raises(ValueError):                                          # a lit case without light
        measure.wake_figures(wake_table(), 1, True)


def write_wake(path, tab):
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{c:<16}" for c in WAKE_COLUMNS) + "\n")
        f.writelines(" " + " ".join(f"{tab[c][i]:.10e}" for c in WAKE_COLUMNS) + "\n" for i in range(len(tab["time"])))


@pytest.mark.parametrize("slow", ["wake_r0_l1.txt", "wake_r1_l0.txt"])
def test_wake_bench_worst_case_in_both_orders(tmp_path, slow):
    for rm in (0, 1):
        for lit in (0, 1):
            name = f"wake_r{rm}_l{lit}.txt"
            tau = 1.2e-6 if name == slow else 0.5e-6
            write_wake(tmp_path / name, wake_table(rng=rm + 1, lit=bool(lit), taus=(tau, tau),
                                                   r_sw=300.0 if rm else 100.0,
                                                   idd_pd=(0.2e-6, 0.6e-6 if name == slow else 0.3e-6),
                                                   ivcm_pd=(0.5e-6, 4e-6 if name == "wake_r1_l0.txt" else 2e-6)))
    f = measure.wake_bench(str(tmp_path))
    d = dict(f)
    rise = 1.5 if slow.endswith("l1.txt") else 0.605
    band = 0.025 if slow.endswith("l1.txt") else 0.01005
    assert d["wake_us"] == pytest.approx(wake_known(1.2e-6, rise, band), abs=0.03)
    assert d["idd_pd_ua"] == pytest.approx(0.61, abs=1e-6)
    assert d["pd_switch_ohm"] == pytest.approx(300.0, rel=1e-6)            # range 2's, the larger
    assert d["ivcm_pd_ua"] == pytest.approx(4.0, abs=1e-6)                  # range 2 dark's
    assert d["iin_min_pd_v"] == pytest.approx(0.98 - 300 * 600e-6 - 0.05, abs=1e-9)
    assert d["s_min_pd_v"] == pytest.approx(0.98 - 300 * 600e-6, abs=1e-9)
    assert sum(1 for name, _ in f if name == "wake_us") == 1
    # a garbled line, then a case missing
    text = (tmp_path / "wake_r1_l1.txt").read_text().splitlines()
    text[200] = text[200].replace("e-", "x-", 1)
    (tmp_path / "wake_r1_l1.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        measure.wake_bench(str(tmp_path))
    os.remove(tmp_path / "wake_r1_l1.txt")
    with pytest.raises(ValueError):
        measure.wake_bench(str(tmp_path))


def test_wake_vcm_current_either_way():
    """The VCM pin's current counts by its magnitude: -3 uA out of the IP is larger than 1 uA in."""
    f = dict(measure.wake_figures(wake_table(ivcm_pd=(1e-6, -3e-6)), 1, False))
    assert f["ivcm_pd_r1d_ua"] == pytest.approx(3.0, abs=1e-6)
    f = dict(measure.wake_figures(wake_table(ivcm_pd=(-3e-6, 1e-6)), 1, False))
    assert f["ivcm_pd_r1d_ua"] == pytest.approx(3.0, abs=1e-6)
