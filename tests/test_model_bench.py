"""Short tests of the model bench's measurements (benches/model_bench.py): known answers from a network
solved by hand, both orders where it picks a worst, and garbled or missing input that must fail."""
import os
import shutil

import numpy as np
import pytest

from project import load

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
mb = load("benches/model_bench.py")

# a matrix with round element values (Ohm): rhigh and rsil parts, and the TGs
ELEMENTS = {"fix": (180.0, 120.0), "l": (55000.0, 40000.0)}
for _k in range(8):
    ELEMENTS[f"n{_k}"] = (250.0 * (_k + 1), 180.0 * (_k + 1))
    ELEMENTS[f"p{_k}"] = (3000.0 - 200.0 * _k, 2100.0 - 150.0 * _k)
    ELEMENTS[f"tg{_k}"] = 400.0 - 40.0 * _k


def solve(code, i_a=100e-6, va=1.0, elements=ELEMENTS):
    """Every node of the matrix at a code, by hand: sections, R_L in parallel, R_FIX."""
    sections = []
    for k in range(8):
        rn = sum(elements[f"n{k}"])
        if (code >> k) & 1:
            rp = sum(elements[f"p{k}"]) + elements[f"tg{k}"]
            sections.append(rn * rp / (rn + rp))
        else:
            sections.append(rn)
    rc = sum(sections)
    r_l = sum(elements["l"])
    i_c = i_a * r_l / (r_l + rc)
    i_l = i_a - i_c
    v = {"a": va}
    lo = va
    for k in range(8):
        hi = lo + i_c * sections[k]
        i_n = (hi - lo) / sum(elements[f"n{k}"])
        v[f"rn{k}"] = lo + i_n * elements[f"n{k}"][0]
        if (code >> k) & 1:
            i_p = i_c - i_n
            v[f"tg{k}"] = lo + i_p * elements[f"tg{k}"]
            v[f"rp{k}"] = v[f"tg{k}"] + i_p * elements[f"p{k}"][0]
        else:
            v[f"tg{k}"] = lo          # an open TG: its branch floats at the low node
            v[f"rp{k}"] = hi
        v[mb.chain_node(k)] = hi
        lo = hi
    v["rl_5"] = va + i_l * elements["l"][0]
    v["rfix"] = v["xfix"] + i_a * elements["fix"][0]
    v["b"] = v["rfix"] + i_a * elements["fix"][1]
    return v


def log_of(cases):
    """An ngspice log as the matrix deck prints it."""
    out = ["Circuit: matrix fit", "Doing analysis at TEMP = 27.000000"]
    for tag, nodes in cases.items():
        out.append(f"case {tag}")
        for n in mb.NODES:
            name = f"v({n})" if n in ("a", "b") else f"v(xdut.{n})"
            out.append(f"{name} = {nodes[n]:.10e}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------------------------
# the matrix's nodes

def test_node_cases_reads_every_node():
    cases = mb.node_cases(log_of({"t27_c0": solve(0), "t27_c255": solve(255)}))
    assert set(cases) == {"t27_c0", "t27_c255"}
    assert cases["t27_c0"]["b"] == pytest.approx(solve(0)["b"], rel=1e-10)


def test_node_cases_rejects_garbled_and_missing():
    good = log_of({"t27_c0": solve(0)})
    with pytest.raises(ValueError):
        mb.node_cases(good.replace("v(xdut.x34) = ", "v(xdut.x34) = garbage"))
    with pytest.raises(ValueError):
        mb.node_cases("\n".join(ln for ln in good.splitlines() if "v(xdut.tg3)" not in ln))
    with pytest.raises(ValueError):
        mb.node_cases(good + good.split("\n", 2)[2])               # the case printed twice
    with open(os.path.join(CASES, "model_nodes_nan.log")) as f:
        with pytest.raises(ValueError):
            mb.node_cases(f.read())


def test_element_parts_known_answer():
    parts = mb.element_parts(solve(0), solve(128), solve(255), 100e-6)
    for name, want in ELEMENTS.items():
        assert parts[name] == pytest.approx(want, rel=1e-9), name


def test_element_parts_follow_the_current():
    # the same network at 50 uA gives the same resistances: nothing scales with the current
    parts = mb.element_parts(solve(0, 50e-6), solve(128, 50e-6), solve(255, 50e-6), 50e-6)
    assert parts["l"] == pytest.approx(ELEMENTS["l"], rel=1e-9)
    assert parts["tg0"] == pytest.approx(ELEMENTS["tg0"], rel=1e-9)


def test_chain_split_known_answer_and_swapped_codes():
    rc0 = sum(sum(ELEMENTS[f"n{k}"]) for k in range(8))
    r_l = sum(ELEMENTS["l"])
    i_c, i_l = mb.chain_split(solve(0), solve(128), 100e-6)
    assert i_c == pytest.approx(100e-6 * r_l / (r_l + rc0), rel=1e-9)
    assert i_c + i_l == pytest.approx(100e-6)
    with pytest.raises(ValueError):
        mb.chain_split(solve(128), solve(0), 100e-6)             # codes swapped: no split


def test_fit_law_known_answer():
    temps = [-40, 0, 27, 80, 125]
    vals = [1000.0 * (1 + 3e-3 * (t - 27) + 0.5e-6 * (t - 27) ** 2) for t in temps]
    r27, a, b = mb.fit_law(temps, vals)
    assert (r27, a, b) == pytest.approx((1000.0, 3e-3, 0.5e-6), rel=1e-9)
    assert mb.scale_at_27(temps, [2 * v for v in vals], a, b) == pytest.approx(2000.0, rel=1e-12)
    with pytest.raises(ValueError):
        mb.fit_law([27, 80], [1.0, 2.0])
    with pytest.raises(ValueError):
        mb.fit_law(temps, [-v for v in vals])                   # sign flipped


# ---------------------------------------------------------------------------------------------
# the TGs

def test_tg_widths_reads_both_formats():
    with open(os.path.join(CASES, "model_matrix_tg.spice")) as f:
        widths = mb.tg_widths(f.read())
    assert widths["n"][0] == pytest.approx(4.2)
    assert widths["n"][4] == pytest.approx(23.595)
    assert widths["p"][7] == pytest.approx(51.09 + 1.0)          # two devices on G7B add up
    assert widths["p"][0] == pytest.approx(1.0)


def test_tg_widths_rejects_a_misplaced_gate():
    with open(os.path.join(CASES, "model_matrix_tg_bad.spice")) as f:
        with pytest.raises(ValueError):
            mb.tg_widths(f.read())
    with pytest.raises(ValueError):
        mb.tg_widths(".subckt opamp INP INN OUT IB VDDA VSS\n.ends\n")


def test_tg_tables_recover_widths():
    grid = np.array(mb.TG_GRID)
    unit_n = 500e-6 * np.clip(2.4 - grid, 0, None)
    unit_p = 100e-6 * np.clip(grid - 1.2, 0, None)
    drawn = {"n": [4.0, 14.0, 10.0, 13.0, 24.0, 55.0, 21.0, 23.0],
             "p": [1.0, 2.0, 1.0, 1.0, 1.5, 2.2, 13.5, 51.0]}
    true_n = list(drawn["n"])
    true_n[3] *= 1.1                                             # bit 3's nmos 10 % wider than drawn
    sweeps = {}
    for t in mb.TG_TEMPS:
        scale = 1.0 - 0.002 * (t - 27)
        sweeps[(t, "n")] = {k: (list(grid), list(scale * true_n[k] * unit_n)) for k in range(8)}
        sweeps[(t, "p")] = {k: (list(grid), list(scale * drawn["p"][k] * unit_p)) for k in range(8)}
    spans = {k: (1.0, 1.0 + 0.2 * k) for k in range(8)}
    tables, fitted, worst = mb.tg_tables(sweeps, drawn, spans)
    assert worst < 1e-9
    common = sum(true_n) / sum(drawn["n"])
    assert tables[("n", 125)][0] == pytest.approx((1 - 0.002 * 98) * common * unit_n[0], rel=1e-9)
    assert fitted["n"][3] / fitted["n"][2] == pytest.approx(1.1 * 13.0 / 10.0, rel=1e-9)
    assert fitted["n"][0] == pytest.approx(4.0 / common, rel=1e-9)
    assert fitted["p"] == pytest.approx(drawn["p"], rel=1e-9)
    # a bit that conducts half as much as its width says shows in the error
    sweeps[(125, "n")][5] = (list(grid), list(0.5 * np.array(sweeps[(125, "n")][5][1])))
    assert mb.tg_tables(sweeps, drawn, spans)[2] > 0.2


# ---------------------------------------------------------------------------------------------
# the figures

def test_agree_pct_known_answer_and_sign():
    assert mb.agree_pct(10030.0, 10000.0) == pytest.approx(0.3)
    assert mb.agree_pct(9970.0, 10000.0) == pytest.approx(0.3)   # below counts as above
    assert mb.agree_pct(20000.0, 10000.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        mb.agree_pct(10000.0, -10000.0)
    with pytest.raises(ValueError):
        mb.agree_pct(0.0, 10000.0)


def test_worst_agreement_both_orders():
    pairs = {"code": (10010.0, 10000.0), "code0": (13400.0, 13440.0), "code255": (7900.0, 7901.0)}
    pct, worst = mb.worst_agreement(pairs)
    assert worst == "code0" and pct["code0"] == pytest.approx(40 / 134.4)
    rev = dict(reversed(list(pairs.items())))
    assert mb.worst_agreement(rev)[1] == "code0"
    pairs["code"] = (10100.0, 10000.0)
    assert mb.worst_agreement(pairs)[1] == "code"
    with pytest.raises(ValueError):
        mb.worst_agreement({})


def test_write_coefficients_rejects_non_finite(tmp_path):
    path = tmp_path / "x.coef"
    mb.write_coefficients(path, {"a0": 4800.0, "cf_f": 0.9e-12}, "tt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by benches/model_bench.py")
    assert lines[1:] == ["a0 4800", "cf_f 9e-13"]
    with pytest.raises(ValueError):
        mb.write_coefficients(path, {"a0": float("nan")}, "tt")


def test_top_cf_w(tmp_path):
    assert mb.top_cf_w() == "24.4u"
    bad = tmp_path / "top.spice"
    bad.write_text(".subckt alnorm_tia IIN VOUT\n.ends\n")
    with pytest.raises(ValueError):
        mb.top_cf_w(str(bad))


def test_normal_body_numbers_each_codes_points():
    body = mb.normal_body([162, 0, 255], 27)
    assert body.count("alterparam code") == 3 and body.count("reset") == 3
    assert "op1.v0" in body and "op3.v0" in body and "op5.v0" in body and "op7" not in body


# ---------------------------------------------------------------------------------------------
# long records: the 256-code table's summary, the yield bench's lines and the trim's figures

TEMPS = [-40, 27, 125]


def code_table(z27, k_per_c=None):
    """z[code][temp] from Zt at 27 C and a first-order drift k (1/C) a code: pp = 165 k exactly."""
    z27 = np.asarray(z27, float)
    k = np.full(256, 1e-4) if k_per_c is None else np.asarray(k_per_c, float)
    return np.array([[z * (1 + kc * (t - 27)) for t in TEMPS] for z, kc in zip(z27, k)])


def test_codes_summary_known_answer():
    z27 = 13000.0 - 20.0 * np.arange(256)            # 13000 .. 7900 Ohm, 20 Ohm a code
    k = 1e-4 * (1 + np.arange(256) / 255.0)           # drift 1.65 % at code 0, 3.3 % at 255
    s = mb.codes_summary(TEMPS, code_table(z27, k), 27)
    assert s["zt0_ohm"] == pytest.approx(13000) and s["zt255_ohm"] == pytest.approx(7900)
    assert s["cover_low_pct"] == pytest.approx(100 * (1 - 10000 / 13000), rel=1e-9)    # 23.08 %
    assert s["cover_high_pct"] == pytest.approx(100 * (10000 / 7900 - 1), rel=1e-9)    # 26.58 %
    assert s["step_corner_pct"] == pytest.approx(100 * 20 / 7920, rel=1e-9)            # largest at code 255
    assert s["dnl_max_lsb"] < 0.02 and s["non_monotonic"] == 0   # the drifts differ a code: 0.0098 LSB
    assert s["drift_max_pct"] == pytest.approx(3.3, rel=1e-9) and s["drift_max_code"] == 255
    assert s["drift_min_pct"] == pytest.approx(1.65, rel=1e-9)
    assert s["code_10k"] == 150 and s["drift_10k_pct"] == pytest.approx(1.65 * (1 + 150 / 255), rel=1e-9)


def test_codes_summary_one_code_out_of_line():
    z27 = 13000.0 - 20.0 * np.arange(256)
    z27[100] -= 30                                     # 99 -> 100 steps 50 Ohm, 100 -> 101 rises 10
    s = mb.codes_summary(TEMPS, code_table(z27), 27)
    assert s["step_max_code"] == 100
    assert s["step_max_pct"] == pytest.approx(100 * 50 / (13000 - 1980), rel=1e-9)
    assert s["dnl_max_lsb"] == pytest.approx(1.5, rel=1e-9)   # +1.5 LSB and -1.5 LSB
    assert s["non_monotonic"] == 1                          # one code step, at all three temperatures


@pytest.mark.parametrize("big, small", [(30, 200), (200, 30)])
def test_codes_summary_worst_step_both_orders(big, small):
    z27 = 13000.0 - 20.0 * np.arange(256)
    z27[big:] -= 100                                   # a 120 Ohm step into code `big`
    z27[small:] -= 40                                  # a 60 Ohm step into code `small`
    s = mb.codes_summary(TEMPS, code_table(z27), 27)
    assert s["step_max_code"] == big


def test_codes_summary_rejects_bad_tables():
    z = code_table(13000.0 - 20.0 * np.arange(256))
    with pytest.raises(ValueError):
        mb.codes_summary(TEMPS, z[:255], 27)            # a code missing
    with pytest.raises(ValueError):
        mb.codes_summary([-40, 25, 125], z, 25)         # no 27 C
    bad = z.copy()
    bad[17, 1] = np.nan
    with pytest.raises(ValueError):
        mb.codes_summary(TEMPS, bad, 27)
    bad[17, 1] = -1.0
    with pytest.raises(ValueError):
        mb.codes_summary(TEMPS, bad, 27)


def test_codes2_summary_known_answer():
    # range 1 as in test_codes_summary_known_answer, code 150 nearest 10 kOhm at 27 C; range 2 a
    # quarter of it times (1 + 0.4 % (code / 255)), 0.25 to 0.251, with a flat drift of its own
    z27 = 13000.0 - 20.0 * np.arange(256)
    k = 1e-4 * (1 + np.arange(256) / 255.0)
    z1 = code_table(z27, k)
    scale = 0.25 * (1 + 0.004 * np.arange(256) / 255.0)
    z2 = code_table(z27 * scale)                       # 1e-4/C: 1.65 % p-p at every code
    s = mb.codes2_summary(TEMPS, z2, z1, 125)
    assert s["zt2_0_ohm"] == pytest.approx(3250 * 1.0098) and s["zt2_255_ohm"] == pytest.approx(7900 * 0.251 * 1.0098)
    assert s["drift2_max_pct"] == pytest.approx(1.65, rel=1e-6) and s["drift2_min_pct"] == pytest.approx(1.65, rel=1e-6)
    assert s["non_monotonic2"] == 0 and s["dnl2_max_lsb"] < 0.02
    assert s["code_10k"] == 150                         # from range 1's table, not range 2's
    r = 0.25 * (1 + 0.004 * 150 / 255)
    assert s["zt2_10k_ohm"] == pytest.approx(10000 * r, rel=1e-9)
    # at 125 C range 1 rises by 0.98 % (1 + code / 255): code 157 is the last at 10 kOhm or more
    # (9860 Ohm x (1 + 98 x 1.6157e-4) = 10016 Ohm; code 158: 9996 Ohm), read in range 2 at 125 C
    ct = 157
    assert s["code_trim"] == ct
    rt = 0.25 * (1 + 0.004 * ct / 255)
    assert s["zt2_trim_ohm"] == pytest.approx(z27[ct] * rt * 1.0098, rel=1e-9)
    assert s["zt2_trim_err_pct"] == pytest.approx(100 * (z27[ct] * rt * 1.0098 / 2500 - 1), rel=1e-9)
    assert s["drift2_10k_pct"] == pytest.approx(1.65, rel=1e-6)
    assert s["ratio_10k"] == pytest.approx(r, rel=1e-9)
    assert s["ratio_10k_err_pct"] == pytest.approx(100 * 0.004 * 150 / 255, rel=1e-9)   # +0.235 %, sign kept
    # Zt2 / Zt1 also carries the drifts' difference (range 1 drifts 1e-4 to 2e-4 /C): lowest at code 255
    # and 125 C, highest at code 255 and -40 C
    assert s["ratio_min"] == pytest.approx(0.251 * (1 + 98e-4) / (1 + 196e-4), rel=1e-9)
    assert s["ratio_max"] == pytest.approx(0.251 * (1 - 67e-4) / (1 - 134e-4), rel=1e-9)


def test_codes2_summary_low_ratio_keeps_sign_and_corner_t():
    z27 = 13000.0 - 20.0 * np.arange(256)
    z1 = code_table(z27)
    z2 = code_table(z27 * 0.24)                        # 4 % low everywhere
    s = mb.codes2_summary(TEMPS, z2, z1, -40)
    assert s["ratio_10k_err_pct"] == pytest.approx(-4.0) and s["ratio_min"] == pytest.approx(0.24)
    # at -40 C range 1 falls by 0.67 %: code 146 (10080 x 0.9933 = 10012.5) is the last at 10 kOhm or more
    assert s["code_trim"] == 146
    assert s["zt2_trim_ohm"] == pytest.approx(10080 * 0.24 * 0.9933, rel=1e-9)
    assert s["zt2_trim_err_pct"] == pytest.approx(100 * (10080 * 0.24 * 0.9933 / 2500 - 1), rel=1e-9)   # -3.8 %


@pytest.mark.parametrize("big, small", [(30, 200), (200, 30)])
def test_codes2_summary_worst_step_both_orders(big, small):
    z27 = 13000.0 - 20.0 * np.arange(256)
    z1 = code_table(z27)
    z2 = z27 / 4
    z2[big:] -= 25                                     # a 30 Ohm step into code `big`
    z2[small:] -= 10                                   # a 15 Ohm step into code `small`
    s = mb.codes2_summary(TEMPS, code_table(z2), z1, 27)
    assert s["step2_max_code"] == big


def test_codes2_summary_rejects_bad_tables():
    z1 = code_table(13000.0 - 20.0 * np.arange(256))
    z2 = z1 / 4
    with pytest.raises(ValueError):
        mb.codes2_summary(TEMPS, z2[:255], z1, 27)     # range 2: a code missing
    with pytest.raises(ValueError):
        mb.codes2_summary(TEMPS, z2, z1[:, :2], 27)    # range 1: a temperature missing
    bad = z2.copy()
    bad[40, 2] = np.nan
    with pytest.raises(ValueError):
        mb.codes2_summary(TEMPS, bad, z1, 27)
    bad[40, 2] = 0.0
    with pytest.raises(ValueError):
        mb.codes2_summary(TEMPS, bad, z1, 27)
    with pytest.raises(ValueError):
        mb.codes2_summary(TEMPS, z2, z1, 85)           # the corner's temperature not in the table
    with pytest.raises(ValueError):
        mb.codes2_summary(TEMPS, z2, z1 * 0.7, 27)     # no code reaches 10 kOhm: nothing to fuse


def test_parse_dies_reads_the_bench():
    with open(os.path.join(CASES, "model_yield_dies.log")) as f:
        rows = mb.parse_dies(f.read(), 3)
    assert rows == [(163, 163, 10100.0, 10050.0, 10230.0, 2530.0, 2515.0, 2560.0),
                    (158, 158, 9800.0, 9700.0, 9900.0, 2450.0, 2425.0, 2475.0),
                    (170, 171, 10160.0, 10020.0, 10190.0, 2540.0, 2505.0, 2550.0)]


def test_parse_dies_rejects_missing_garbled_and_wrong_counts():
    with open(os.path.join(CASES, "model_yield_dies_gap.log")) as f:
        with pytest.raises(ValueError):
            mb.parse_dies(f.read(), 2)                  # die 1 missing
    good = "die 0 163 163 10100 10050 10230 2530 2515 2560\ndies = 1\n"
    assert mb.parse_dies(good, 1)[0][5:] == (2530.0, 2515.0, 2560.0)
    with pytest.raises(ValueError):
        mb.parse_dies(good, 2)                          # fewer than asked
    for bad in ("die 0 163 163 10100 10050 10230\ndies = 1\n",                  # range 2 missing
                "die 0 163 163 10100 10050 10230 2530 2515\ndies = 1\n",        # a field missing
                "die 0 163 163 10100 10050 10230 2530 2515 2560 7\ndies = 1\n", # a field too many
                "die 0 163 163 10100 x 10230 2530 2515 2560\ndies = 1\n",       # not a number
                "die 0 163 163 10100 10050 10230 2530 x 2560\ndies = 1\n",      # not a number in range 2
                "die 0 163 163 nan 10050 10230 2530 2515 2560\ndies = 1\n",     # not finite
                "die 0 163 163 10100 10050 10230 inf 2515 2560\ndies = 1\n",    # not finite in range 2
                "die 0 163 163 -10100 10050 10230 2530 2515 2560\ndies = 1\n",  # not positive
                "die 0 163 163 10100 10050 10230 2530 -2515 2560\ndies = 1\n",  # not positive in range 2
                "die 0 163 163 10100 10050 10230 2530 2515 2560\n"):             # no count line
        with pytest.raises(ValueError):
            mb.parse_dies(bad, 1)


def test_yield_summary_known_answer():
    rows = [(163, 163, 10100.0, 10050.0, 10230.0), (158, 158, 9800.0, 9700.0, 9900.0),
            (170, 171, 10160.0, 10020.0, 10190.0)]
    s = mb.yield_summary(rows)
    assert s["dies"] == 3
    assert s["within_pct"] == pytest.approx(100 / 3)
    assert s["worst_err_pct"] == pytest.approx(-2.0) and s["worst_die"] == 1   # sign kept
    assert s["failures"] == [1, 2]
    assert s["worst_over_temp_pct"] == pytest.approx(3.0) and s["worst_over_temp_die"] == 1
    assert s["within_over_temp_pct"] == 0 and s["failures_over_temp"] == [0, 1, 2]
    assert s["reference_misses"] == [2]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_yield_summary_worst_both_orders(order):
    dies = [(160, 160, 10300.0, 10300.0, 10300.0), (161, 161, 9900.0, 9600.0, 9950.0)]
    rows = [dies[i] for i in order]
    s = mb.yield_summary(rows)
    assert s["worst_err_pct"] == pytest.approx(3.0) and s["worst_die"] == order.index(0)
    assert s["worst_over_temp_pct"] == pytest.approx(4.0) and s["worst_over_temp_die"] == order.index(1)


def test_yield_summary_rejects_no_dies():
    with pytest.raises(ValueError):
        mb.yield_summary([])
    with pytest.raises(ValueError):
        mb.yield_summary([(160, 160, 2500.0, 2490.0, 2510.0)], target=0.0)


def test_yield_summary_range2_target():
    # range 2's chords of the case log against 2.5 kOhm: +1.2 %, -2.0 %, +1.6 %; worst over temperature
    # die 0's 2560 (+2.4 %) against die 1's 2425 (-3.0 %) and die 2's 2505..2550 (+2.0 %)
    rows = [(163, 163, 2530.0, 2515.0, 2560.0), (158, 158, 2450.0, 2425.0, 2475.0),
            (170, 171, 2540.0, 2505.0, 2550.0)]
    s = mb.yield_summary(rows, target=mb.ZT2_TARGET)
    assert mb.ZT2_TARGET == pytest.approx(2500.0)
    assert s["worst_err_pct"] == pytest.approx(-2.0) and s["worst_die"] == 1
    assert s["within_pct"] == pytest.approx(100 / 3) and s["failures"] == [1, 2]
    assert s["worst_over_temp_pct"] == pytest.approx(3.0) and s["worst_over_temp_die"] == 1
    assert s["failures_over_temp"] == [0, 1, 2]
    # the same rows against 10 kOhm would all be 75 % low: the target is not ignored
    assert mb.yield_summary(rows)["worst_err_pct"] == pytest.approx(100 * (2450 / 1e4 - 1))


def test_spread_summary_known_answer():
    # drifts p-p of 2.5 kOhm: 1 %, 2 %, 4 %, 3 %, 5 % (die 4 the largest); median 3 %, 95th percentile
    # 4 % + 0.8 (5 % - 4 %) = 4.8 %; lowest die 1 at -2 %, highest die 4 at +4 %; median of the lowest
    # (-1.0, -2.0, -1.6, -1.2, -1.0) -1.2 %, of the highest (0.0, 0.0, 2.4, 1.8, 4.0) 1.8 %
    rows = [(2480.0, 2475.0, 2500.0), (2490.0, 2450.0, 2500.0), (2520.0, 2460.0, 2560.0),
            (2500.0, 2470.0, 2545.0), (2550.0, 2475.0, 2600.0)]
    s = mb.spread_summary(rows, 2500.0)
    assert s["drift_median_pct"] == pytest.approx(3.0) and s["drift_p95_pct"] == pytest.approx(4.8)
    assert s["drift_max_pct"] == pytest.approx(5.0) and s["drift_max_die"] == 4
    assert s["lowest_pct"] == pytest.approx(-2.0) and s["highest_pct"] == pytest.approx(4.0)
    assert s["median_lowest_pct"] == pytest.approx(-1.2) and s["median_highest_pct"] == pytest.approx(1.8)
    # against 10 kOhm the same spans are a quarter as large: the target scales them
    assert mb.spread_summary(rows, 10e3)["drift_max_pct"] == pytest.approx(1.25)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spread_summary_worst_both_orders(order):
    dies = [(2500.0, 2400.0, 2600.0), (2500.0, 2450.0, 2520.0)]   # 8 % and 2.8 % p-p
    s = mb.spread_summary([dies[i] for i in order], 2500.0)
    assert s["drift_max_pct"] == pytest.approx(8.0) and s["drift_max_die"] == order.index(0)
    assert s["lowest_pct"] == pytest.approx(-4.0) and s["highest_pct"] == pytest.approx(4.0)


def test_spread_summary_rejects_garbled():
    with pytest.raises(ValueError):
        mb.spread_summary([], 2500.0)                                       # no dies
    with pytest.raises(ValueError):
        mb.spread_summary([(2500.0, 2450.0, 2520.0)], 0.0)                  # no target
    for bad in ([(2500.0, 2450.0)],                                        # a value missing
                [(2500.0, float("nan"), 2520.0)],                          # not finite
                [(2500.0, -2450.0, 2520.0)],                               # not positive
                [(2500.0, 2520.0, 2450.0)],                                # lowest and highest swapped
                [(2600.0, 2450.0, 2520.0)]):                               # Zt above its highest
        with pytest.raises(ValueError):
            mb.spread_summary(bad, 2500.0)


def test_draw_dies_fixed_seed():
    a = mb.draw_dies(50, 1, 1e-4, -2e-4)
    assert a == mb.draw_dies(50, 1, 1e-4, -2e-4) and a != mb.draw_dies(50, 2, 1e-4, -2e-4)
    rh, rs, vo, vc, t = (np.array(x) for x in zip(*mb.draw_dies(4000, 1, 1e-4, -2e-4)))
    assert np.std(rh) == pytest.approx(25 / 3 / 100, rel=0.1) and np.std(rs) == pytest.approx(14 / 3 / 100, rel=0.1)
    assert np.mean(vo) == pytest.approx(1e-4, abs=5e-5) and np.mean(vc) == pytest.approx(-2e-4, abs=5e-5)
    assert t.min() >= -40 and t.max() <= 125


# ---------------------------------------------------------------------------------------------
# range 2's divider: a synthetic run solved by hand

# per leg: rhigh and rsil of one 500 Ohm unit, the TG (Ohm) and the leg's current (A); leg a
# carries 3/4 of the 100 uA, leg b (to S) 1/4
DIV = {"a": (290.0, 210.0, 40.0, 75e-6), "b": (300.0, 200.0, 120.0, 25e-6)}


def div_solve(legs=DIV, v_p=0.922):
    """Every node of both legs and both sources' currents, walking up each leg from P."""
    c = {}
    for name, (rh, rs, r_tg, i) in legs.items():
        spec = mb.DIV_LEGS[name]
        v = v_p
        for lo, mid, hi in spec["units"]:
            c[lo], c[mid], c[hi] = v, v + i * rh, v + i * (rh + rs)
            v = c[hi]
        c[spec["end"]] = v + i * r_tg
        c[spec["source"]] = -i                 # each held end sources its leg's current
    return c


def div_log(cases):
    """A divider log as benches/model/div_fit.sp prints it."""
    out = ["Circuit: model div_fit"]
    for t, c in cases.items():
        out.append(f"case t{t:g}")
        for n in mb.DIV_NODES:
            name = f"v({n})" if n in ("p", "vcmb", "s") else f"v(xdut.{n})"
            out.append(f"{name} = {c[n]:.12e}")
        out += [f"i({s}) = {c[s]:.12e}" for s in mb.DIV_SOURCES]
    return "\n".join(out) + "\n"


def test_div_solve_is_a_divider():
    # both ends at 1.0 V: 0.922 + 75 uA * (2 * 500 + 40) = 0.922 + 25 uA * (6 * 500 + 120) = 1.0
    c = div_solve()
    assert c["vcmb"] == pytest.approx(1.0) and c["s"] == pytest.approx(1.0)


def test_div_parts_known_answer():
    parts, k = mb.div_parts(div_solve())
    # leg a: 2 units of 290 + 210, TG 40 Ohm; leg b: 6 units of 300 + 200, TG 120 Ohm
    assert parts["a"][:3] == pytest.approx((580.0, 420.0, 40.0), rel=1e-9)
    assert parts["b"][:3] == pytest.approx((1800.0, 1200.0, 120.0), rel=1e-9)
    # each TG's mid-drop: 1.0 V less half of 75 uA * 40 Ohm (= 25 uA * 120 Ohm) = 0.9985 V
    assert parts["a"][3] == pytest.approx(0.9985) and parts["b"][3] == pytest.approx(0.9985)
    assert (parts["a"][4], parts["b"][4]) == pytest.approx((75e-6, 25e-6))
    assert k == pytest.approx(0.25)                  # I_b / (I_a + I_b) = 25 / 100


def test_div_parts_rejects_wrong_currents_and_drops():
    with pytest.raises(ValueError):
        mb.div_parts(div_solve(), i_total=200e-6)    # the legs carry 100 uA, not 200
    c = div_solve()
    c["vs"] = -30e-6                                 # 105 uA in all
    with pytest.raises(ValueError):
        mb.div_parts(c)
    c = div_solve()
    c["vb"] = 75e-6                                  # a source's sign flipped
    with pytest.raises(ValueError):
        mb.div_parts(c)
    c = div_solve()
    c["vcmb"] = c["ra_t"]                            # no drop across TG_a
    with pytest.raises(ValueError):
        mb.div_parts(c)
    with pytest.raises(ValueError):
        mb.div_parts(div_solve({"a": DIV["a"], "b": (300.0, 0.0, 120.0, 25e-6)}))    # no rsil in leg b
    with pytest.raises(ValueError):
        mb.div_parts(div_solve({"a": (-290.0, 210.0, 40.0, 75e-6), "b": DIV["b"]}))  # rhigh negative


def test_div_cases_reads_every_value():
    log = div_log({-40: div_solve(), 42.5: div_solve(v_p=0.9)})
    cases = mb.div_cases(log)
    assert set(cases) == {-40.0, 42.5}
    assert cases[42.5]["p"] == pytest.approx(0.9) and cases[-40.0]["vs"] == pytest.approx(-25e-6)
    assert cases[-40.0]["rb_t"] == pytest.approx(div_solve()["rb_t"], rel=1e-10)


def test_div_cases_rejects_garbled_and_missing():
    good = div_log({27: div_solve()})
    line = next(ln for ln in good.splitlines() if ln.startswith("v(xdut.ra_m)"))
    with pytest.raises(ValueError):
        mb.div_cases(good + div_log({27: div_solve()}))                 # case printed twice
    with pytest.raises(ValueError):
        mb.div_cases(good + line + "\n")                                 # value printed twice
    with pytest.raises(ValueError):
        mb.div_cases(good.replace(line + "\n", ""))                      # value missing
    with pytest.raises(ValueError):
        mb.div_cases(good.replace(line, "v(xdut.ra_m) = garbage"))      # no number
    with pytest.raises(ValueError):
        mb.div_cases(good.replace(line, "v(xdut.ra_m) = nan"))          # not finite
    with pytest.raises(ValueError):
        mb.div_cases("\n".join(ln for ln in good.splitlines() if not ln.startswith("case")))


DIV_NETLIST = """.subckt matrix A B VSS
XM9 ra_t RG VCMB VSS sg13_hv_nmos w=100u l=0.45u ng=1
.ends matrix
.subckt divider P S VCMB RG RGB VDDA VSS
XRA2S ra2_2 ra_t VSS rsil w=1u l=29.17u b=0
XMNC rb_t RG S VSS sg13_hv_nmos w=18u l=0.45u ng=2
XMPC S RGB rb_t VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMNA1 ra_t RG VCMB VSS sg13_hv_nmos w=18u l=0.45u ng=2
XMNA2 VCMB RG ra_t VSS sg13_hv_nmos w=9u l=0.45u ng=1
XMPA1 ra_t RGB VCMB VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1
XMNB P RGB S VSS sg13_hv_nmos w=20u l=0.45u ng=2
.ends divider
"""


def test_div_tg_widths_sums_each_tg():
    # TG_a: nmos 18 + 9 (either orientation), pmos 2.5; TG_c: 18 and 1; TG_b and the matrix not counted
    w = mb.div_tg_widths(DIV_NETLIST)
    assert w["tga"] == pytest.approx((27.0, 2.5)) and w["tgc"] == pytest.approx((18.0, 1.0))


def test_div_tg_widths_rejects_a_misplaced_gate_and_no_divider():
    with pytest.raises(ValueError):
        mb.div_tg_widths(DIV_NETLIST.replace("XMNC rb_t RG S", "XMNC rb_t RGB S"))     # nmos on RGB
    with pytest.raises(ValueError):
        mb.div_tg_widths(DIV_NETLIST.replace("XMPA1 ra_t RGB", "XMPA1 ra_t RG"))       # pmos on RG
    with pytest.raises(ValueError):
        mb.div_tg_widths(DIV_NETLIST.split(".subckt divider")[0])                  # no divider
    with pytest.raises(ValueError):
        mb.div_tg_widths(DIV_NETLIST.replace("XMNC rb_t RG S VSS sg13_hv_nmos w=18u l=0.45u ng=2\n", ""))  # TG_c: no nmos


def test_div_tg_widths_on_the_divider():
    with open(os.path.join(os.path.dirname(HERE), "ip", "divider.spice")) as f:
        w = mb.div_tg_widths(f.read())
    assert all(x > 0 for pair in w.values() for x in pair)
    assert w["tga"][0] == pytest.approx(3 * w["tgc"][0])     # TG_a is three copies of TG_c


# the matrix's laws and TG tables for the fit: gn falls 0.2 %/C, gp constant (S/um)
DIV_COEF = {"a_rhigh": -1e-3, "b_rhigh": 2e-6, "a_rsil": 2e-3, "b_rsil": 0.0}
for _i, _t in enumerate(mb.TG_TEMPS):
    for _j in range(len(mb.TG_GRID)):
        DIV_COEF[f"gn_t{_i}_v{_j}"] = 4e-4 * (1 - 2e-3 * (_t - 27))
        DIV_COEF[f"gp_t{_i}_v{_j}"] = 1e-4
DIV_WIDTHS = {"tga": (54.0, 3.0), "tgc": (18.0, 1.0)}
# the nmos widths the fit must find: TG_a 40 Ohm and TG_c 125 Ohm at 27 C with the pmos at its drawn width,
# (1/40 - 3 * 1e-4) / 4e-4 = 61.75 um and (1/125 - 1 * 1e-4) / 4e-4 = 19.75 um
DIV_WN = {"a": 61.75, "b": 19.75}


def div_run(temps=(27,) + tuple(mb.TG_TEMPS)):
    """Cases whose parts follow DIV_COEF's laws and whose TGs are the fitted widths on its tables."""
    cases = {}
    for t in temps:
        dt = t - 27
        fh = 1 + DIV_COEF["a_rhigh"] * dt + DIV_COEF["b_rhigh"] * dt ** 2
        fs = 1 + DIV_COEF["a_rsil"] * dt
        gn = 4e-4 * (1 - 2e-3 * dt)
        legs = {}
        for name, tg in (("a", "tga"), ("b", "tgc")):
            rh, rs, _, i = DIV[name]
            r_tg = 1 / (DIV_WN[name] * gn + DIV_WIDTHS[tg][1] * 1e-4)
            legs[name] = (rh * fh, rs * fs, r_tg, i)
        cases[float(t)] = div_solve(legs)
    return cases


def test_fit_divider_known_answer():
    out, k, law_ppm, tg_pct = mb.fit_divider(div_run(), DIV_COEF, DIV_WIDTHS)
    # the parts at 27 C: 2 and 6 units of DIV's rhigh and rsil
    assert (out["rhigh_ra"], out["rsil_ra"]) == pytest.approx((580.0, 420.0), rel=1e-9)
    assert (out["rhigh_rb"], out["rsil_rb"]) == pytest.approx((1800.0, 1200.0), rel=1e-9)
    assert out["wn_tga"] == pytest.approx(61.75, rel=1e-9) and out["wn_tgc"] == pytest.approx(19.75, rel=1e-9)
    assert (out["wp_tga"], out["wp_tgc"]) == (3.0, 1.0)
    assert k[27.0] == pytest.approx(0.25) and k[-40.0] == pytest.approx(0.25)
    assert law_ppm < 1e-3 and tg_pct < 1e-6


def test_fit_divider_shows_a_tg_off_its_table():
    cases = div_run()
    c = cases[125.0]
    c["vcmb"] = c["ra_t"] + 2 * (c["vcmb"] - c["ra_t"])    # TG_a twice its resistance at 125 C
    out, _, _, tg_pct = mb.fit_divider(cases, DIV_COEF, DIV_WIDTHS)
    assert tg_pct > 20.0 and out["wn_tga"] < 61.75


def test_fit_divider_needs_27c_and_the_tg_temperatures():
    with pytest.raises(ValueError):
        mb.fit_divider(div_run(tuple(mb.TG_TEMPS)), DIV_COEF, DIV_WIDTHS)           # no 27 C
    with pytest.raises(ValueError):
        mb.fit_divider(div_run((27, -40, 0, 80, 125)), DIV_COEF, DIV_WIDTHS)        # no 42.5 C


def test_normal_body_range_mode():
    body = mb.normal_body([162, 0, 255], 27, 1)
    assert body.count("alterparam range_mode = 1\n") == 1
    assert body.index("alterparam range_mode") < body.index("alterparam code")   # before the first reset
    assert "range_mode" not in mb.normal_body([162, 0, 255], 27, 0)
    assert "range_mode" not in mb.normal_body([162], 27)
    for bad in (2, "1", -1):
        with pytest.raises(ValueError):
            mb.normal_body([162], 27, bad)


# ---------------------------------------------------------------------------------------------
# the model's Icarus benches: every input of the logic and the model tied in the harness

@pytest.mark.parametrize("bench", ["search", "yield"])
def test_model_benches_compile_with_every_input_tied(tmp_path, bench):
    assert os.path.isfile(mb.compile_bench(str(tmp_path), bench))


def test_compile_bench_rejects_a_floating_input(tmp_path, monkeypatch):
    # a copy whose harness leaves the model's PD floating, as a new port left untied would be
    root = tmp_path / "copy"
    for sub in ("model", "rtl", os.path.join("benches", "model")):
        shutil.copytree(os.path.join(os.path.dirname(HERE), sub), root / sub)
    harness = root / "benches" / "model" / "tia_harness.svh"
    text = harness.read_text()
    assert ".pd(1'b0), " in text
    harness.write_text(text.replace(".pd(1'b0), ", ""))
    monkeypatch.setattr(mb, "ROOT", str(root))
    with pytest.raises(RuntimeError, match="floating"):
        mb.compile_bench(str(tmp_path), "search")
