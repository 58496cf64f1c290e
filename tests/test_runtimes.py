"""Bench run times from run folders."""

import os

import pytest

from aalmic_py import runtimes


def make_run(folder, start, end):
    os.makedirs(folder)
    for name, t in (("run.sp", start), ("run.log", end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (t, t))


def test_sums_and_longest(tmp_path):
    make_run(tmp_path / "copy" / "tt", 1000, 1060)
    make_run(tmp_path / "copy" / "ss_cold", 1000, 1180)
    make_run(tmp_path / "inject" / "tt", 2000, 2030)
    times = runtimes.bench_times(str(tmp_path))
    assert sorted(times["copy"]) == [60, 180]
    assert times["inject"] == [30]
    text = runtimes.report(times)
    assert text.splitlines()[0].startswith("copy")          # the larger sum first
    assert "4.0 min in all" in text and "3.0 min the longest" in text
    assert text.splitlines()[-1] == "all benches: 4.5 min"


def test_missing_folder_fails(tmp_path):
    with pytest.raises(RuntimeError):
        runtimes.bench_times(str(tmp_path / "none"))


def test_empty_run_fails(tmp_path):
    os.makedirs(tmp_path / "copy" / "tt")
    with pytest.raises(RuntimeError):
        runtimes.bench_times(str(tmp_path))
