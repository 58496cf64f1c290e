"""cmp_path's code path and deck."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import cmp_path  # noqa: E402

LSB = 0.3 / 1024


def test_path_converges_on_the_input():
    path = cmp_path.code_path(0.441)
    assert len(path) == 10
    assert path[0] == (0.15, 0.30)
    assert path[1] == pytest.approx((0.45, 0.375))   # d = 1 keeps the upper bound
    assert abs(path[-1][1] - 0.441) < LSB
    assert path[-1][0] == pytest.approx(0.440625)


def test_path_below_mid_scale_keeps_the_lower_bound():
    path = cmp_path.code_path(0.2)
    assert path[1] == pytest.approx((0.15, 0.225))


def test_source_ends_at_zero_and_starts_at_vrefn():
    line = cmp_path.path_source(62.5e-9, 15.625e-9)
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()][1::2]
    assert values[0] == pytest.approx(0.15 - 0.441)
    assert values[-1] == 0.0
    assert max(values) == pytest.approx(0.45 - 0.441)


def test_deck_without_its_hooks_fails(monkeypatch):
    monkeypatch.setattr(cmp_path, "bench_body", lambda name: "* no hooks\n")
    with pytest.raises(RuntimeError):
        cmp_path.deck("", __file__, True)


def test_command_bench_env(monkeypatch, tmp_path):
    from aalmic_py.spice import command_bench_env
    header = tmp_path / "h.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for given, want in (("0", 0), ("1.0", 1)):
        monkeypatch.setenv("SIGNOFF_FAST", given)
        assert command_bench_env("x")[3] == want
    monkeypatch.setenv("SIGNOFF_FAST", "2")
    with pytest.raises(SystemExit):
        command_bench_env("x")
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.setenv("SIGNOFF_FAST", "1")
    with pytest.raises(SystemExit):
        command_bench_env("x")
