#!/usr/bin/env python3
"""supply: mean supply current of the whole ADC over a conversion, fast and low-power mode.

Run by signoff as a command bench (cell dac_core): $SIGNOFF_HEADER holds the corner's models,
temperature and vdd, $SIGNOFF_NETLIST the DAC core with its buffer and switches (extracted once
drawn). The other blocks (bias, comparator, swdrv) and the top netlist come from cells/.

Two parts, as the analog blocks and the sequencer are simulated apart:
  analog     the whole ADC on transistors with the sequencer co-simulated (d_cosim), back-to-back
             conversions of a mid-scale input; the mean current from the VDD pin over the whole
             second conversion (32 clocks) after reset, with the whole-ADC benches' step
             and reltol. The d_cosim sequencer draws
             nothing from VDD, so this is the analog blocks and their driver lines alone.
  sequencer  benches/seq_charge.py: one transistor-level run of the synthesised sequencer on the
             kit's standard cells gives its charge per conversion (seq_q_pc) and its leakage with
             the clock stopped (seq_leak_ua); its current is seq_q_pc x conversion rate + leakage.

Prints idd_fast_ua and idd_lp_ua (the sums), and the parts: ana_fast_ua, ana_lp_ua, seq_q_pc,
seq_leak_ua. Exits non-zero if any simulation fails or any figure is missing.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from aalmic_py.spice import (cell_includes, figure, run_ngspice, top_netlist,  # noqa: E402
                             write_spiceinit)

# clock period, reset time, step divisor and reltol (as adc_corner, notes/whole-adc-step.md)
MODES = {"fast": (62.5e-9, 2e-6, 50, 1e-3), "lp": (625e-9, 10e-6, 50, 3e-4)}

DECK = """* supply: analog current, {mode} mode
.include {header}
.include {netlist}
{cells}
{top}
.param fast={fast}
.param tclk={tclk}
.param trst={trst}
.option reltol={reltol} method=gear klu
VDD vdd 0 pwl(0 0 0.5u {{vdd}})
VRP vrps 0 0.45
RRP vrps vrefp 100
VRN vrns 0 0.15
RRN vrns vrefn 100
VCK clk 0 pulse(0 {{vdd}} {{tclk/2}} 1n 1n {{tclk/2-1n}} {{tclk}})
VRS rstn 0 pwl(0 0 {{trst}} 0 {{trst+1n}} {{vdd}})
VST start 0 {{vdd}}
VFS fastp 0 {{fast*vdd}}
VIN vins 0 0.3003
RIN vins vin 1k
XADC vdd 0 vin vrefp vrefn clk rstn start fastp
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc aalmic
.tran {{tclk/{tdiv}}} {{trst+75*tclk}} 0 {{tclk/{tdiv}}}
.control
set num_threads=1
save vdd#branch eoc vdd
run
meas tran iavg avg vdd#branch from={t1} to={t2}
let ana_ua = -1e6 * iavg
echo "ana_ua = $&ana_ua"
* the sequencer must have run: EOC rises once a conversion, so a second rise must exist
let vh = 0.5 * vecmax(v(vdd))
meas tran teoc when v(eoc)=$&vh rise=2
.endc
.end
"""


def run(cmd, cwd, log):
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(cwd, log), "w") as f:
        f.write(p.stdout)
    if p.returncode != 0:
        raise RuntimeError("%s exited %d (see %s)" % (cmd[0], p.returncode, log))
    return p.stdout


def analog(mode, header, netlist, folder):
    tclk, trst, tdiv, reltol = MODES[mode]
    # the second conversion: the first starts at the ninth rising edge after reset, which comes
    # 8.5 clocks after RST_N rises
    t1 = trst + 40.5 * tclk
    t2 = t1 + 32 * tclk
    deck = DECK.format(mode=mode, header=header, netlist=netlist, cells=cell_includes(netlist),
                       top=top_netlist(), fast=1 if mode == "fast" else 0, tclk=tclk, trst=trst,
                       tdiv=tdiv, reltol=reltol, t1=t1, t2=t2)
    name = "supply_%s" % mode
    out = run_ngspice(deck, folder, name)
    teoc = figure(out, "teoc")
    if not t1 < teoc < trst + 75 * tclk:
        raise RuntimeError("%s: the sequencer did not convert (no second EOC)" % name)
    return figure(out, "ana_ua")


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        sys.exit("supply: run by signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR unset)")
    write_spiceinit(folder)
    ana = {m: analog(m, header, netlist, folder) for m in MODES}
    seq = run([sys.executable, os.path.join(ROOT, "benches", "seq_charge.py")], folder,
              "seq_charge_cmd.log")
    q = figure(seq, "seq_q_pc")
    leak = figure(seq, "seq_leak_ua")
    rate = {m: 1 / (32 * MODES[m][0]) for m in MODES}
    print("ana_fast_ua = %.4g" % ana["fast"])
    print("ana_lp_ua = %.4g" % ana["lp"])
    print("seq_q_pc = %.4g" % q)
    print("seq_leak_ua = %.4g" % leak)
    for m, name in (("fast", "idd_fast_ua"), ("lp", "idd_lp_ua")):
        print("%s = %.4g" % (name, ana[m] + q * 1e-12 * rate[m] * 1e6 + leak))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError) as e:
        sys.exit("supply: %s" % e)
