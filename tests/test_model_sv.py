"""The real-number SystemVerilog model (model/alnorm_tia.sv) in Icarus against model/matrix.py's
equations for the same element values, its chord against its own equation, and its coefficient
loader against garbled, incomplete and missing files."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, ROOT)
from model import matrix  # noqa: E402

TG_TEMPS = (-40.0, 0.0, 42.5, 80.0, 125.0)
A0 = 1000.0
VOS = 0.5e-3


def parts(geo):
    """rhigh and rsil parts (Ohm, 27 C, typ) of a composite of model/matrix.py."""
    wh, lh, ws, ls = geo[:4]
    return matrix._pieces(geo) * matrix.rhigh(wh, lh), matrix._rsil_pieces(geo) * matrix.rsil(ws, ls)


def matrix_py_coefficients():
    """The model's coefficients for model/matrix.py's drawn matrix at tt: its materials, parts, TG
    widths and its tt TG table (no temperature dependence), a finite gain and an offset."""
    c = {"a_rhigh": matrix.A_RHIGH, "b_rhigh": matrix.B_RHIGH,
         "a_rsil": matrix.A_RSIL, "b_rsil": matrix.B_RSIL}
    c["rhigh_fix"], c["rsil_fix"] = parts(matrix.R_FIX)
    c["rhigh_l"], c["rsil_l"] = parts(matrix.R_L)
    for k in range(8):
        c[f"rhigh_n{k}"], c[f"rsil_n{k}"] = parts(matrix.BITS[k][0])
        c[f"rhigh_p{k}"], c[f"rsil_p{k}"] = parts(matrix.BITS[k][1])
        c[f"wn{k}"], c[f"wp{k}"] = matrix.W_TG[k]
    # range 2's divider (ip/divider.spice): R_a two, R_b six 500 Ohm units of 290.8 Ohm rhigh and
    # 209.2 Ohm rsil; TG_a three copies of TG_c (these tests read range 1 only)
    c.update({"rhigh_ra": 581.6, "rsil_ra": 418.4, "rhigh_rb": 1744.8, "rsil_rb": 1255.2,
              "wn_tga": 30.0, "wp_tga": 30.0, "wn_tgc": 10.0, "wp_tgc": 10.0})
    c.update({"tg_vdda_v": 3.3, "a0": A0, "vos_opamp_v": VOS, "vos_cmp_v": 0.0, "cf_f": 0.9e-12,
              "t_cmp_s": 100e-9, "vout_headroom_v": 0.3})
    gn, gp = matrix.G_TG["tt"]
    for i, t in enumerate(TG_TEMPS):
        c[f"tg_t{i}"] = t
        for j in range(16):
            c[f"gn_t{i}_v{j}"] = gn[j] * 1e-6
            c[f"gp_t{i}_v{j}"] = gp[j] * 1e-6
    return c


def write(path, coef, extra=""):
    with open(path, "w") as f:
        f.write("# test coefficients: model/matrix.py at tt\n\n")
        f.write("".join(f"{n} {v:.15g}\n" for n, v in coef.items()) + extra)
    return str(path)


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    out = str(tmp_path_factory.mktemp("model_sv") / "model_r_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", out, os.path.join(ROOT, "model", "alnorm_tia.sv"),
                    os.path.join(CASES, "model_r_tb.sv")], check=True)
    return out


def run(vvp, coef_path, points, tmp_path):
    pts = tmp_path / "points.txt"
    pts.write_text("".join(f"{c} {t}\n" for c, t in points))
    res = subprocess.run(["vvp", "-n", vvp, f"+coef={coef_path}", f"+points={pts}"],
                         capture_output=True, text=True, timeout=120)
    return res


def values(res, name):
    return [float(line.split("=")[1]) for line in res.stdout.splitlines() if line.startswith(name + " =")]


POINTS = [(c, t) for c in (0, 1, 127, 128, 163, 255) for t in (-40.0, 27.0, 125.0)]


def test_r_matches_matrix_py(vvp, tmp_path):
    print("model_r_tb: 18 points against model/matrix.py")
    res = run(vvp, write(tmp_path / "m.coef", matrix_py_coefficients()), POINTS, tmp_path)
    assert res.returncode == 0, res.stdout + res.stderr
    r_sv = values(res, "r_ohm")
    assert len(r_sv) == len(POINTS)
    for (c, t), r in zip(POINTS, r_sv):
        assert r == pytest.approx(matrix.resistance(c, t, "typ", "tt"), rel=1e-9), (c, t)


def test_r_code0_by_hand(vvp, tmp_path):
    # code 0 at 125 C: every TG open, R = R_FIX + R_L || sum R_N, each part on its own material law
    coef = matrix_py_coefficients()

    def part(name, t):
        dt = t - 27.0
        return (coef[f"rhigh_{name}"] * (1 + coef["a_rhigh"] * dt + coef["b_rhigh"] * dt * dt)
                + coef[f"rsil_{name}"] * (1 + coef["a_rsil"] * dt + coef["b_rsil"] * dt * dt))
    chain = sum(part(f"n{k}", 125.0) for k in range(8))
    r_l = part("l", 125.0)
    want = part("fix", 125.0) + r_l * chain / (r_l + chain)
    res = run(vvp, write(tmp_path / "m.coef", coef), [(0, 125.0)], tmp_path)
    assert values(res, "r_ohm")[0] == pytest.approx(want, rel=1e-10)


def test_chord_and_offset(vvp, tmp_path):
    # Zt = R A0 / (1 + A0), dark VOUT = VCM + Vos: a gain of 1000 takes 0.1 % off R
    res = run(vvp, write(tmp_path / "m.coef", matrix_py_coefficients()), POINTS[:6], tmp_path)
    for r, zt in zip(values(res, "r_ohm"), values(res, "zt_ohm")):
        assert zt == pytest.approx(r * A0 / (1 + A0), rel=2e-5)
    for v0 in values(res, "vout0_v"):
        assert v0 == pytest.approx(1.0 + VOS, abs=1e-12)


def test_spread_knob_moves_its_material(vvp, tmp_path):
    # rsil scaled to zero leaves the rhigh parts alone: at 27 C, code 0, R_FIX's rhigh + ...
    coef = matrix_py_coefficients()
    for key in [k for k in coef if k.startswith("rsil_")]:
        coef[key] = 1e-9
    res = run(vvp, write(tmp_path / "m.coef", coef), [(0, 27.0)], tmp_path)
    chain = sum(coef[f"rhigh_n{k}"] for k in range(8))
    want = coef["rhigh_fix"] + coef["rhigh_l"] * chain / (coef["rhigh_l"] + chain)
    assert values(res, "r_ohm")[0] == pytest.approx(want, rel=1e-6)


@pytest.mark.parametrize("case", ["garbled", "trailing", "missing", "twice", "unknown", "negative",
                                  "committed", "no_file"])
def test_load_fails(vvp, tmp_path, case):
    coef = matrix_py_coefficients()
    path = tmp_path / "bad.coef"
    if case == "garbled":
        write(path, coef, "")
        path.write_text(path.read_text().replace("a0 1000\n", "a0 one_thousand\n"))
    elif case == "trailing":
        write(path, coef)
        path.write_text(path.read_text().replace("cf_f 9e-13\n", "cf_f 9e-13 F\n"))
    elif case == "missing":
        del coef["gp_t4_v15"]
        write(path, coef)
    elif case == "twice":
        write(path, coef, "wn3 12.9\n")
    elif case == "unknown":
        write(path, coef, "wn8 1.0\n")
    elif case == "negative":
        coef["rsil_p2"] = -1.0
        write(path, coef)
    elif case == "committed":
        path = os.path.join(CASES, "model_coef_garbled.coef")
    else:
        path = tmp_path / "absent.coef"
    res = run(vvp, str(path), POINTS[:1], tmp_path)
    assert res.returncode != 0
    assert "FATAL" in res.stdout + res.stderr
    assert not values(res, "r_ohm")


# ---------------------------------------------------------------------------------------------
# power-down and range 2 on the model's own defaults (tests/cases/model_pd_tb.sv, no +coef)

@pytest.fixture(scope="module")
def pd_vvp(tmp_path_factory):
    out = str(tmp_path_factory.mktemp("model_pd") / "model_pd_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", out, os.path.join(ROOT, "model", "alnorm_tia.sv"),
                    os.path.join(CASES, "model_pd_tb.sv")], check=True)
    return out


def pd_figures(pd_vvp, *args):
    res = subprocess.run(["vvp", "-n", pd_vvp, *args], capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, res.stdout + res.stderr
    out = {}
    for line in res.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in out, line
            out[name] = float(value)
    return out


def test_power_down_parks_vout_and_wakes_through_the_pole(pd_vvp):
    f = pd_figures(pd_vvp)
    # parked at VCM exactly (no offset), the comparator off although VREF is 0.5 V above VCM
    assert f["pd_vout_v"] == pytest.approx(1.0, abs=1e-12) and f["pd_cmp"] == 0
    # the pole is Zt1 Cf (Cf 0.8969 pF by default), Zt1 taken dark: 0.23 % under the chord at 100 uA,
    # whose chain nodes sit higher and its TGs weaker; about 9 ns
    assert f["tau_ns"] == pytest.approx(f["zt1_ohm"] * 0.8969e-12 * 1e9, rel=5e-3)
    # one tau after PD falls, 1 - 1/e of the way from VCM (2 tau would be 0.865, tau / 2 0.393)
    assert f["wake_frac"] == pytest.approx(1.0 - math.exp(-1.0), abs=1e-6)
    # awake: VCM + Vos + I Zt1 (the default offset -9.9 uV), VOUT above VREF, the comparator on
    assert f["on_vout_v"] == pytest.approx(1.0 - 0.0099e-3 + 100e-6 * f["zt1_ohm"], abs=1e-7)
    assert f["on_cmp"] == 1
    # PD again: parked at once, the comparator off after its delay
    assert f["park_vout_v"] == pytest.approx(1.0, abs=1e-12) and f["park_cmp"] == 0


def test_power_down_unknown_runs_as_powered(pd_vvp):
    f = pd_figures(pd_vvp, "+pd_x")
    assert f["on_vout_v"] > 1.9 and f["on_cmp"] == 1


def test_divider_defaults_give_a_quarter(pd_vvp):
    # the defaults fitted at tt: R_a' / (R_a' + R_b') = 0.25 (R_a and R_b swapped would give 0.75)
    f = pd_figures(pd_vvp)
    assert f["k_div"] == pytest.approx(0.25, rel=1e-3)
    # code 163 at 27 C: Zt2 / Zt1 = 0.24944 in doc/model_records.md (tt, from the fitted file)
    assert f["zt2_ohm"] / f["zt1_ohm"] == pytest.approx(0.24944, abs=2e-4)
    assert f["zt2_ohm"] == pytest.approx(2492, rel=2e-3)
