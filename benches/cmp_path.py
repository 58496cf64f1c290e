#!/usr/bin/env python3
"""cmp_path: comparator residual offset on the code path of VIN = 0.441 V."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from aalmic_py.spice import bench_body, cell_includes, command_bench_env, run_ngspice  # noqa: E402

VREFN = 0.15
VREFP = 0.45
VIN = 0.441
BITS = 10
RAMP = 0.2          # BO reaches a new level within a fifth of a clock


def code_path(vin, bits=BITS):
    """BO's level in each bit's copy clock (the kept bound K) and its share and compare clocks
    (the trial), for an ideal conversion of vin."""
    low, high, keep = VREFN, VREFP, VREFN
    path = []
    for _ in range(bits):
        trial = (low + high) / 2
        path.append((keep, trial))
        if vin > trial:
            low, keep = trial, high
        else:
            high, keep = trial, low
    return path


def path_source(tclk, tpre, vin=VIN):
    """VPATH's PWL line: BO's level on the code path less vin, zero from the last share on, so
    that VDACS (the bisected last trial) plus VPATH is BO."""
    level = VREFN - vin
    points = [(0.0, level)]
    path = code_path(vin)
    for i, (keep, trial) in enumerate(path):
        t_copy = tpre + (2 + 3 * i) * tclk
        t_share = t_copy + tclk
        last = i == len(path) - 1
        points += [(t_copy, level), (t_copy + RAMP * tclk, keep - vin),
                   (t_share, keep - vin), (t_share + RAMP * tclk, 0.0 if last else trial - vin)]
        level = trial - vin
    text = " ".join("%.6g %.6g" % p for p in points)
    return "VPATH vdacp vdacs pwl(%s)" % text


def deck(header_text, netlist, fast):
    tclk = 62.5e-9 if fast else 625e-9
    body = bench_body("cmp_offset.sp")
    for old, new in ((".param path = 0", ".param path = 1"),
                     ("VPATH vdacp vdacs 0", path_source(tclk, 0.25 * tclk))):
        if body.count(old) != 1:
            raise RuntimeError("cmp_offset.sp: expected one line %r" % old)
        body = body.replace(old, new)
    return ("* cmp_path: comparator offset on the code path of VIN = %g V\n%s.include %s\n%s\n%s"
            % (VIN, header_text, os.path.abspath(netlist), cell_includes(netlist), body))


def main():
    header_text, netlist, folder, fast = command_bench_env("cmp_path")
    out = run_ngspice(deck(header_text, netlist, fast == 1), folder, "cmp_path")
    lines = [ln for ln in out.splitlines() if ln.startswith(("vos_mv", "step", "error"))]
    print("\n".join(lines))
    if any(ln.startswith("error") for ln in lines) or not any(
            ln.startswith("vos_mv") for ln in lines):
        sys.exit("cmp_path: no valid trip point")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError) as e:
        sys.exit("cmp_path: %s" % e)
