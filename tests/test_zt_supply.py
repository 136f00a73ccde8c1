"""Short tests of the supply bench's measurement (benches/zt_supply.py): the corner header's VDDA and
temperature lines, the shift's known answer, the worst picked in both orders, and bad input that
must fail."""
import pytest

from project import load

zs = load("benches/zt_supply.py")

HEADER = "* corner tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n"


def test_with_vdda_rewrites_the_one_vdd_line():
    new = zs.with_vdda(HEADER, 3.0)
    assert new == HEADER.replace(".param vdd=3.3\n", ".param vdd=3\n")   # VDDD's line untouched
    assert ".param vdd=3.6\n" in zs.with_vdda(HEADER.replace("vdd=3.3", "vdd = 3.3"), 3.6)


def test_with_vdda_rejects_zero_or_two_lines():
    with pytest.raises(ValueError):
        zs.with_vdda(HEADER.replace(".param vdd=3.3\n", ""), 3.0)            # no VDDA line
    with pytest.raises(ValueError):
        zs.with_vdda(HEADER + ".param vdd=3.3\n", 3.0)                       # two VDDA lines


def test_header_temp():
    assert zs.header_temp(HEADER.replace(".temp 27", ".temp -40")) == -40.0
    with pytest.raises(ValueError):
        zs.header_temp(HEADER.replace(".temp 27\n", ""))                     # no .temp line
    with pytest.raises(ValueError):
        zs.header_temp(HEADER + ".temp 125\n")                               # two .temp lines


def test_shift_known_answer():
    # Zt 9.9 k, 10 k, 10.15 k: shifts -1 %, 0, +1.5 %; the worst is +1.5 % at 3.6 V
    shift, v, shifts = zs.supply_shift_pct([3.0, 3.3, 3.6], [9900.0, 10000.0, 10150.0])
    assert shift == pytest.approx(1.5) and v == 3.6
    assert shifts == pytest.approx([-1.0, 0.0, 1.5])


def test_shift_worst_both_orders():
    # the larger shift at 3.0 V this time, and below: |-1.5 %| beats +1 %, reported positive
    shift, v, shifts = zs.supply_shift_pct([3.0, 3.3, 3.6], [9850.0, 10000.0, 10100.0])
    assert shift == pytest.approx(1.5) and v == 3.0 and shifts[0] == pytest.approx(-1.5)
    # the same pairs listed the other way round give the same worst
    shift, v, _ = zs.supply_shift_pct([3.6, 3.3, 3.0], [10100.0, 10000.0, 9850.0])
    assert shift == pytest.approx(1.5) and v == 3.0


def test_shift_is_relative_to_the_reference_vdda():
    # Zt 5 k at 3.0 V against 10 k at 3.3 V: -50 %, not the +100 % of 10 k against 5 k
    shift, v, shifts = zs.supply_shift_pct([3.0, 3.3, 3.6], [5000.0, 10000.0, 10000.0])
    assert shift == pytest.approx(50.0) and v == 3.0 and shifts[0] == pytest.approx(-50.0)
    # another reference: 10 k against 5 k at 3.0 V is +100 %
    assert zs.supply_shift_pct([3.0, 3.3], [5000.0, 10000.0], v_ref=3.0)[0] == pytest.approx(100.0)


def test_shift_rejects_bad_input():
    with pytest.raises(ValueError):
        zs.supply_shift_pct([3.0, 3.3, 3.6], [1e4, 1e4])                 # unequal lengths
    with pytest.raises(ValueError):
        zs.supply_shift_pct([3.3], [1e4])                                # one pair
    with pytest.raises(ValueError):
        zs.supply_shift_pct([3.0, 3.3], [-1e4, 1e4])                     # a sign flipped
    with pytest.raises(ValueError):
        zs.supply_shift_pct([3.0, 3.3], [0.0, 1e4])                      # zero
    with pytest.raises(ValueError):
        zs.supply_shift_pct([3.0, 3.3], [float("nan"), 1e4])             # no number
    with pytest.raises(ValueError):
        zs.supply_shift_pct([3.0, 3.6], [1e4, 1e4])                      # no Zt at 3.3 V


def test_vtag_names_each_vdda_apart():
    assert [zs.vtag(v) for v in zs.VDDAS] == ["3v0", "3v3", "3v6"]
