"""Known answers for model/matrix.py (run: python3 -m pytest tests/test_matrix_model.py)."""
import pytest
import model.matrix as m


def test_composite_two_temperatures():
    # R_N7 drawn sizes: 6.10 kOhm at 27 C; resfit.sp gives 0.93 % p-p: at 125 C within +-1 %
    geo = m.BITS[7][0]
    r27 = m.composite(geo)
    assert 6.0e3 < r27 < 6.2e3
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
