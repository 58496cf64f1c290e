"""Post script of the whole-ADC benches (adc_tt, adc_corner): reads adc_codes.txt from the run
folder, pairs each conversion's code with the input it sampled, and prints the figures.

Pairing: EOC rises one clock after a conversion's last compare, 30 clocks after its sample phase
ended (SMP falls at the end of clock 1). Each EOC is paired with the last SMP fall at least 25
clocks before it, and the code is DOUT read half a clock after EOC rises. The clock period is
EOC's own high time (a one-clock strobe).

Figures: inl_lsb (largest |code - least-squares line| over the in-range inputs), reversals
(neighbouring in-range inputs, in rising order, whose codes fall), each printed once for every
set of inputs the bench converts (adc_corner: five inputs at 0.03 to 0.97 of full scale, then
five at 0.18 to 0.42 V, each set on its own line), and, where the bench has them,
code_low / code_high (the code of an input below VREFN / above VREFP) and first_err_lsb (for a
bench whose last input repeats its first: |first code - last code|, the error of the first
conversion after reset against a conversion of the same input once everything has settled; the
repeat is left out of the other figures).

For adc_corner it also runs the behavioural model on the same inputs, its parameters from runs of
the inject and copy_offset decks (nominal devices) at this corner and mode (the corner's header is
read off the run's own deck), and prints model_diff_lsb, the largest |model code - transistor
code| on the first set with its repeat, and model_diff_mid_lsb on the second."""

import os
import re
import sys

import numpy as np

from .blockparams import copy_table, header_of_run, inject_params
from .measure import code_from_bits, logic_level, lsq_inl, reversals
from .model import Params, convert
from .spice import write_spiceinit
from .wave import read_wrdata

VREFN, VREFP = 0.15, 0.45
EXPECTED = {"adc_tt": 13, "adc_corner": 11}
SETS = {"adc_tt": None, "adc_corner": (5, 5)}
BITS = [f"v(d{i})" for i in range(9, -1, -1)]


def edges(t, v, vdd, rising):
    """Times where v crosses vdd/2, rising or falling, by linear interpolation."""
    above = v > 0.5 * vdd
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if bool(above[i + 1]) != rising:
            continue
        f = (0.5 * vdd - v[i]) / (v[i + 1] - v[i])
        out.append(t[i] + f * (t[i + 1] - t[i]))
    return np.array(out)


def conversions(w, vdd):
    """List of (vin, code) pairs, one a conversion that ended with an EOC."""
    t = w["time"]
    eoc_up = edges(t, w["v(eoc)"], vdd, True)
    eoc_dn = edges(t, w["v(eoc)"], vdd, False)
    smp_dn = edges(t, w["v(xadc.smp_l)"], vdd, False)
    if eoc_up.size == 0:
        raise ValueError("no EOC in the record: no conversion finished")
    ends = [d for d in eoc_dn if d > eoc_up[0]]
    if not ends:
        raise ValueError("EOC never fell: its width, the clock period, is unknown")
    tclk = ends[0] - eoc_up[0]
    if tclk <= 0:
        raise ValueError("EOC width is not positive")
    pairs = []
    for te in eoc_up:
        before = smp_dn[smp_dn <= te - 25 * tclk]
        if before.size == 0:
            raise ValueError(f"EOC at {te:.4g} s has no sample phase 30 clocks before it")
        ts = before[-1]
        if te - ts > 35 * tclk:
            raise ValueError(f"EOC at {te:.4g} s lies {(te - ts) / tclk:.1f} clocks after the "
                             "last sample phase, not 30")
        tr = te + 0.5 * tclk
        if tr > t[-1]:
            raise ValueError("the record ends before the code of the last EOC can be read")
        bits = [logic_level(float(np.interp(tr, t, w[b])), vdd) for b in BITS]
        vin = float(np.interp(ts, t, w["v(vins)"]))
        pairs.append((vin, code_from_bits(bits)))
    return pairs


def figures(pairs, expected, sets=None):
    """Figures of the conversions; inl_lsb and reversals are lists, one entry for each set of
    consecutive inputs (sizes in sets, which must cover every conversion but a repeat of the
    first; None is one set)."""
    if len(pairs) != expected:
        raise ValueError(f"{len(pairs)} conversions finished, the bench runs {expected}")
    first_err = None
    if len(pairs) > 2 and pairs[0][0] == pairs[-1][0]:
        first_err = abs(pairs[0][1] - pairs[-1][1])
        pairs = pairs[:-1]
    sizes = [len(pairs)] if sets is None else list(sets)
    if sum(sizes) != len(pairs):
        raise ValueError(f"sets of {sizes} inputs do not cover the {len(pairs)} conversions")
    out = {"inl_lsb": [], "reversals": []}
    start = 0
    for size in sizes:
        part = pairs[start:start + size]
        start += size
        inr = [(v, c) for v, c in part if VREFN <= v <= VREFP]
        x = np.array([v for v, _ in inr])
        c = np.array([c for _, c in inr])
        out["inl_lsb"].append(lsq_inl(x, c))
        out["reversals"].append(reversals(x, c))
    low = [c for v, c in pairs if v < VREFN]
    high = [c for v, c in pairs if v > VREFP]
    if first_err is not None:
        out["first_err_lsb"] = first_err
    if low:
        out["code_low"] = max(low)
    if high:
        out["code_high"] = min(high)
    return out


def model_diffs(model, codes, sets):
    """Largest |model code - transistor code| over each set of inputs, as a list; a repeat of the
    first input after the last set counts with the first set."""
    diff = np.abs(np.asarray(model) - np.asarray(codes))
    n = sum(sets)
    if diff.size not in (n, n + 1):
        raise ValueError(f"{diff.size} codes for sets of {list(sets)} inputs")
    out, start = [], 0
    for size in sets:
        part = diff[start:start + size]
        if start == 0 and diff.size > n:
            part = np.append(part, diff[n:])
        out.append(int(np.max(part)))
        start += size
    return out


def model_codes(folder, vins):
    """Model codes for the inputs, parameters from the inject deck at the run's corner."""
    header = header_of_run(os.path.join(folder, "run.sp"))
    m = re.search(r"^\.param\s+fast\s*=\s*([01])(?:\.0*)?\s*$", header, re.M)
    if not m:
        raise ValueError("the run's header sets no mode (.param fast)")
    header = re.sub(r"^\.param\s+fast\s*=.*$", "", header, flags=re.M)
    write_spiceinit(folder)
    netlist = os.path.join(folder, "cells.spice")
    bp = inject_params(header, netlist, folder, int(m.group(1)))
    copy = copy_table(header, netlist, folder, int(m.group(1)))
    for k, v in bp.items():
        print("# model parameter %s = %s" % (k, v))
    for v, e in copy:
        print("# model copy error at %.3f V: %+.1f uV" % (v, e * 1e6))
    return convert(vins, Params(e_copy=copy, **bp))


def main(bench, folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = read_wrdata(os.path.join(folder, "adc_codes.txt"))
    pairs = conversions(w, vdd)
    for vin, code in pairs:
        ideal = (vin - VREFN) / (VREFP - VREFN) * 1024
        print(f"# vin {vin:.5f} V  code {code:4d}  ideal {ideal:8.2f}")
    for name, values in figures(pairs, EXPECTED[bench], SETS[bench]).items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if bench == "adc_corner":
        vins = np.array([v for v, _ in pairs])
        codes = np.array([c for _, c in pairs])
        # A model that can't run leaves model_diff_lsb unprinted, so its row fails with no value,
        # while the transistor figures above stand.
        try:
            model = model_codes(folder, vins)
        except (RuntimeError, ValueError, OSError) as e:
            print(f"# model not run: {e}")
            return
        for v, c, mc in zip(vins, codes, model):
            print(f"# vin {v:.5f} V  transistors {c:4d}  model {mc:4d}")
        diff, diff_mid = model_diffs(model, codes, SETS[bench])
        print(f"model_diff_lsb = {diff}")
        print(f"model_diff_mid_lsb = {diff_mid}")


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in EXPECTED:
        sys.exit(f"usage: python3 -m aalmic_py.adc_post {{{'|'.join(EXPECTED)}}} [folder]")
    main(sys.argv[1], os.environ.get("SIGNOFF_DIR", sys.argv[2] if len(sys.argv) > 2 else "."))
