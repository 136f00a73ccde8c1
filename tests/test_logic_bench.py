"""The logic bench's command (benches/logic.py): its parser on known logs, garbled and missing
output that must fail, one run of the bench around the model, and the planted fault read_sar
(tests/faults/read_sar.patch) applied to a copy, which the bench must catch."""
import os
import shutil
import subprocess
import sys

import pytest

from project import case, load, patched_copy

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
logic = load("benches/logic.py")


def test_known_answer():
    figures = logic.parse(case("logic_ok.log"))
    assert figures["failures"] == 0 and figures["reset_unknowns"] == 0
    assert figures["checks"] == 2782 and figures["searches"] == 282
    assert figures["saturated"] == 6 and figures["margin_min_uv"] == pytest.approx(1.176)
    assert (figures["readback_checks"], figures["verify_cases"], figures["read_cases"]) == (512, 42, 8)


@pytest.mark.parametrize("name", ["readback_checks", "verify_cases", "read_cases"])
def test_no_read_mode_checks_fails(name):
    text = case("logic_ok.log").replace(f"{name} = ", f"{name} = 0\nstale_{name} = ")
    with pytest.raises(ValueError, match="no read-mode checks"):
        logic.parse(text)


def test_misses_counted_and_listed():
    text = case("logic_misses.log")
    figures = logic.parse(text)
    assert (figures["failures"], figures["reset_unknowns"]) == (2, 1)
    listed = logic.misses(text)
    assert len(listed) == 3
    assert any("test_drop_after1" in line for line in listed)


@pytest.mark.parametrize("name, why", [("logic_truncated.log", "closing line"),
                                       ("logic_garbled.log", "no number"),
                                       ("logic_missing_figure.log", "missing: reset_unknowns"),
                                       ("logic_miscount.log", "lines list a case"),
                                       ("logic_stray_line.log", "unparsed line")])
def test_bad_logs_fail(name, why):
    with pytest.raises(ValueError, match=why):
        logic.parse(case(name))


def test_empty_and_repeated_fail():
    with pytest.raises(ValueError):
        logic.parse("")
    text = case("logic_ok.log").replace("failures = 0\n", "failures = 0\nfailures = 0\n")
    with pytest.raises(ValueError, match="twice"):
        logic.parse(text)


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES + ["benches/logic/absent.sv"])
    with pytest.raises(RuntimeError):
        logic.build_and_run(str(tmp_path))


def test_bench_runs_clean(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    res = subprocess.run([sys.executable, "benches/logic.py"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    figures = logic.parse(open(os.path.join(tmp_path, "logic_tb.log")).read())
    listed = "\n".join(logic.misses(res.stdout))
    assert figures["failures"] == 0, listed
    assert figures["reset_unknowns"] == 0, listed
    assert figures["offset_moves"] > 0
    # walking ones and zeros: 16 words, 8 bits of code and code_out, read at once and a clock on;
    # 3 dies x 2 ranges x 7 words verified; read-back, 6 mid-search entries, read after done
    assert (figures["readback_checks"], figures["verify_cases"], figures["read_cases"]) == (512, 42, 8)


def _copy_logic_tb(tmp_path, old, new):
    """A copy of the project with one edit to benches/logic/logic_tb.sv; its root."""
    root = tmp_path / "copy"
    for sub in ("rtl", "model", "benches"):
        shutil.copytree(os.path.join(ROOT, sub), root / sub)
    tb = root / "benches" / "logic" / "logic_tb.sv"
    text = tb.read_text()
    assert old in text
    tb.write_text(text.replace(old, new))
    return root


def test_floating_input_fails(tmp_path, monkeypatch):
    # read_en left untied, as it was when the port was added: the search would run on x
    root = _copy_logic_tb(tmp_path, ".read_en(read_en), ", "")
    monkeypatch.setattr(logic, "ROOT", str(root))
    with pytest.raises(RuntimeError, match="floating"):
        logic.build_and_run(str(tmp_path / "run"))


def test_planted_read_sar_is_caught(tmp_path):
    # read mode leaving the search register on the matrix: read-back, verify and the read-mode
    # reset cases must miss; the bench still finishes and lists each miss
    root = patched_copy(tmp_path / "copy", "read_sar.patch", ("rtl", "model", "benches"))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    res = subprocess.run([sys.executable, "benches/logic.py"], cwd=root, env=env,
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    figures = logic.parse(open(os.path.join(tmp_path, "run", "logic_tb.log")).read())
    assert figures["failures"] > 0
    listed = logic.misses(res.stdout)
    for name in ("readback_walking", "verify_typical", "read_enter_after8",
                 "reset_clock_low_test1_cmp0_read1"):
        assert any(f"miss {name}:" in line for line in listed), name
    # the search itself is not touched: no search case misses
    assert not any("miss spread_" in line or "miss offset_" in line for line in listed)
