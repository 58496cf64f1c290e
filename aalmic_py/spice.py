"""ngspice set-up shared by the project's command benches."""

import os
import re
import subprocess

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(folder):
    """Write the .spiceinit that ngspice reads from its working folder: one thread, and the
    kit's OSDI device models, as the kit's own start-up file loads them."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for m in OSDI:
        path = os.path.join(osdi, m)
        if not os.path.exists(path):
            raise RuntimeError("missing OSDI model %s" % path)
        lines.append("osdi '%s'" % path)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["bias", "comparator", "swdrv", "bsw", "buffer", "dac_core"]


def subckts(path):
    """Names of the subcircuits a SPICE file defines, lower case."""
    with open(path) as f:
        text = f.read()
    return set(m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I))


def cell_includes(netlist):
    """.include lines for the project's cells that the given netlist does not define."""
    have = subckts(netlist)
    return "\n".join(".include %s" % os.path.join(ROOT, "cells", c + ".spice")
                     for c in CELLS if c.lower() not in have)


def top_netlist():
    """The top netlist's text, with the project's root written in for $ROOT (its d_cosim model
    path), for decks that ngspice reads outside signoff."""
    with open(os.path.join(ROOT, "cells", "aalmic.spice")) as f:
        return f.read().replace("$ROOT", ROOT)


def bench_body(name):
    """A bench deck's text without its title line, with $ROOT resolved, and its .include of the
    top netlist replaced by the netlist's text (also with $ROOT resolved)."""
    with open(os.path.join(ROOT, "benches", name)) as f:
        lines = f.read().splitlines()[1:]
    out = []
    for ln in lines:
        if re.match(r"^\.include\s+\"?\$ROOT/cells/aalmic\.spice\"?\s*$", ln, re.I):
            out.append(top_netlist())
        else:
            out.append(ln.replace("$ROOT", ROOT))
    return "\n".join(out) + "\n"


def command_bench_env(bench):
    """(header text, netlist, folder, fast 0 or 1) of a command bench run by signoff, with its
    .spiceinit written in the folder; SystemExit naming the bench when a variable is unset or the
    mode is not 0 or 1."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    fast = {"0": 0, "0.0": 0, "1": 1, "1.0": 1}.get(os.environ.get("SIGNOFF_FAST"))
    if not (header and netlist and folder) or fast is None:
        raise SystemExit("%s: run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR "
                         "and SIGNOFF_FAST (0 or 1)" % bench)
    write_spiceinit(folder)
    with open(header) as f:
        return f.read(), netlist, folder, fast


def figure(text, name):
    """The one value printed as `name = number` in a run's output; RuntimeError otherwise."""
    found = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(name), text, re.M)
    if len(found) != 1:
        raise RuntimeError("figure %s: %d values in the output" % (name, len(found)))
    try:
        return float(found[0])
    except ValueError as e:
        raise RuntimeError("figure %s: %r is not a number" % (name, found[0])) from e


def run_ngspice(deck_text, folder, name):
    """Write the deck to folder/name.sp, run ngspice in batch there, return its output. Raises
    RuntimeError on a non-zero exit, an error line or a co-simulation model that did not load."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(p.stdout)
    if p.returncode != 0:
        raise RuntimeError("ngspice exited %d on %s" % (p.returncode, path))
    if re.search(r"^\s*Error", p.stdout, re.M | re.I) or "Unable to open" in p.stdout:
        raise RuntimeError("ngspice reported an error on %s" % path)
    return p.stdout
