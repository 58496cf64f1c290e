"""Tests of the whole-ADC post script's read-out: conversions paired with their inputs on a
synthetic record, and records that must fail."""

import numpy as np
import pytest

from aalmic_py import adc_post

T = 62.5e-9
VDD = 1.2


def record(codes, vins, eoc_delay=30, drop_last_eoc=False):
    """Waveforms of back-to-back conversions: SMP falls at clock 2 of each, EOC is high for one
    clock starting eoc_delay clocks later, DOUT holds the code from then on."""
    n = len(codes)
    t = np.arange(0, (32 * (n + 1) + 4) * T, T / 20)
    w = {"time": t, "v(vins)": np.zeros_like(t), "v(xadc.smp_l)": np.zeros_like(t),
         "v(eoc)": np.zeros_like(t)}
    bits = {b: np.zeros_like(t) for b in adc_post.BITS}
    for k, (code, vin) in enumerate(zip(codes, vins)):
        t0 = 32 * k * T
        w["v(vins)"][t >= t0 - 16 * T] = vin
        w["v(xadc.smp_l)"][(t >= t0) & (t < t0 + 2 * T)] = VDD
        te = t0 + (2 + eoc_delay) * T
        if drop_last_eoc and k == n - 1:
            continue
        w["v(eoc)"][(t >= te) & (t < te + T)] = VDD
        for i, b in enumerate(adc_post.BITS):
            bits[b][t >= te] = VDD * ((code >> (9 - i)) & 1)
    w.update(bits)
    return w


def test_pairs_known_answer():
    codes = [17, 512, 1023, 0, 700]
    vins = [0.16, 0.30, 0.46, 0.14, 0.36]
    pairs = adc_post.conversions(record(codes, vins), VDD)
    assert [c for _, c in pairs] == codes
    assert [round(v, 3) for v, _ in pairs] == vins


def test_figures_in_range_and_clipping():
    vins = [0.05, 0.20, 0.30, 0.40, 0.55]
    codes = [0, 171, 515, 853, 1023]   # middle code 2 LSB above the line through the ends, which moves by 1
    fig = adc_post.figures(list(zip(vins, codes)), 5)
    assert fig["code_low"] == 0 and fig["code_high"] == 1023
    assert fig["reversals"] == [0]
    assert fig["inl_lsb"][0] == pytest.approx(2.0, abs=1e-6)


def test_reversal_counted():
    fig = adc_post.figures([(0.2, 300), (0.3, 200), (0.4, 800)], 3)
    assert fig["reversals"] == [1]


def test_wrong_count_fails():
    with pytest.raises(ValueError):
        adc_post.figures([(0.2, 300), (0.3, 400), (0.4, 800)], 5)


def test_no_eoc_fails():
    w = record([1, 2, 3], [0.2, 0.3, 0.4])
    w["v(eoc)"][:] = 0
    with pytest.raises(ValueError):
        adc_post.conversions(w, VDD)


def test_eoc_too_late_fails():
    with pytest.raises(ValueError):
        adc_post.conversions(record([1, 2, 3], [0.2, 0.3, 0.4], eoc_delay=40), VDD)


def test_bit_between_levels_fails():
    w = record([5, 6, 7], [0.2, 0.3, 0.4])
    w["v(d0)"][:] = 0.5 * VDD
    with pytest.raises(ValueError):
        adc_post.conversions(w, VDD)


def test_first_conversion_error_both_signs():
    base = [(0.159, 30), (0.23, 276), (0.30, 520), (0.37, 758), (0.44, 994)]
    for first, last in ((33, 30), (30, 33)):
        pairs = [(0.159, first)] + base[1:] + [(0.159, last)]
        fig = adc_post.figures(pairs, 6)
        assert fig["first_err_lsb"] == 3
        assert fig["reversals"] == [0]        # the repeat is no reversal


def test_no_repeat_no_first_error():
    fig = adc_post.figures([(0.2, 300), (0.3, 400), (0.4, 800)], 3)
    assert "first_err_lsb" not in fig


def test_two_sets_judged_apart():
    # the second set's middle code is 5 above a straight line, which then moves up by 1: 4 LSB;
    # the first set has one reversal
    first = [(0.159, 30), (0.231, 276), (0.303, 520), (0.372, 500), (0.441, 994)]
    second = [(0.18, 100), (0.24, 300), (0.30, 505), (0.36, 700), (0.42, 900)]
    for a, b, bad in ((first, second, 0), (second, first, 1)):
        fig = adc_post.figures(a + b + [a[0]], 11, (5, 5))
        assert fig["reversals"][bad] == 1 and fig["reversals"][1 - bad] == 0
        inl_second = fig["inl_lsb"][1 - bad]
        assert inl_second == pytest.approx(4.0, abs=1e-6)
        assert fig["first_err_lsb"] == 0


def test_sets_that_miss_a_conversion_fail():
    pairs = [(0.16 + 0.03 * k, 100 * k) for k in range(10)] + [(0.16, 0)]
    with pytest.raises(ValueError):
        adc_post.figures(pairs, 11, (5, 4))


def test_model_diffs_by_set_with_the_repeat():
    codes = [30, 276, 520, 757, 993, 102, 307, 512, 716, 921, 31]
    model = list(codes)
    model[7] += 3                      # second set off by 3
    model[10] -= 2                     # the repeat of the first input off by 2
    assert adc_post.model_diffs(model, codes, (5, 5)) == [2, 3]
    model[10] = codes[10]
    model[1] += 4
    assert adc_post.model_diffs(model, codes, (5, 5)) == [4, 3]


def test_model_diffs_wrong_count_fails():
    with pytest.raises(ValueError):
        adc_post.model_diffs([1, 2, 3], [1, 2, 3], (5, 5))
