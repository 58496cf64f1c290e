"""Short tests of the behavioural model: known answers tight enough to catch a factor of 2 or a
swapped sign, and inputs that must fail."""

import numpy as np
import pytest

from aalmic_py.model import Params, code_density, convert, leak_fit, sndr

LSB = 0.3 / 1024


def test_ideal_codes():
    p = Params()
    vin = 0.15 + (np.array([0, 1, 511, 512, 1023]) + 0.5) * LSB
    assert list(convert(vin, p)) == [0, 1, 511, 512, 1023]


def test_over_range_clips():
    assert list(convert([0.05, 0.55], Params())) == [0, 1023]


def test_ideal_code_density():
    dnl, missing = code_density(Params())
    assert missing == 0
    assert np.max(np.abs(dnl)) < 0.05


def test_read_disturb_follows_plan_formula():
    # the plan's estimate: DNL about (Cp / C) x 510 LSB
    for k in (0.001, 0.002):
        dnl, _ = code_density(Params(k_read=k))
        assert dnl.max() == pytest.approx(510 * k, rel=0.3)


def test_share_charge_makes_missing_codes():
    # a constant 1 LSB on each trial moves every later trial of a path: codes vanish
    dnl, missing = code_density(Params(q_share=LSB))
    assert missing > 100
    dnl_small, missing_small = code_density(Params(q_share=0.1 * LSB))
    assert missing_small == 0
    assert dnl_small.max() < 0.5


def test_copy_error_sign_matters():
    # a copy error changes the transfer curve; opposite signs move the codes opposite ways
    x = np.array([0.2, 0.3, 0.4])
    up = convert(x, Params(e_copy=((0.15, 2 * LSB), (0.45, 2 * LSB))))
    down = convert(x, Params(e_copy=((0.15, -2 * LSB), (0.45, -2 * LSB))))
    ideal = convert(x, Params())
    assert np.all(up <= ideal) and np.all(down >= ideal) and np.any(up != down)


def test_comparator_offset_is_a_shift():
    # a +1 LSB comparator offset needs VIN 1 LSB higher for the same code
    x = 0.15 + (np.arange(100, 900, 37) + 0.5) * LSB
    shifted = convert(x + LSB, Params(v_os=LSB))
    assert np.array_equal(shifted, convert(x, Params()))


def test_sndr_quantisation_only():
    db, f = sndr(Params())
    assert db == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.4)
    assert f == pytest.approx(240e3, rel=0.01)


def test_sndr_with_noise_falls():
    db, _ = sndr(Params(noise=True, n_cmp=100e-6))
    assert db < 59


def test_leak_fit_known_answer():
    g, v0 = leak_fit([0.45, 0.30], [-3e-6, 0.0])
    assert g == pytest.approx(2e-5)
    assert v0 == pytest.approx(0.30)
    g2, _ = leak_fit([0.30, 0.45], [0.0, -3e-6])      # same in the other order
    assert g2 == pytest.approx(g)


def test_leak_fit_needs_two_levels():
    with pytest.raises(ValueError):
        leak_fit([0.3, 0.3], [1e-6, 2e-6])
    with pytest.raises(ValueError):
        leak_fit([0.3], [1e-6, 2e-6])


def test_leakage_droop_moves_codes():
    x = np.array([0.2, 0.3, 0.4])
    held = convert(x, Params(leak_g=1e-3, leak_v0=0.15))
    assert np.any(held != convert(x, Params()))


def test_level_table_interpolates_and_holds():
    from aalmic_py.model import at_level
    table = ((0.45, -3e-4), (0.15, 1e-4))
    assert at_level(table, 0.30) == pytest.approx(-1e-4)
    assert at_level(table, 0.10) == pytest.approx(1e-4)
    assert at_level(table, 0.50) == pytest.approx(-3e-4)
    assert at_level(2e-5, 0.3) == 2e-5


def test_level_table_needs_two_levels():
    from aalmic_py.model import at_level
    with pytest.raises(ValueError):
        at_level(((0.15, 1e-4),), 0.3)
    with pytest.raises(ValueError):
        at_level(((0.15, 1e-4), (0.15, 2e-4)), 0.3)


def test_copy_charge_against_level_bends_the_transfer():
    # a write residue that grows with level is a gain error: codes at the top move, not the bottom
    x = np.array([0.16, 0.44])
    flat = convert(x, Params(q_copy=0.0))
    slope = convert(x, Params(q_copy=((0.15, 0.0), (0.45, -4 * LSB))))
    assert slope[0] == flat[0]
    assert slope[1] > flat[1]


def test_compare_sees_the_buffer_error():
    # a positive buffer error raises every copy and BO at the compare: the codes fall
    x = 0.15 + (np.array([100, 500, 900]) + 0.5) * LSB
    p = Params(e_copy=((0.15, 3 * LSB), (0.45, 3 * LSB)))
    assert np.all(convert(x, p) < convert(x, Params()))
