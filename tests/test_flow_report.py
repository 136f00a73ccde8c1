"""Short tests of the flow bench's report reader (benches/flow.py): known answers from small
excerpts in tests/cases/flow_*, the worst corner picked in both orders, and missing, garbled or
incomplete reports that must fail."""
import os
import shutil

import pytest

from project import case, load

HERE = os.path.dirname(__file__)
flow = load("benches/flow.py")


def test_sta_known_answer():
    slow = flow.read_sta(case("flow_sta_slow.log"), "slow")
    fast = flow.read_sta(case("flow_sta_fast.log"), "fast")
    assert slow == {"setup": 9.7162, "hold": 0.3352, "electrical": 0, "antenna": 0}
    # a negative hold slack keeps its sign
    assert fast == {"setup": 9.8859, "hold": -0.0421, "electrical": 1, "antenna": 0}


def test_worst_in_both_orders():
    slow = flow.read_sta(case("flow_sta_slow.log"), "slow")
    fast = flow.read_sta(case("flow_sta_fast.log"), "fast")
    for sta in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        # setup is worse at slow, hold at fast: each figure takes its own worse corner
        assert flow.worst(sta, "setup") == (9.7162, "slow")
        assert flow.worst(sta, "hold") == (-0.0421, "fast")
        out = flow.figures(sta, 3)
        assert out["setup_slack_ns"] == 9.7162
        assert out["hold_slack_ns"] == -0.0421
        assert out["route_violations"] == 3 + 0 + 1
    # the corners swapped in value: the worst follows the value, not the name
    swapped = {"slow": dict(slow, setup=9.9, hold=-0.5), "fast": dict(fast, setup=9.1, hold=0.2)}
    assert flow.worst(swapped, "setup") == (9.1, "fast")
    assert flow.worst(swapped, "hold") == (-0.5, "slow")


def test_worst_needs_both_corners():
    slow = flow.read_sta(case("flow_sta_slow.log"), "slow")
    with pytest.raises(ValueError):
        flow.worst({"slow": slow}, "setup")


def test_sta_rejects_bad_reports():
    with pytest.raises(ValueError, match="lacks"):
        flow.read_sta(case("flow_sta_truncated.log"), "slow")
    with pytest.raises(ValueError, match="check_setup"):
        flow.read_sta(case("flow_sta_unclean.log"), "slow")
    with pytest.raises(ValueError, match="corner"):
        flow.read_sta(case("flow_sta_fast.log"), "slow")           # the other corner's log
    text = case("flow_sta_slow.log")
    with pytest.raises(ValueError):
        flow.read_sta(text.replace("min 0.3352", "min INF"), "slow")      # no path timed
    with pytest.raises(ValueError):
        flow.read_sta(text.replace("min 0.3352", "min 1e+30"), "slow")
    with pytest.raises(ValueError):
        flow.read_sta(text.replace("max 9.7162", "max 9,7162"), "slow")   # garbled number
    with pytest.raises(ValueError, match="twice"):
        flow.read_sta(text + "worst slack max 3.0\n", "slow")
    with pytest.raises(ValueError):
        flow.read_sta(text.replace("alnorm_electrical 0 0 0", "alnorm_electrical 0 0"), "slow")
    with pytest.raises(ValueError):
        flow.read_sta(text.replace("alnorm_antenna_nets 0", "alnorm_antenna_nets"), "slow")
    with pytest.raises(ValueError):
        flow.read_sta("", "slow")


def test_route_known_answer_and_clean():
    assert flow.read_route(case("flow_route_metrics.json"), case("flow_route_drc.rpt")) == 3
    assert flow.read_route(case("flow_route_metrics_clean.json"),
                           case("flow_route_drc_clean.rpt")) == 0


def test_route_rejects_bad_reports():
    with pytest.raises(ValueError, match="lists"):
        # the metric says 0, the report lists three
        flow.read_route(case("flow_route_metrics_clean.json"), case("flow_route_drc.rpt"))
    with pytest.raises(ValueError, match="lists"):
        flow.read_route(case("flow_route_metrics.json"), case("flow_route_drc_clean.rpt"))
    with pytest.raises(ValueError, match="JSON"):
        flow.read_route(case("flow_route_metrics.json")[:40], "")
    with pytest.raises(ValueError, match="count"):
        flow.read_route('{"detailedroute__route__drc_errors__iter:0": 4}', "")
    with pytest.raises(ValueError, match="count"):
        flow.read_route('{"detailedroute__route__drc_errors": -1}', "")
    with pytest.raises(ValueError, match="starts"):
        flow.read_route(case("flow_route_metrics_clean.json"), "garbage\n")


def test_design_figures():
    assert flow.read_design(case("flow_finish_metrics.json")) == (167, 2476.66)
    with pytest.raises(ValueError):
        flow.read_design('{"finish__design__instance__count__stdcell": 167}')


def _work(tmp_path, slow="flow_sta_slow.log", fast="flow_sta_fast.log"):
    """A run's folder as flow/run.sh leaves it, from the cases."""
    stage = os.path.join("ihp-sg13g2", "alnorm_ctrl", "base")
    layout = {
        os.path.join("sta", "slow.log"): slow,
        os.path.join("sta", "fast.log"): fast,
        os.path.join("logs", stage, "5_2_route.json"): "flow_route_metrics.json",
        os.path.join("reports", stage, "5_route_drc.rpt"): "flow_route_drc.rpt",
        os.path.join("logs", stage, "6_report.json"): "flow_finish_metrics.json",
    }
    for dest, src in layout.items():
        os.makedirs(os.path.dirname(tmp_path / dest), exist_ok=True)
        shutil.copy(os.path.join(HERE, "cases", src), tmp_path / dest)
    return tmp_path


def test_read_work_known_answer(tmp_path):
    out = flow.read_work(str(_work(tmp_path)))
    assert out["route_violations"] == 4          # 3 DRC + 1 over max capacitance (fast)
    assert out["setup_slack_ns"] == 9.7162
    assert out["hold_slack_ns"] == -0.0421
    assert (out["cells"], out["cell_area_um2"]) == (167, 2476.66)
    assert list(out)[:3] == ["route_violations", "setup_slack_ns", "hold_slack_ns"]


def test_read_work_missing_report_fails(tmp_path):
    work = _work(tmp_path)
    os.remove(work / "sta" / "fast.log")
    with pytest.raises(ValueError, match="missing"):
        flow.read_work(str(work))


def test_main_exits_nonzero_on_a_bad_report(tmp_path, capsys):
    work = _work(tmp_path, fast="flow_sta_truncated.log")
    assert flow.main(["--read", str(work)]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out
    assert flow.main(["--read", str(_work(tmp_path / "ok"))]) == 0
    printed = capsys.readouterr().out
    assert "route_violations = 4\n" in printed and "hold_slack_ns = -0.0421\n" in printed
