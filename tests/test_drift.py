"""Short tests of the drift bench's measurement (benches/drift.py): known answers, both orders
where it picks a worst, and garbled input that must fail."""
import os

import pytest

from project import load

drift = load("benches/drift.py")


def test_pp_known_answer():
    # 10 k at 27 C, 10.1 k cold, 9.95 k hot: (10.1 - 9.95) / 10 = 1.5 %
    pp, t_lo, t_hi = drift.drift_pp_pct([-40, 27, 125], [10100.0, 10000.0, 9950.0])
    assert pp == pytest.approx(1.5, abs=1e-9)
    assert (t_lo, t_hi) == (125, -40)


def test_pp_both_orders():
    # the same values listed the other way round give the same figure, extremes swapped
    pp1, lo1, hi1 = drift.drift_pp_pct([-40, 27, 125], [9950.0, 10000.0, 10100.0])
    pp2, lo2, hi2 = drift.drift_pp_pct([125, 27, -40], [10100.0, 10000.0, 9950.0])
    assert pp1 == pytest.approx(1.5) and pp2 == pytest.approx(1.5)
    assert (lo1, hi1) == (-40, 125) and (lo2, hi2) == (-40, 125)


def test_pp_is_relative_to_27c_not_to_the_extremes():
    # a factor of 2 in Zt at 27 C halves the figure: the reference is Zt(27 C)
    pp, _, _ = drift.drift_pp_pct([-40, 27, 125], [100.0, 200.0, 103.0])
    assert pp == pytest.approx(50.0)


def test_pp_rejects_bad_input():
    with pytest.raises(ValueError):
        drift.drift_pp_pct([-40, 125], [1.0, 2.0])          # no 27 C point
    with pytest.raises(ValueError):
        drift.drift_pp_pct([-40, 27], [1.0])                # unequal lengths
    with pytest.raises(ValueError):
        drift.drift_pp_pct([-40, 27], [1.0, -2.0])          # a sign flipped


def test_figures_parse_and_reject():
    log = 'noise\n"code = 162"\nzt_ohm = 1.0e4\nzt_ohm = 9.9e3\n'
    f = drift.figures(log)
    assert drift.one(f, "code") == 162
    assert f["zt_ohm"] == [1.0e4, 9.9e3]
    with pytest.raises(ValueError):
        drift.one(f, "zt_ohm")                               # two values, one expected
    with pytest.raises(ValueError):
        drift.one(f, "pp_pct")                               # missing
    with pytest.raises(ValueError):
        drift.figures("code = nan_or_garbage\n")             # garbled value


def test_range1_trim_cuts_the_transient_at_52us():
    body = "* trim\n.control\ntran 5n 66u 0 20n\nwrdata trim_wave.txt v(VOUT)\n.endc\n"
    assert drift.range1_trim(body) == body.replace("66u", "52u")
    with pytest.raises(ValueError):
        drift.range1_trim(body.replace("66u", "52u"))                 # no 66 us line
    with pytest.raises(ValueError):
        drift.range1_trim(body + "tran 5n 66u 0 20n\n")               # two of them


def test_range1_trim_on_the_trim_deck():
    body = drift.range1_trim(drift.body_of("benches/trim.sp"))
    assert "tran 5n 52u 0 20n" in body and "66u" not in body


# --- the logic's image in the decks that the command benches build (drift, trim_vref, zt_supply)

COSIM_LINE = '.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl_fuse.vvp"]\n'


def test_deck_names_the_image_in_the_run_folder(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    text = drift.deck("t", ".temp 27\n", COSIM_LINE + ".include ip/alnorm_tia.spice\n", 85)
    assert 'sim_args=["./ctrl_fuse.vvp"]' in text
    assert "$ROOT" not in text and "build/cosim" not in text
    assert ".temp 85" in text and f".include {drift.ROOT}/ip/alnorm_tia.spice" in text


def test_copy_cosim_copies_the_named_image(tmp_path, monkeypatch):
    root = tmp_path / "Proj"                      # upper case in the path, as a checkout may have
    (root / "build" / "cosim").mkdir(parents=True)
    (root / "build" / "cosim" / "ctrl_fuse.vvp").write_text("image")
    monkeypatch.setattr(drift, "ROOT", str(root))
    run = tmp_path / "run"
    run.mkdir()
    drift.copy_cosim(str(run), 'x sim_args=["./ctrl_fuse.vvp"]\n')
    assert (run / "ctrl_fuse.vvp").read_text() == "image"


def test_copy_cosim_missing_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(drift, "ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="make cosim"):
        drift.copy_cosim(str(tmp_path), 'x sim_args=["./ctrl_fuse.vvp"]\n')


def test_run_failed_reads_the_log():
    assert not drift.run_failed(0, "Note: Simulation executed from .control section\n")
    assert drift.run_failed(1, "")
    assert drift.run_failed(0, "/tmp/a/ctrl_fuse.vvp: Unable to open input file.\n")
    assert drift.run_failed(0, "Error: no such vector v(x)\n")
    assert drift.run_failed(0, "tran simulation(s) aborted\n")
