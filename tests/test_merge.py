"""Known answers for layout/merge.py, the merged extracted netlist."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "extracted_fingers.spice")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge  # noqa: E402


def devices(lines):
    return {ln.split()[0]: ln.split() for ln in lines if ln.startswith("X")}


def params(tok):
    return dict(p.split("=", 1) for p in tok if "=" in p)


def test_fingers_merge_into_one_device():
    out, (fingers, written, dummies) = merge.merge(merge.read_lines(CASE))
    assert (fingers, written, dummies) == (5, 2, 1)
    dev = devices(out)
    assert "X3" not in dev and "X1" not in dev and "X2" not in dev
    p = params(dev["X0"])
    # three 10 um fingers: w 30 um, ng 3 (a factor of 2 or a lost finger fails)
    assert (p["w"], p["ng"], p["l"]) == ("30u", "3", "0.7u")
    # X1 was written with drain and source the other way round: its areas follow its terminals
    assert dev["X0"][1:5] == ["A", "G", "B", "VSS"]
    assert float(p["ad"]) == pytest.approx(1.9e-12 + 1.9e-12 + 1.9e-12)
    assert float(p["as"]) == pytest.approx(3.4e-12 + 3.4e-12 + 1.9e-12)
    assert params(dev["X4"])["ng"] == "1"


def test_other_lines_kept():
    out, _ = merge.merge(merge.read_lines(CASE))
    text = "\n".join(out)
    assert "C0 A VSS 3.5f" in text and "X5 A B VSS rsil" in text and "C1 body_x A 2.0f" in text
    # a floating resistor-body net: 1 TOhm to ground, not 1e15 Ohm
    assert "Rfloat0 body_x 0 1e12" in text and "1e15" not in text
    assert text.index(".ends") > text.index("X0 A G B")


def test_dummy_resistor_net_tied():
    # X6 shorted head to head on a net held by nothing else: tied; X7 on A, held by X0: not tied
    out = merge.tie_dummy_nets(merge.merge(merge.read_lines(CASE))[0])
    ties = [ln for ln in out if ln.startswith("Rfloat_dummy")]
    assert ties == ["Rfloat_dummy0 dum1 0 1e12"]
    assert out.index(ties[0]) < max(i for i, ln in enumerate(out) if ln.startswith(".ends"))


def test_missing_or_garbled_input_fails(tmp_path):
    run = [sys.executable, os.path.join(ROOT, "layout", "merge.py")]
    assert subprocess.run(run + [str(tmp_path / "none.spice"), str(tmp_path / "o.spice")]).returncode != 0
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt blk A G B VSS\nX0 A G B VSS sg13_hv_nmos w=10u l=0.7u junk\n.ends\n")
    assert subprocess.run(run + [str(bad), str(tmp_path / "o.spice")]).returncode != 0
    bad.write_text(".subckt blk A G B VSS\nX0 A G B VSS sg13_hv_nmos w=1x0u l=0.7u\n.ends\n")
    assert subprocess.run(run + [str(bad), str(tmp_path / "o.spice")]).returncode != 0
    bad.write_text("* no subcircuit\nC0 A B 1f\n")
    assert subprocess.run(run + [str(bad), str(tmp_path / "o.spice")]).returncode != 0
    ok = subprocess.run(run + [CASE, str(tmp_path / "o.spice")], capture_output=True, text=True)
    assert ok.returncode == 0 and "5 fingers, 1 dummies dropped, 2 devices" in ok.stdout
