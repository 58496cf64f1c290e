"""The behavioural model's parameters from this corner's block simulation: one run of the inject
deck (benches/inject.sp) on the corner's models and the DAC core's netlist.

Per event on a 2 pF capacitor (see aalmic_py/model.py for where each enters):
  q_read   change of C1 across its read with RB already at C1's level (the constant part)
  k_read   (change of C0 across its read - q_read) / (RB's level before - C0): Cp(RB) / C
  q_copy   change of the written capacitor as its write switch opens
  q_share  C3 after the share against the share of C2 and C3 with W's read switch on RB (which
           held C1's level), as the model forms it
  leak_g, leak_v0  fitted to the drift of the four held capacitors (two near 0.45 V, two near
           0.30 V) over the 30 clocks of hold; the drift within each event's window (two clocks
           for the first read, one for the second, three for the share) is taken out of it
"""

import os
import re

from .model import leak_fit
from .spice import bench_body, cell_includes, figure, run_ngspice

NAMES = ("c1a", "c1b", "c3a", "c3b", "c2s", "c3s", "c0a", "c0b",
         "h0a", "h0b", "h1a", "h1b", "h2a", "h2b", "h3a", "h3b")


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


def inject_params(header_text, netlist, folder, fast, name="model_inject"):
    """Run the inject deck with the given header text (models, .temp, .param vdd) and netlist
    (a SPICE file of cells), in folder; return the parameters as a dict."""
    deck = "* %s: inject run for the model's parameters\n" % name
    deck += header_text
    deck += ".param fast=%d\n.include %s\n%s\n" % (fast, os.path.abspath(netlist),
                                                  cell_includes(netlist))
    deck += ".option reltol=1e-4 method=gear\n" + bench_body("inject.sp")
    out = run_ngspice(deck, folder, name)
    g = {k: figure(out, k) for k in NAMES}
    levels = [g["h%da" % i] for i in range(4)]
    rates = [(g["h%db" % i] - g["h%da" % i]) / 30 for i in range(4)]
    leak_g, leak_v0 = leak_fit(levels, rates)

    def drift(v, clocks):
        return -leak_g * (v - leak_v0) * clocks

    q_read = g["c1b"] - g["c1a"] - drift(g["c1a"], 2)
    step = g["c3s"] - g["c0a"]            # RB held the trial (C3's level) when C0 was read
    if abs(step) < 0.05:
        raise RuntimeError("the read of C0 saw no level step on RB: k_read is undefined")
    k_read = (g["c0b"] - g["c0a"] - drift(g["c0a"], 1) - q_read) / step
    q_copy = g["c3b"] - g["c3a"]
    mean = (g["c2s"] + g["c3b"]) / 2
    v_share = mean + 0.5 * k_read * (g["c1b"] - mean)
    q_share = g["c3s"] - v_share - drift(g["c3s"], 3)
    return dict(q_read=q_read, k_read=k_read, q_copy=q_copy, q_share=q_share, leak_g=leak_g,
                leak_v0=leak_v0)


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
    deck = "* %s: copy_offset run for the model's copy error\n" % name
    deck += header_text
    deck += ".param fast=%d\n.include %s\n%s\n" % (fast, os.path.abspath(netlist),
                                                  cell_includes(netlist))
    deck += bench_body("copy_offset.sp")
    return copy_errors(run_ngspice(deck, folder, name))


def with_bound(table, bound):
    """The copy error table moved by +bound and by -bound (V), the two tables the DNL is run on."""
    return [tuple((v, e + sign * bound) for v, e in table) for sign in (1, -1)]
