"""Known answers for model/matrix.py (run: python3 -m pytest tests/test_matrix_model.py)."""
import pytest
import model.matrix as m


def test_composite_two_temperatures():
    # R_N7 drawn sizes: 4.26 kOhm at 27 C (resfit.sp at tt: 4.2575 kOhm, 0.93 % p-p): at 125 C within +-1 %
    geo = m.BITS[7][0]
    r27 = m.composite(geo)
    assert 4.2e3 < r27 < 4.32e3
    assert abs(m.composite(geo, 125.0) / r27 - 1) < 0.01
    # each material alone moves the right way (a swapped sign would fail)
    assert m.rhigh(2, 16, 125.0) < m.rhigh(2, 16) < m.rhigh(2, 16, -40.0)
    assert m.rsil(2, 240, 125.0) > m.rsil(2, 240)
    # rhigh at -40 C: 1 + 2300e-6*67 + 2.1e-6*67^2 = 1.1635 (the card, resfit.sp)
    assert m.rhigh(2, 16, -40.0) / m.rhigh(2, 16) == pytest.approx(1.1635, abs=2e-4)


def test_range_and_order():
    assert m.resistance(0) > m.resistance(255)
    assert 13.6e3 <= m.resistance(0) < 13.7e3
    assert 7.6e3 < m.resistance(255) <= 7.8e3


def test_planted_bit_weight():
    lsb = (m.resistance(0) - m.resistance(255)) / 255
    assert (m.resistance(0) - m.resistance(128)) / lsb == pytest.approx(128, abs=1)
    assert (m.resistance(0) - m.resistance(1)) / lsb == pytest.approx(1, abs=0.1)


def test_split_ratio():
    assert m.rsil_rhigh_ratio() == pytest.approx(0.719, rel=0.012)


@pytest.mark.parametrize("bad", [-1, 256, 3.5, "7", None, True])
def test_garbled_code_raises(bad):
    with pytest.raises(ValueError):
        m.resistance(bad)


def test_tg_table_and_voltage():
    # matrix_tgw.sp: a 10 um nmos alone is 202 Ohm at 1.0 V, tt; at slow_cold the nmos is off by
    # 2.0 V and the pmos carries the current (nmos 1, pmos 85.4 uS/um at 2.0 V)
    assert m.rtg(10, 1e-9, 1.0, "tt") == pytest.approx(1 / 496e-5, rel=1e-3)
    assert m.rtg(10, 10, 2.0, "slow_cold") == pytest.approx(1 / (10 * (1 + 85.4) * 1e-6), rel=1e-3)
    assert m.rtg(10, 10, 1.0, "slow_hot") > m.rtg(10, 10, 1.0, "tt") > m.rtg(10, 10, 1.0, "fast_cold")
    with pytest.raises(ValueError):
        m.rtg(0, 10)


def test_tg_node_voltage_follows_lower_bits():
    # ascending chain: bit 7's TG sits higher with the lower bits off than with them on
    v_off = m.chain(128)[1][7][0]
    v_on = m.chain(255)[1][7][0]
    assert v_off > v_on > 1.0
    assert m.chain(1)[1][0][0] == 1.0


@pytest.mark.parametrize("corner", ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"])
def test_step_at_every_corner(corner):
    # the locked step row is 0.4 %; range.sp on the schematic gave 0.297..0.325 %
    assert m.step_pct(m.corner_codes(corner)).max() < 0.36
