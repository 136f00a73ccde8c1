"""Known answers for model/matrix.py (run: python3 -m pytest tests/test_matrix_model.py)."""
import pytest
import model.matrix as m


def test_composite_two_temperatures():
    # R_N7 drawn sizes (nine rhigh pieces): 4.89 kOhm at 27 C; at 125 C within +-1 %
    geo = m.BITS[7][0]
    r27 = m.composite(geo)
    assert 4.84e3 < r27 < 4.94e3
    assert abs(m.composite(geo, 125.0) / r27 - 1) < 0.01
    # each material alone moves the right way (a swapped sign would fail)
    assert m.rhigh(2, 16, 125.0) < m.rhigh(2, 16) < m.rhigh(2, 16, -40.0)
    assert m.rsil(2, 240, 125.0) > m.rsil(2, 240)
    # rhigh at -40 C: 1 + 2300e-6*67 + 2.1e-6*67^2 = 1.1635 (the card, resfit.sp)
    assert m.rhigh(2, 16, -40.0) / m.rhigh(2, 16) == pytest.approx(1.1635, abs=2e-4)


def test_range_and_order():
    assert m.resistance(0) > m.resistance(255)
    assert 13.4e3 <= m.resistance(0) < 13.5e3
    assert 7.85e3 < m.resistance(255) <= 7.95e3


def test_planted_bit_weight():
    # the chain alone is binary: D_7 / D_0 = 128, D_1 / D_0 = 2
    d = m._weights_alone(m.I_BENCH)
    assert d[7] / d[0] == pytest.approx(128, abs=1.5)
    assert d[1] / d[0] == pytest.approx(2, abs=0.05)


def test_parallel_resistor():
    # R = R_FIX + R_L || R_chain: with R_L equal to the chain, half the chain (a factor 2 fails)
    vals = {("N", k): 1000.0 for k in range(8)}
    vals.update({("P", k): 1e9 for k in range(8)})
    vals["FIX"], vals["L"] = 300.0, 8000.0
    assert m.chain(0, values=vals)[0] == pytest.approx(300.0 + 4000.0, rel=1e-9)
    vals["L"] = 24000.0
    assert m.chain(0, values=vals)[0] == pytest.approx(300.0 + 6000.0, rel=1e-9)
    # R_L compresses the steps towards code 0: the first step is smaller than the last
    r = m.all_codes()
    assert (r[0] - r[1]) < (r[254] - r[255])
    # the header's four parts: R_L about 95 kOhm, R_FIX about 300 Ohm
    assert m.composite(m.R_L) == pytest.approx(95e3, rel=0.01)
    assert m.composite(m.R_FIX) == pytest.approx(300.0, rel=0.01)


def test_budget_counts_every_rsil_piece():
    # a composite of two rsil pieces 0.5 x 10 um counts 40 squares, not 20
    saved = (m.R_FIX, dict(m.BITS), dict(m.W_TG), m.ORDER, m.R_L)
    try:
        base = m.budgets()["rsil_squares"]
        m.set_design((10.0, 4.0, 0.5, 10.0, 1, 2), saved[1], saved[2], saved[3], saved[4])
        extra = m.budgets()["rsil_squares"] - base
        assert extra == pytest.approx(40.0 - saved[0][3] / saved[0][2] * m._rsil_pieces(saved[0]), abs=1e-6)
    finally:
        m.set_design(*saved[:4], r_l=saved[4])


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


def test_split_keeps_resistance_and_heads():
    # series pieces keep their length: same resistance at 27 C and at the fast and slow corners
    g = (2.34, 4.0, 0.5, 131.04)
    for h in (m.split_rhigh(g, 9), m.split_rsil(g, 2), m.split_rsil(m.split_rhigh(g, 3), 2)):
        assert m.composite(h) == pytest.approx(m.composite(g), rel=2e-4)
        for proc, t in (("bcs", 125.0), ("wcs", -40.0)):
            assert m.composite(h, t, proc) / m.composite(h) == pytest.approx(
                m.composite(g, t, proc) / m.composite(g), rel=3e-4)
    # nine pieces: nine times as wide, 81 times the area, a ninth of the rhigh sigma
    h = m.split_rhigh((2.34, 4.0, 0.5, 1.0), 9)
    assert h[4] == 9 and 20 < h[0] < 21


def test_kit_mismatch_mean_and_area():
    # rmc.sp at tt, 10 samples x 8 instances: rhigh 2x4 um +1.98 % mean, 1.72 % sd; 20x50 um
    # +0.16 %, 0.14 % (the kit's nsmm draws have mean 1): the model's draw alike
    import numpy as np
    rng = np.random.default_rng(3)
    for w, l, mean, sd in ((2.0, 4.0, 1.98, 1.72), (20.0, 50.0, 0.16, 0.14)):
        x = np.array([m._piece_rel("rhigh", w, l, rng.standard_normal(3)) for _ in range(4000)]) * 100
        assert x.mean() == pytest.approx(mean, rel=0.2)
        assert x.std() == pytest.approx(sd, rel=0.2)


def test_weight_sigma_and_step_mc():
    # bits 0-6 near the 0.15 LSB plan, bit 7 within 0.3 LSB; every one of 40 fixed-seed draws meets
    # the step_mc row (0.4 %), as the range bench's 20 samples are to
    for k in range(7):
        assert m.weight_sigma_lsb(k) < 0.16
    assert m.weight_sigma_lsb(7) < 0.3
    assert m.mc_step_max(40, seed=5).max() < 0.4
