"""Short tests of the curves' own arithmetic (doc/plots.py): range 2's axis on the code plot."""
import pytest

from project import load

plots = load("doc/plots.py")


def write_csv(path, rows):
    with open(path, "w") as f:
        f.write("row,where,value,unit,netlist\n")
        f.writelines(f"{r},{w},{v},%,schematic\n" for r, w, v in rows)


def test_divider_ratio_known_answer():
    assert plots.divider_ratio(0.0, 0.0) == pytest.approx(0.25)
    # Zt 2 % high and Zt2 1 % low: 0.25 * 0.99 / 1.02
    assert plots.divider_ratio(2.0, -1.0) == pytest.approx(0.242647, rel=1e-5)
    # the errors in the other order give another ratio (no swap of the arguments passes)
    assert plots.divider_ratio(-1.0, 2.0) == pytest.approx(0.257576, rel=1e-5)


def test_corner_values_takes_the_five_corners_only(tmp_path):
    rows = [("trim", c, str(i / 10)) for i, c in enumerate(plots.CORNERS)]
    rows += [("trim", "tt sample 3", "9"), ("zt2_corners", "tt", "5"), ("noise", "tt temp=125", "7")]
    write_csv(tmp_path / "values.csv", rows)
    got = plots.corner_values(str(tmp_path), "trim")
    assert got == {c: i / 10 for i, c in enumerate(plots.CORNERS)}


def test_corner_values_missing_corner_fails(tmp_path):
    write_csv(tmp_path / "values.csv", [("trim", "tt", "0.1"), ("trim", "slow_cold", "0.2")])
    with pytest.raises(ValueError, match="slow_hot"):
        plots.corner_values(str(tmp_path), "trim")


def test_corner_values_garbled_value_fails(tmp_path):
    write_csv(tmp_path / "values.csv", [("trim", c, "n/a") for c in plots.CORNERS])
    with pytest.raises(ValueError):
        plots.corner_values(str(tmp_path), "trim")


def test_corner_values_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.corner_values(str(tmp_path), "trim")
