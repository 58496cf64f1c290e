#!/usr/bin/env python3
"""seq_charge: charge drawn by the synthesised sequencer per fast-mode conversion, and its leakage.

A transistor-level ngspice run of build/rtl/sequencer_syn.spice (sg13g2_stdcell cells, made by
`make -C rtl synth`) at the corner given by the header. A whole 32-clock conversion at transistor
level costs far more CPU time than the CI budget allows, so the bench runs a short part of one:
reset, the first conversion's two sample clocks and its first two bits (bit 9 and bit 8: copy,
share, compare each), 8 clocks at 16 MHz, with a fixed comparator pattern; then the clock stops.

The charge per conversion is an ESTIMATE scaled from that short run by the conversion's phase
structure (2 sample clocks + 10 bits of 3 clocks):
    seq_q_pc = Q(sample clocks 0, 1) + 10 x mean(Q(bit 9), Q(bit 8))
Each clock's window runs from 0.2 T before its rising edge to 0.2 T before the next one, so every
edge's charge falls in the clock it starts. Not in the estimate: the edge that ends a back-to-back
conversion (bit 0 decided, DOUT and EOC updated, return to sample) differs from the first
conversion's start from idle, which the run measures; bits 7..0 are taken equal to the mean of
bits 9 and 8. `--full` runs the whole conversion (about 4 times longer) and prints both figures,
to check the scaling; it is not what the supply bench runs.

The transient uses reltol = 1e-4 (gear, from the header) and a largest time step of 1 ns; at
reltol = 1e-3 it stops at a falling clock edge with "timestep too small".

Every output carries 10 fF, the gate load of a swdrv input (about 7 fF) plus wire. Sources have
100 Ohm and 1 ns edges.

Prints
  seq_q_pc     charge from VDD per conversion, pC (estimate scaled from the 8-clock run)
  seq_leak_ua  mean VDD current with the clock stopped low, uA (measured)
and the parts seq_q_sample_pc, seq_q_bit9_pc, seq_q_bit8_pc. Fails (exit 1) when the run fails,
a figure can't be read, or any of the 35 outputs differs, in any of the clocks run, from the
sequence of the block interfaces (Sequence) for the pattern given; with --full, also when DOUT
and EOC don't give the pattern's code after the conversion.

The header (models, .temp, .param vdd) is $SIGNOFF_HEADER, or --header FILE outside signoff; the
work folder is $SIGNOFF_DIR, or --dir DIR.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from aalmic_py.spice import write_spiceinit  # noqa: E402

T = 62.5e-9                      # fast-mode clock period
EDGE = 1e-9
BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0]   # comparator answers, bit 9 first
SHARE = ["s01", "s02", "s03", "s12", "s13", "s23"]
OUTS = (["rd%d" % i for i in range(4)] + ["wr%d" % i for i in range(4)] +
        ["in%d" % i for i in range(4)] + SHARE +
        ["az", "smp", "sel", "rst", "lat", "fastq", "eoc"] +
        ["dout%d" % i for i in range(9, -1, -1)])

T_RST = 110e-9                   # RST_N rises (clock low)
T_START = 140e-9                 # START rises
T_C0 = 10 * T                    # rising edge that starts the conversion (ninth edge after reset)
SHORT_CLOCKS = 8                 # clocks 0..7: sample, sample, bit 9 (3 clocks), bit 8 (3 clocks)
FULL_CLOCKS = 32
TMAX = 1e-9                      # largest time step (at 2 ns a run at ss_cold stopped at an edge)
RELTOL = 1e-4                    # at 1e-3 the run stops at a falling clock edge (timestep too small)


HALF = ("lat", "sel", "rst")      # lines that change at a falling edge


def expected(nclk):
    """Outputs high in each clock c < nclk, per the block interfaces (Sequence), for BITS.
    Returns a list of (first half, second half) sets: LAT is high in the second half of a
    compare, SEL from the second half of a share to the end of the compare, RST until the
    falling edge of clock 1; the other lines are the same in both halves."""
    u, l, w, f, k_is_u = 0, 1, 2, 3, False
    out = []
    for c in range(nclk):
        hi = {"fastq"}
        first, second = set(), set()
        if c <= 1:
            hi |= {"in0", "in1", "in2", "in3", "rd1", "az", "smp"}
            first.add("rst")
            if c == 0:
                second.add("rst")
        else:
            j, ph = divmod(c - 2, 3)
            if ph == 0:
                hi |= {"rd%d" % (u if k_is_u else l), "wr%d" % f}
            else:
                a, b = sorted((w, f))
                hi |= {"s%d%d" % (a, b), "rd%d" % w}
                second.add("sel")
                if ph == 2:
                    first.add("sel")
                    second.add("lat")
                    if BITS[j]:
                        l, w, f, k_is_u = w, f, l, True
                    else:
                        u, w, f, k_is_u = w, f, u, False
        out.append((hi | first, hi | second))
    return out


def pwl(points):
    return "pwl(" + " ".join("%.4fn %s" % (t * 1e9, v) for t, v in points) + ")"


def clock_points(t_stop, t_end):
    pts = [(0.0, "0")]
    k = 0
    while True:
        t = k * T
        if t + T / 2 > t_stop:
            break
        pts += [(t, "0"), (t + EDGE, "{vdd}"), (t + T / 2, "{vdd}"), (t + T / 2 + EDGE, "0")]
        k += 1
    pts.append((t_end, "0"))
    return pts[1:]


def d_points(t_end):
    # bit j is compared in clock 4 + 3j after T_C0 and sampled at the edge that ends it; d is
    # set 10 ns into the copy clock of each bit
    pts = [(0.0, "0")]
    level = "0"
    for j, b in enumerate(BITS):
        t = T_C0 + (2 + 3 * j) * T + 10e-9
        if t > t_end:
            break
        new = "{vdd}" if b else "0"
        pts += [(t, level), (t + EDGE, new)]
        level = new
    pts.append((t_end, level))
    return pts


def deck(header, netlist, stdcell, nclk, reltol, tmax, method, extra=()):
    full = nclk == FULL_CLOCKS
    # the clock stops (low) after the first half of the clock that follows the last one measured
    t_stop = T_C0 + (nclk + (1 if full else 0)) * T + 0.6 * T
    t_end = t_stop + 400e-9
    n = lambda t: "%.4fn" % (t * 1e9)   # noqa: E731
    lines = ["* seq_charge: synthesised sequencer, %d clocks of a fast-mode conversion" % nclk,
             ".include %s" % header,
             ".include %s" % stdcell,
             ".include %s" % netlist,
             "VDDQ vddq 0 {vdd}",
             "VIN_S vdds 0 {vdd}",
             "VCLK clk_s 0 " + pwl(clock_points(t_stop, t_end)),
             "VRST rst_s 0 " + pwl([(0, "0"), (T_RST, "0"), (T_RST + EDGE, "{vdd}"),
                                    (t_end, "{vdd}")]),
             "VSTART start_s 0 " + pwl([(0, "0"), (T_START, "0"), (T_START + EDGE, "{vdd}"),
                                       (T_C0 + 10 * T, "{vdd}"), (T_C0 + 10 * T + EDGE, "0"),
                                       (t_end, "0")]),
             "VD d_s 0 " + pwl(d_points(t_end)),
             "RCLK clk_s clk 100", "RRST rst_s rst_n 100", "RSTART start_s start 100",
             "RFAST vdds fast 100", "RD d_s d 100",
             "XSEQ vddq 0 clk rst_n start fast d " + " ".join(OUTS) + " sequencer"]
    for o in OUTS:
        lines.append("C_%s %s 0 10f" % (o, o))
    lines += [".control",
              "set num_threads=1",
              "option reltol=%g" % reltol]
    if method:
        lines.append("option method=%s" % method)
    lines += ["option %s" % o for o in extra]
    lines += ["save vddq vddq#branch " + " ".join(OUTS),
              "tran 0.1n %s 0 %s" % (n(t_end), n(tmax))]
    names = []
    for c in range(nclk):
        t0 = T_C0 + (c - 0.2) * T
        lines.append("meas tran q_c%d integ vddq#branch from=%s to=%s" % (c, n(t0), n(t0 + T)))
        names.append("q_c%d" % c)
        # every output in the first half (clock high) and LAT also in the second half
        for o in OUTS:
            lines.append("meas tran v_%s_c%d find v(%s) at=%s" % (o, c, o, n(T_C0 + (c + 0.3) * T)))
            names.append("v_%s_c%d" % (o, c))
        for o in HALF:
            lines.append("meas tran v_%s2_c%d find v(%s) at=%s" % (o, c, o, n(T_C0 + (c + 0.8) * T)))
            names.append("v_%s2_c%d" % (o, c))
    if full:
        tcheck = T_C0 + (FULL_CLOCKS + 0.3) * T
        for o in ["eoc"] + ["dout%d" % i for i in range(10)]:
            lines.append("meas tran v_%s_end find v(%s) at=%s" % (o, o, n(tcheck)))
            names.append("v_%s_end" % o)
    lines.append("meas tran i_leak avg vddq#branch from=%s to=%s" % (n(t_stop + 200e-9), n(t_end)))
    lines.append("meas tran v_sup find v(vddq) at=%s" % n(t_stop))
    names += ["i_leak", "v_sup"]
    for m in names:
        lines.append('echo "raw_%s = $&%s"' % (m, m))
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines), names


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--netlist", default=os.path.join(ROOT, "build", "rtl", "sequencer_syn.spice"))
    ap.add_argument("--reltol", type=float, default=RELTOL)
    ap.add_argument("--tmax", type=float, default=TMAX)
    ap.add_argument("--method", default="")
    ap.add_argument("--option", action="append", default=[], help="more ngspice options")
    ap.add_argument("--full", action="store_true", help="run the whole 32-clock conversion")
    args = ap.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not args.header or not os.path.exists(args.header):
        print("seq_charge: no header (SIGNOFF_HEADER or --header)")
        return 1
    if not args.dir:
        print("seq_charge: no work folder (SIGNOFF_DIR or --dir)")
        return 1
    if not pdk:
        print("seq_charge: PDK_ROOT not set")
        return 1
    if not os.path.exists(args.netlist):
        print("seq_charge: no netlist at %s (make -C rtl synth)" % args.netlist)
        return 1
    stdcell = os.path.join(pdk, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    os.makedirs(args.dir, exist_ok=True)
    write_spiceinit(args.dir)
    nclk = FULL_CLOCKS if args.full else SHORT_CLOCKS
    text, names = deck(os.path.abspath(args.header), os.path.abspath(args.netlist), stdcell,
                       nclk, args.reltol, args.tmax, args.method, args.option)
    tag = "seq_charge_full" if args.full else "seq_charge"
    with open(os.path.join(args.dir, tag + ".sp"), "w") as f:
        f.write(text)
    p = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=args.dir, capture_output=True,
                       text=True)
    log = p.stdout + p.stderr
    logpath = os.path.join(args.dir, tag + ".log")
    with open(logpath, "w") as f:
        f.write(log)
    vals = dict((k, float(v)) for k, v in re.findall(r"^raw_(\w+) = (\S+)$", log, re.M)
                if re.match(r"^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$", v))
    missing = [m for m in names if m not in vals]
    if p.returncode != 0 or missing or re.search(r"^\s*Error", log, re.M | re.I):
        print("seq_charge: simulation failed (exit %d, %d figures missing); see %s"
              % (p.returncode, len(missing), logpath))
        return 1
    vdd = vals["v_sup"]
    if not 0.9 < vdd < 1.5:
        print("seq_charge: supply read as %g V" % vdd)
        return 1

    # the outputs, clock by clock, against the interface sequence for this pattern
    bad = []
    for c, (first, second) in enumerate(expected(nclk)):
        for o in OUTS:
            if (vals["v_%s_c%d" % (o, c)] > 0.5 * vdd) != (o in first):
                bad.append("%s in clock %d" % (o, c))
        for o in HALF:
            if (vals["v_%s2_c%d" % (o, c)] > 0.5 * vdd) != (o in second):
                bad.append("%s in the second half of clock %d" % (o, c))
    if args.full:
        code = int("".join(str(b) for b in BITS), 2)
        got = sum((1 << i) for i in range(10) if vals["v_dout%d_end" % i] > 0.5 * vdd)
        if vals["v_eoc_end"] < 0.5 * vdd or got != code:
            bad.append("DOUT/EOC after the conversion (EOC %.3g V, code %d, expected %d)"
                       % (vals["v_eoc_end"], got, code))
    if bad:
        print("seq_charge: the netlist does not follow the sequence: " + "; ".join(bad[:12]))
        return 1

    q = [-vals["q_c%d" % c] * 1e12 for c in range(nclk)]
    if min(q) <= 0:
        print("seq_charge: a clock drew no charge from VDD (%s)" % ", ".join("%.3g" % x for x in q))
        return 1
    q_samp = q[0] + q[1]
    q_b9 = sum(q[2:5])
    q_b8 = sum(q[5:8])
    est = q_samp + 10 * 0.5 * (q_b9 + q_b8)
    leak = -vals["i_leak"] * 1e6
    print("seq_q_sample_pc = %.6g" % q_samp)
    print("seq_q_bit9_pc = %.6g" % q_b9)
    print("seq_q_bit8_pc = %.6g" % q_b8)
    if args.full:
        print("seq_q_full_pc = %.6g" % sum(q))
        print("seq_q_scaled_pc = %.6g" % est)
        print("seq_q_pc = %.6g" % sum(q))
    else:
        print("# seq_q_pc is an estimate: 2 sample clocks + 10 x the mean of bits 9 and 8, "
              "scaled from an 8-clock run")
        print("seq_q_pc = %.6g" % est)
    print("seq_leak_ua = %.6g" % leak)
    return 0


if __name__ == "__main__":
    sys.exit(main())
