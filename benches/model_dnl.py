#!/usr/bin/env python3
"""model_dnl: code-density test of the behavioural model (aalmic_py/model.py), with parameters
from this corner's block simulation.

Run by signoff as a command bench (cell dac_core), at each corner the rows ask and in the mode
$SIGNOFF_FAST. It runs the inject deck and the copy_offset deck (nominal devices) on
$SIGNOFF_HEADER's models and $SIGNOFF_NETLIST's DAC core, and reads the model's parameters from
them (aalmic_py/blockparams.py says which):
  inject       q_read, k_read, q_copy, q_share, leakage
  copy_offset  e_copy(v), the buffer's copy error at 0.15, 0.25, 0.35 and 0.45 V
Mismatch is not simulated here: e_copy(v) is moved by +-0.3 LSB, the bound that the copy_offset
rows hold |mean| + 3 sigma of 30 mismatch samples to at ss_cold, and both signs are run, the
worse kept; where those rows are missed, these figures are optimistic. cap_err is +-1.5e-4 on
alternate capacitors (3e-4 between a shared pair), the plan's line for share-ratio error from
capacitor mismatch. The model then converts a ramp of 64 points a code and prints dnl_max_lsb,
dnl_min_lsb and missing_codes, the worst over the two signs, with the parameters it used.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from aalmic_py.blockparams import copy_table, inject_params, with_bound  # noqa: E402
from aalmic_py.model import Params, code_density  # noqa: E402
from aalmic_py.spice import command_bench_env  # noqa: E402

E_COPY_LSB = 0.3
CAP_ERR = (1.5e-4, -1.5e-4, 1.5e-4, -1.5e-4)


def main():
    header_text, netlist, folder, fast = command_bench_env("model_dnl")
    bp = inject_params(header_text, netlist, folder, fast)
    copy = copy_table(header_text, netlist, folder, fast)
    lsb = 0.3 / 1024
    worst = None
    for sign, e_copy in zip((1, -1), with_bound(copy, E_COPY_LSB * lsb)):
        p = Params(cap_err=CAP_ERR, e_copy=e_copy, **bp)
        dnl, missing = code_density(p)
        res = (float(dnl.max()), float(dnl.min()), missing)
        if worst is None:
            worst = list(res)
        else:
            worst = [max(worst[0], res[0]), min(worst[1], res[1]), max(worst[2], res[2])]
        print("# e_copy nominal %+.2f LSB: dnl %+.3f / %+.3f LSB, %d missing" % (
            sign * E_COPY_LSB, res[0], res[1], missing))
    for k, v in bp.items():
        print("# parameter %s = %s" % (k, v))
    # each term alone, for the datasheet's static-error budget
    alone = dict(bp, e_copy=copy, cap_err=CAP_ERR)
    for term in ("q_read", "k_read", "q_copy", "q_share", "e_copy", "cap_err"):
        dnl, missing = code_density(Params(**{term: alone[term]}))
        print("# term %s alone: dnl %+.3f / %+.3f LSB, %d missing" % (
            term, dnl.max(), dnl.min(), missing))
    one = {k: bp[k] for k in ("leak_g", "leak_v0") if k in bp}
    dnl, missing = code_density(Params(**one))
    print("# term leakage alone: dnl %+.3f / %+.3f LSB, %d missing" % (dnl.max(), dnl.min(),
                                                                     missing))
    for v, e in copy:
        print("# copy error at %.3f V: %+.3f LSB (nominal devices)" % (v, e / lsb))
    print("# bounds, not simulated: mismatch of e_copy +-%.2f LSB, cap_err %s" % (E_COPY_LSB, CAP_ERR))
    print("param_k_read = %.4g" % bp["k_read"])
    print("dnl_max_lsb = %.4f" % worst[0])
    print("dnl_min_lsb = %.4f" % worst[1])
    print("missing_codes = %d" % worst[2])


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError) as e:
        sys.exit("model_dnl: %s" % e)
