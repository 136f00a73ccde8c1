"""Short tests of the datasheet's electrical-characteristics generator (doc/datasheet.py)."""
import os

import pytest

from project import load

datasheet = load("doc/datasheet.py")

SPECS = [{"name": "trim", "figure": "trim.zt_err_pct", "min": -1.5, "max": 1.5, "unit": "%",
          "about": "Zt error after trim"},
         {"name": "step_mc", "figure": "matrix_mc.step_max_pct", "max": 0.4, "unit": "%",
          "samples": 20, "about": "Step across mismatch"}]


def write_csv(path, rows):
    with open(path, "w") as f:
        f.write("row,where,value,unit,netlist\n")
        f.writelines(f"{r},{w},{v},%,schematic\n" for r, w, v in rows)


def test_min_typ_max_known_answer(tmp_path):
    write_csv(tmp_path / "v.csv", [("trim", "slow_cold", "0.03"), ("trim", "tt", "0.13"), ("trim", "slow_hot", "0.21"),
                                   ("trim", "fast_cold", "-0.20"), ("step_mc", "tt sample 2", "0.36"),
                                   ("step_mc", "tt sample 1", "0.30")])
    lines = datasheet.table(SPECS, datasheet.values(tmp_path / "v.csv"))
    trim = lines[2].split(" | ")
    assert trim[1:4] == ["-0.2", "0.13", "0.21"]          # min over corners, tt, max
    assert "fast_cold, slow_cold, slow_hot, tt" in lines[2] and "extracted" in lines[2]
    step = lines[3].split(" | ")
    assert step[1:4] == ["0.3", "", "0.36"]               # samples: no typical
    assert "20 samples at tt" in lines[3] and "matrix extracted" in lines[3]


def test_missing_or_garbled_values_fail(tmp_path):
    write_csv(tmp_path / "v.csv", [("trim", "tt", "0.13")])
    with pytest.raises(ValueError):                       # step_mc has no value
        datasheet.table(SPECS, datasheet.values(tmp_path / "v.csv"))
    write_csv(tmp_path / "v.csv", [("trim", "tt", "n/a")])
    with pytest.raises(ValueError):
        datasheet.values(tmp_path / "v.csv")
    with pytest.raises(ValueError):                       # a bench with no known source
        datasheet.table([{"name": "x", "figure": "nobench.y"}], {"x": [("tt", 1.0)]})


def test_splice_needs_both_markers():
    sheet = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    out = datasheet.splice(sheet, ["| a |"], "the run")
    assert "old" not in out and "Run: the run" in out and out.endswith("tail\n")
    with pytest.raises(ValueError):
        datasheet.splice("no markers\n", ["| a |"], "r")


def test_a_missed_row_says_where(tmp_path):
    spec = [{"name": "zt_supply", "figure": "zt_supply.shift_pct", "max": 0.3, "unit": "%",
             "about": "Zt shift with VDDA"},
            {"name": "pm", "figure": "loop.pm_deg", "min": 55, "unit": "deg", "about": "Phase margin"}]
    write_csv(tmp_path / "v.csv", [("zt_supply", "tt", "0.28"), ("zt_supply", "slow_hot", "0.57"),
                                   ("zt_supply", "slow_cold", "0.566"), ("pm", "tt", "60"),
                                   ("pm", "fast_hot", "54.9")])
    lines = datasheet.table(spec, datasheet.values(tmp_path / "v.csv"))
    assert "<= 0.3 - missed at slow_cold, slow_hot |" in lines[2]
    assert ">= 55 - missed at fast_hot |" in lines[3]


def test_a_met_row_says_nothing_more(tmp_path):
    write_csv(tmp_path / "v.csv", [("trim", "tt", "1.5"), ("trim", "slow_cold", "-1.5"),
                                   ("step_mc", "tt sample 1", "0.4")])
    lines = datasheet.table(SPECS, datasheet.values(tmp_path / "v.csv"))
    assert "missed" not in "".join(lines)
