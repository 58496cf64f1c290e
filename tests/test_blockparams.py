# ------------------------------------------------------------------------------------------------
# test_blockparams.py: model parameters read from inject's figures
# ------------------------------------------------------------------------------------------------
import pytest

from aalmic_py.blockparams import copy_errors, model_params, params_from_output, with_bound

BASE = {
    "q_read_lo_uv": 4.0, "q_read_hi_uv": 10.0,
    "q_write_lo_uv": 60.0, "q_write_hi_uv": -20.0,
    "q_share_lo_uv": 5.0, "q_share_hi_uv": 11.0,
    "k_read_up": 1.0e-3, "k_read_down": 1.4e-3,
    "rb_step_up_v": -0.3, "rb_step_down_v": 0.3,
    "init_err_lsb": 0.2,
    "hold_c0_v": 0.45, "hold_c1_v": 0.15, "hold_c2_v": 0.45, "hold_c3_v": 0.45,
    "droop_c0_uv": 0.0, "droop_c1_uv": 0.0, "droop_c2_uv": 0.0, "droop_c3_uv": 0.0,
}


def text(values, drop=None, garble=None):
    lines = ["Circuit: inject", "r0a                 =  4.500000e-01"]
    for k, v in values.items():
        if k == drop:
            continue
        lines.append("%s = %s" % (k, "0.1x" if k == garble else repr(v)))
    return "\n".join(lines) + "\n"


def test_no_leak_known_answer():
    p = params_from_output(text(BASE))
    assert p["q_read"] == pytest.approx(7e-6)
    assert p["q_copy_lo"] == pytest.approx(60e-6)
    assert p["q_copy_hi"] == pytest.approx(-20e-6)
    assert p["q_copy"] == pytest.approx(20e-6)
    assert p["q_share"] == pytest.approx(8e-6)
    assert p["k_read"] == pytest.approx(1.2e-3)
    assert p["leak_g"] == 0.0


def test_leak_taken_out_of_each_event():
    # C at 0.45 V loses 90 uV over the hold, C at 0.15 V gains 90 uV: g = 2e-5 a clock, v0 = 0.3 V
    v = dict(BASE, droop_c0_uv=-90.0, droop_c2_uv=-90.0, droop_c3_uv=-90.0, droop_c1_uv=90.0)
    p = params_from_output(text(v))
    assert p["leak_g"] == pytest.approx(2e-5)
    assert p["leak_v0"] == pytest.approx(0.3)
    # the read at 0.45 V drifted by -3.75 uV in its 1.25 clocks, the one at 0.15 V by +3.75 uV
    assert p["q_read_hi"] == pytest.approx(13.75e-6)
    assert p["q_read_lo"] == pytest.approx(0.25e-6)
    assert p["q_share_hi"] == pytest.approx(11e-6 + 6.75e-6)
    # read up: (k x step + drift) / step with step -0.3 V and drift -3.75 uV
    assert p["k_read_up"] == pytest.approx(1.0e-3 - 3.75e-6 / 0.3)
    assert p["q_copy_hi"] == pytest.approx(-20e-6)


def test_order_of_ends_does_not_matter():
    a = params_from_output(text(BASE))
    swapped = dict(BASE, q_write_lo_uv=-20.0, q_write_hi_uv=60.0, k_read_up=1.4e-3,
                   k_read_down=1.0e-3)
    b = params_from_output(text(swapped))
    assert a["q_copy"] == pytest.approx(b["q_copy"])
    assert a["k_read"] == pytest.approx(b["k_read"])
    assert b["q_copy_hi"] == pytest.approx(60e-6)


@pytest.mark.parametrize("name", ["q_write_hi_uv", "k_read_down", "hold_c2_v", "init_err_lsb"])
def test_missing_figure_fails(name):
    with pytest.raises(RuntimeError):
        params_from_output(text(BASE, drop=name))


@pytest.mark.parametrize("name", ["q_share_lo_uv", "droop_c1_uv"])
def test_garbled_figure_fails(name):
    with pytest.raises(RuntimeError):
        params_from_output(text(BASE, garble=name))


@pytest.mark.parametrize("err", [1.5, -1.2, float("nan")])
def test_init_off_its_level_fails(err):
    with pytest.raises(RuntimeError):
        params_from_output(text(dict(BASE, init_err_lsb=err)))


def test_no_step_on_rb_fails():
    with pytest.raises(RuntimeError):
        params_from_output(text(dict(BASE, rb_step_down_v=0.001)))


def test_figure_printed_twice_fails():
    with pytest.raises(RuntimeError):
        params_from_output(text(BASE) + "k_read_up = 0.002\n")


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


def test_model_params_are_tables_through_the_ends():
    m = model_params(params_from_output(text(BASE)))
    assert m["q_copy"] == ((0.15, pytest.approx(60e-6)), (0.45, pytest.approx(-20e-6)))
    assert m["k_read"] == pytest.approx(1.2e-3)
    from aalmic_py.model import at_level
    assert at_level(m["q_copy"], 0.30) == pytest.approx(20e-6)


def test_flat_probes_follow_an_extracted_netlist():
    from aalmic_py.blockparams import flat_probes
    deck = "meas tran a find v(xdac.xbuf.caz) at=1n\nmeas tran b find v(xdac.c0) at=1n\n"
    flat = flat_probes(deck, "M1 xbuf_caz g s b nmos\nC1 c0 0 1f\n")
    assert "v(xdac.xbuf_caz)" in flat and "v(xdac.c0)" in flat
    # a hierarchical netlist keeps the probe as written
    assert flat_probes(deck, "XBUF a b buffer\n.subckt buffer p q\nC1 caz 0 1f\n") == deck
