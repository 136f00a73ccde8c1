"""Short tests of layout/rules.py on small layouts drawn here: known distances and spaces at and
just inside each limit, both sides, and missing, empty or garbled input, which must fail."""
import json
import math
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
RULES = os.path.join(ROOT, "layout", "rules.py")
DRAW = os.path.join(os.path.dirname(__file__), "draw_gds.py")
# IHP SG13G2 layer numbers, written here apart from the kit's table that rules.py reads
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def python_exe():
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not os.path.isfile(exe):
        pytest.fail(f"no Python with klayout at {exe}: set PYTHON_EXE")
    return exe


def draw(tmp_path, boxes, name="case"):
    """A GDS of boxes, [(layer, x1, y1, x2, y2) in um], drawn by tests/draw_gds.py."""
    path = str(tmp_path / f"{name}.gds")
    rows = [[*layer, *xy] for layer, *xy in boxes]
    subprocess.run([python_exe(), DRAW, path, json.dumps(rows)], check=True, capture_output=True)
    return path


def run(path, env=None):
    return subprocess.run([python_exe(), RULES, path], capture_output=True, text=True, env=env)


def figures(tmp_path, boxes):
    out = run(draw(tmp_path, boxes))
    assert out.returncode == 0, out.stderr
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", out.stdout, re.M)}, out.stdout


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


# --- LU.b ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("gap", [19.0, 21.0])
def test_lub_tie_at_19_and_21_um(tmp_path, gap):
    # 1 um N+ box, tie from x = gap: its far edge is gap away (its near edge gap - 1)
    f, _ = figures(tmp_path, nplus(0, 0, 1, 1) + tie(gap, 0, gap + 1, 1))
    assert f["lub_max_um"] == pytest.approx(gap, abs=0.1)


def test_lub_takes_every_part_of_a_long_area(tmp_path):
    # a 30 um strip 1 um from its tie: its far end is 31 um away
    f, _ = figures(tmp_path, nplus(0, 0, 30, 1) + tie(31, 0, 32, 1))
    assert f["lub_max_um"] == pytest.approx(31.0, abs=0.1)


def test_lub_is_euclidean(tmp_path):
    # diagonal: (0, 0) to the tie's corner (13, 13) is 18.38 um (not 13, nor 26)
    f, _ = figures(tmp_path, nplus(0, 0, 1, 1) + tie(13, 13, 14, 14))
    assert f["lub_max_um"] == pytest.approx(13 * math.sqrt(2), abs=0.1)


@pytest.mark.parametrize("mirror", [1, -1])
def test_lub_worst_of_two_areas_either_side(tmp_path, mirror):
    # 19 um on one side of the tie, 11 um on the other; mirrored, the worst is still 19
    def m(x1, y1, x2, y2):
        return (min(mirror * x1, mirror * x2), y1, max(mirror * x1, mirror * x2), y2)
    f, _ = figures(tmp_path, nplus(*m(0, 0, 1, 1)) + tie(*m(19, 0, 20, 1)) + nplus(*m(30, 0, 31, 1)))
    assert f["lub_max_um"] == pytest.approx(19.0, abs=0.1)


def test_lub_wells_excluded(tmp_path):
    # P+ in NWell is no tie, N+ in NWell is no N+ area outside a well: 19 um to the real tie
    well = [(NWELL, 4, -1, 7, 2), (NWELL, 39, -1, 42, 2)]
    f, _ = figures(tmp_path, nplus(0, 0, 1, 1) + tie(5, 0, 6, 1) + tie(19, 0, 20, 1)
                   + nplus(40, 0, 41, 1) + well)
    assert f["lub_max_um"] == pytest.approx(19.0, abs=0.1)


def test_lub_no_nplus_outside_a_well_reads_zero(tmp_path):
    f, text = figures(tmp_path, tie(0, 0, 1, 1) + nplus(10, 0, 11, 1) + [(NWELL, 9, -1, 12, 2)])
    assert f["lub_max_um"] == 0
    assert "no N+ area outside a well" in text


def test_lub_no_tie_is_not_a_number(tmp_path):
    out = run(draw(tmp_path, nplus(0, 0, 1, 1)))
    assert out.returncode == 0, out.stderr
    assert "lub_max_um = inf" in out.stdout


# --- wide-line spacing --------------------------------------------------------------------------

def pair(layer, wide, narrow, space, run=5.0, wide_left=True, wide_run=None):
    """A wide and a narrow line side by side along y, space apart; the wide line wide_run long."""
    wr = run if wide_run is None else wide_run
    if wide_left:
        return [(layer, 0, 0, wide, wr), (layer, wide + space, 0, wide + space + narrow, run)]
    return [(layer, 0, 0, narrow, run), (layer, narrow + space, 0, narrow + space + wide, wr)]


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("layer,name,limit", [(M1, "wide_space_m1", 0.22), (M2, "wide_space_m2", 0.24)])
@pytest.mark.parametrize("inside,count", [(0.0, 0), (0.01, 1)])
def test_wide_space_at_and_inside_the_limit(tmp_path, wide_left, layer, name, limit, inside, count):
    f, _ = figures(tmp_path, pair(layer, 0.5, 0.2, limit - inside, wide_left=wide_left))
    assert f[name] == count
    assert f["wide_space_violations"] == count


def test_wide_space_width_at_the_limit_is_not_wide(tmp_path):
    # 0.30 um on Metal1 and 0.39 um on Metal2 are not wider than the limit
    f, _ = figures(tmp_path, pair(M1, 0.30, 0.2, 0.21) + [(b[0], b[1] + 20, *b[2:]) for b in
                                                          [(M2, 0, 0, 0.39, 5), (M2, 0.62, 0, 0.82, 5)]])
    assert f["wide_space_violations"] == 0


@pytest.mark.parametrize("run,count", [(1.0, 0), (1.1, 1)])
def test_wide_space_run_above_1_um(tmp_path, run, count):
    f, _ = figures(tmp_path, pair(M1, 0.5, 0.2, 0.21, wide_run=run))
    assert f["wide_space_m1"] == count


def test_wide_space_two_wide_lines_one_violation(tmp_path):
    f, _ = figures(tmp_path, pair(M2, 0.5, 0.5, 0.23))
    assert f["wide_space_m2"] == 1


def test_wide_space_own_narrow_arm_is_no_violation(tmp_path):
    # a T: a 0.2 um arm off a 0.5 um line, and a 12 um plate with a 0.3 um arm, one shape each
    f, _ = figures(tmp_path, [(M1, 0, 0, 0.5, 5), (M1, 0.5, 2, 3, 2.2),
                              (M2, 0, 10, 12, 22), (M2, 12, 15, 14, 15.3)])
    assert f["wide_space_violations"] == 0


@pytest.mark.parametrize("layer,name", [(M1, "wide_space_m1"), (M3, "wide_space_m3")])
@pytest.mark.parametrize("space,run,count", [(0.6, 12, 0), (0.59, 12, 1), (0.59, 10, 0)])
def test_wide_space_10_um_lines(tmp_path, layer, name, space, run, count):
    # wider than 10 um over a run above 10 um: 0.6 um (0.59 um passes the 0.22 / 0.24 rule)
    f, _ = figures(tmp_path, pair(layer, 10.5, 10.5, space, run=run))
    assert f[name] == count
    assert f["wide_space_violations"] == count


@pytest.mark.parametrize("space,count", [(5.0, 0), (4.99, 1)])
def test_wide_space_topmetal2(tmp_path, space, count):
    f, _ = figures(tmp_path, pair(TM2, 5.5, 2.0, space, run=60))
    assert f["wide_space_tm2"] == count
    assert f["wide_space_violations"] == count


# --- input that must fail -----------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    assert run(str(tmp_path / "nothing.gds")).returncode != 0


def test_empty_gds_fails(tmp_path):
    assert run(draw(tmp_path, [])).returncode != 0


def test_zero_byte_and_garbled_gds_fail(tmp_path):
    (tmp_path / "zero.gds").write_bytes(b"")
    (tmp_path / "text.gds").write_text("not a GDS\n")
    assert run(str(tmp_path / "zero.gds")).returncode != 0
    assert run(str(tmp_path / "text.gds")).returncode != 0


def test_kit_unreadable_fails(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1))
    out = run(path, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert out.returncode != 0
    assert "lub_max_um" not in out.stdout
