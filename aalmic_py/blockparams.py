# ------------------------------------------------------------------------------------------------
# blockparams.py: model parameters from the inject bench
# ------------------------------------------------------------------------------------------------
"""The behavioural model's parameters from one run of the inject deck (benches/inject.sp) on the
corner's models and the DAC core's netlist.

Per event on a 2 pF capacitor (aalmic_py/model.py says where each enters), each at VREFN (_lo)
and VREFP (_hi); the model takes each as a table against level through the two ends (the mean of
the two is also given, as q_read, q_copy and q_share):
  q_read   change of a capacitor across its read, RB already at its level
  k_read   read disturb Cp(RB) / C, mean of a read up and a read down a 0.3 V step on RB
  q_copy   change of the written capacitor as its write switch opens
  q_share  change of the capacitor that is not read, against the mean of the two before the share
  leak_g, leak_v0  fitted to the drift of the four held capacitors over the 30 clocks of hold
The hold drift within each event's window (1.25 clocks for a read, 2.25 for a share) is taken out.
"""

import os
import re

from .model import leak_fit
from .spice import bench_body, cell_includes, figure, run_ngspice

MODEL_KEYS = ("q_read", "k_read", "q_copy", "q_share", "leak_g", "leak_v0")
HOLD_CLOCKS = 30
READ_CLOCKS = 1.25
SHARE_CLOCKS = 2.25

FIGURES = ("q_read_lo_uv", "q_read_hi_uv", "q_write_lo_uv", "q_write_hi_uv",
           "q_share_lo_uv", "q_share_hi_uv", "k_read_up", "k_read_down",
           "rb_step_up_v", "rb_step_down_v", "init_err_lsb",
           "hold_c0_v", "hold_c1_v", "hold_c2_v", "hold_c3_v",
           "droop_c0_uv", "droop_c1_uv", "droop_c2_uv", "droop_c3_uv")


def header_of_run(run_sp):
    """The corner's lines (models, options, .temp, .param) at the head of a signoff run deck, up
    to its `.include cells.spice`; RuntimeError if that line is not there."""
    out = []
    with open(run_sp) as f:
        for ln in f.read().splitlines()[1:]:
            if re.match(r"^\.include\s+cells\.spice\s*$", ln, re.I):
                return "\n".join(out) + "\n"
            out.append(ln)
    raise RuntimeError("%s: no `.include cells.spice` after its header" % run_sp)


def params_from_output(text):
    """The model's parameters (a dict, volts) from the printed figures of one inject run.
    RuntimeError when a figure is missing or garbled, when INIT missed its level by more than
    1 LSB, or when a read saw no step on RB."""
    g = {k: figure(text, k) for k in FIGURES}
    if not abs(g["init_err_lsb"]) <= 1.0:
        raise RuntimeError("INIT missed its reference by %.2f LSB: the levels are wrong"
                           % g["init_err_lsb"])
    for k in ("rb_step_up_v", "rb_step_down_v"):
        if abs(g[k]) < 0.05:
            raise RuntimeError("%s = %g: the read saw no step on RB" % (k, g[k]))

    levels = [g["hold_c%d_v" % i] for i in range(4)]
    rates = [1e-6 * g["droop_c%d_uv" % i] / HOLD_CLOCKS for i in range(4)]
    leak_g, leak_v0 = leak_fit(levels, rates)

    def drift(v, clocks):
        return -leak_g * (v - leak_v0) * clocks

    v_lo, v_hi = min(levels), max(levels)
    p = {}
    for end, v in (("lo", v_lo), ("hi", v_hi)):
        p["q_read_" + end] = 1e-6 * g["q_read_%s_uv" % end] - drift(v, READ_CLOCKS)
        p["q_copy_" + end] = 1e-6 * g["q_write_%s_uv" % end]
        p["q_share_" + end] = 1e-6 * g["q_share_%s_uv" % end] - drift(v, SHARE_CLOCKS)
    # the read up is of a capacitor at VREFP, the read down of one at VREFN
    k_up = g["k_read_up"] - drift(v_hi, READ_CLOCKS) / g["rb_step_up_v"]
    k_down = g["k_read_down"] - drift(v_lo, READ_CLOCKS) / g["rb_step_down_v"]
    p["k_read_up"], p["k_read_down"] = k_up, k_down
    p["k_read"] = (k_up + k_down) / 2
    for name in ("q_read", "q_copy", "q_share"):
        p[name] = (p[name + "_lo"] + p[name + "_hi"]) / 2
    p["leak_g"], p["leak_v0"] = leak_g, leak_v0
    p["v_lo"], p["v_hi"] = v_lo, v_hi
    return p


def model_params(p):
    """The model's keyword arguments from params_from_output's dict: the charges as tables
    against level through their two ends, k_read and the leakage as they are."""
    out = {k: p[k] for k in MODEL_KEYS}
    for name in ("q_read", "q_copy", "q_share"):
        out[name] = ((p["v_lo"], p[name + "_lo"]), (p["v_hi"], p[name + "_hi"]))
    return out


def flat_probes(deck, netlist_text):
    """The deck with probes of nodes inside a subcircuit's subcircuit, v(xtop.xsub.node), written
    as v(xtop.xsub_node) where the netlist holds that flattened node (an extracted layout is flat,
    with x1/n named x1_n); other probes are left as they are."""
    def flat(m):
        top, inner = m.group(1), m.group(2)
        name = inner.replace(".", "_")
        if re.search(r"(?<![\w.])%s(?![\w.])" % re.escape(name), netlist_text, re.I):
            return "v(%s.%s)" % (top, name)
        return m.group(0)
    return re.sub(r"v\((\w+)\.(\w+(?:\.\w+)+)\)", flat, deck)


def model_deck(title, header_text, netlist, fast, bench):
    """A bench deck run for the model: the title, the corner's header, the mode, the netlist
    (a SPICE file of cells) and the bench's body with its probes on the netlist's names. The
    bench's own default mode is dropped, since it would override the one set here."""
    deck = title + header_text
    deck += ".param fast=%d\n.include %s\n%s\n" % (fast, os.path.abspath(netlist),
                                                  cell_includes(netlist))
    with open(netlist) as f:
        body = flat_probes(bench_body(bench), f.read())
    deck += ".option reltol=1e-4 method=gear\n"
    return deck + re.sub(r"^\.param\s+fast\s*=.*$", "", body, flags=re.M)


def inject_params(header_text, netlist, folder, fast, name="model_inject", ends=False):
    """Run the inject deck with the given header text (models, .temp, .param vdd) and netlist
    (a SPICE file of cells), in folder; return the model's parameters as a dict, or with ends
    set, also each figure at both ends of the range."""
    deck = model_deck("* %s: inject run for the model's parameters\n" % name, header_text,
                      netlist, fast, "inject.sp")
    p = params_from_output(run_ngspice(deck, folder, name))
    return p if ends else model_params(p)


LEVEL_LINE = re.compile(r"^level\s+(\S+):\s+K\s*=\s*(\S+),\s+F\s*=\s*(\S+),\s+error\s+(\S+)\s+LSB\s*$")


def copy_errors(text, levels=(0.15, 0.25, 0.35, 0.45)):
    """The copy error against level from copy_offset's output, as a table ((K in V, F - K in V),
    ...), one point a level; ValueError unless every level has exactly one readable line."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("level"):
            continue
        m = LEVEL_LINE.match(line.strip())
        if not m:
            raise ValueError("unreadable copy_offset line: %r" % line)
        level, vk, vf = (float(m.group(i)) for i in (1, 2, 3))
        if level in found:
            raise ValueError("copy_offset printed level %g twice" % level)
        found[level] = (vk, vf - vk)
    missing = [lv for lv in levels if lv not in found]
    if missing:
        raise ValueError("copy_offset printed no line for level(s) %s" % missing)
    return tuple(found[lv] for lv in levels)


def copy_table(header_text, netlist, folder, fast, name="model_copy"):
    """Run the copy_offset deck (nominal devices) at this corner; its copy error against level."""
    deck = model_deck("* %s: copy_offset run for the model's copy error\n" % name, header_text,
                      netlist, fast, "copy_offset.sp")
    return copy_errors(run_ngspice(deck, folder, name))


def with_bound(table, bound):
    """The copy error table moved by +bound and by -bound (V), the two tables the DNL is run on."""
    return [tuple((v, e + sign * bound) for v, e in table) for sign in (1, -1)]
