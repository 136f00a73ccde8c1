"""The logic bench's command (benches/logic.py): its parser on known logs, garbled and missing
output that must fail, and one run of the bench around the model."""
import os
import subprocess
import sys

import pytest

from project import case, load

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
logic = load("benches/logic.py")


def test_known_answer():
    figures = logic.parse(case("logic_ok.log"))
    assert figures["failures"] == 0 and figures["reset_unknowns"] == 0
    assert figures["checks"] == 2782 and figures["searches"] == 282
    assert figures["saturated"] == 6 and figures["margin_min_uv"] == pytest.approx(1.176)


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
