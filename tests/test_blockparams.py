"""Reading the model's parameters from block runs."""

import pytest

from aalmic_py.blockparams import copy_errors, with_bound

LSB = 0.3 / 1024

GOOD = """noise line
level 0.15: K = 0.1500, F = 0.15029, error 0.99 LSB
level 0.25: K = 0.2500, F = 0.2499, error -0.34 LSB
level 0.35: K = 0.3500, F = 0.3500, error 0 LSB
level 0.45: K = 0.4490, F = 0.4480, error -3.41 LSB
err_max_lsb = 0.99
"""


def test_known_table():
    table = copy_errors(GOOD)
    assert [round(v, 4) for v, _ in table] == [0.15, 0.25, 0.35, 0.449]
    assert table[0][1] == pytest.approx(0.29e-3)      # F - K, volts, not LSB
    assert table[3][1] == pytest.approx(-1.0e-3)       # the sign of F - K kept


def test_missing_level_fails():
    with pytest.raises(ValueError):
        copy_errors(GOOD.replace("level 0.35", "lvl 0.35"))


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        copy_errors(GOOD.replace("F = 0.2499", "F = nan?"))


def test_repeated_level_fails():
    with pytest.raises(ValueError):
        copy_errors(GOOD + "level 0.15: K = 0.15, F = 0.15, error 0 LSB\n")


def test_bound_both_signs():
    up, down = with_bound(((0.15, 1e-4), (0.45, -1e-4)), 0.3 * LSB)
    assert up[0][1] == pytest.approx(1e-4 + 0.3 * LSB)
    assert down[1][1] == pytest.approx(-1e-4 - 0.3 * LSB)
