"""Behavioural model of AALMIC: the four-capacitor serial charge-sharing DAC, its buffer and the
comparator, written as the equations of one conversion on the capacitor voltages.

Roles (doc/interface.md, Sequence): U and L hold the bounds, W holds a copy of one of them (the
bound last replaced), F is free. RB, the read bus, keeps the level it was last read at. Each bit:

  copy     K  <- K + k_read (RB - K) + q_read(K)       K read onto RB, then its switch opens
           RB <- K
           F  <- K + e_copy(K) + q_copy(K)             buffer copy through the write switch
  share    V  <- (c_W W + c_F F) / (c_W + c_F) + (k_read / 2) (RB - V)
                                                       W and F joined, with W's read switch on RB
  compare  D  =  VIN + n_cmp > V + e_copy(V) + v_os    the comparator sees BO, the buffer's
                                                       copy of V
           W  <- V + q_read(V) + q_share(V), F <- V + q_share(V), RB <- V
                                                       the switches open
  roles    D = 1: L <- W, W <- F, F <- old L (K = U next);  D = 0: U <- W, W <- F, F <- old U

k_read = Cp(RB) / C, the read bus's capacitance to fixed nodes; q_read, q_share and q_copy are the
charges the switches leave, in volts on C, each a constant or a table against level; e_copy(v)
the buffer's error (offset and gain after auto-zero) against level, on a copy and on BO alike. Every capacitor also leaks toward a level while it holds: a clock moves it by
-leak_g (v - leak_v0), a fit to the hold droop of capacitors at two levels; kT/C noise is added
where a switch opens on a capacitor. All voltages in volts; the code is the bits D, MSB
first. Arrays of inputs are converted at once (numpy), so a code-density test takes seconds.
"""

from dataclasses import dataclass

import numpy as np

K_BOLTZMANN = 1.380649e-23


@dataclass
class Params:
    vrefp: float = 0.45
    vrefn: float = 0.15
    c: float = 2e-12                 # DAC capacitor, F
    cap_err: tuple = (0.0, 0.0, 0.0, 0.0)  # relative error of C0..C3 (share ratio)
    q_read: object = 0.0             # V left on a capacitor by one read (V, or level table)
    k_read: float = 0.0              # read disturb: Cp(RB) / C
    q_share: object = 0.0            # V left on the two capacitors by one share
    q_copy: object = 0.0             # V left on the written capacitor by its write switch
    e_copy: tuple = ((0.15, 0.0), (0.45, 0.0))  # copy offset vs level: (level V, error V) points
    leak_g: float = 0.0              # leakage: fraction of (v - leak_v0) lost a clock
    leak_v0: float = 0.3             # the level the leakage pulls toward, V
    v_os: float = 0.0                # comparator offset, V (input-referred, after its storage)
    temp_k: float = 300.0
    n_cmp: float = 0.0               # comparator noise, V rms
    n_buf: float = 0.0               # buffer noise on a copy, V rms
    cs: float = 2e-12                # comparator sampling capacitor (and its dummy), F
    noise: bool = False              # add the noise terms
    seed: int = 1

    @property
    def lsb(self):
        return (self.vrefp - self.vrefn) / 1024


def at_level(x, v):
    """A parameter at level v: x is a number, or a table of (level V, value) points, two or more,
    interpolated linearly and held flat beyond its ends."""
    if np.isscalar(x):
        return x
    points = sorted(x)
    if len(points) < 2 or len(set(lv for lv, _ in points)) != len(points):
        raise ValueError("a level table needs two or more points at distinct levels")
    lv, xv = zip(*points)
    return np.interp(v, lv, xv)


def _e_copy(p, v):
    return at_level(p.e_copy, v)


def convert(vin, p):
    """Codes for an array of inputs."""
    vin = np.atleast_1d(np.asarray(vin, float))
    n = vin.size
    rng = np.random.default_rng(p.seed)
    idx = np.arange(n)
    cap = np.array([1.0 + e for e in p.cap_err])
    ktc = np.sqrt(K_BOLTZMANN * p.temp_k / p.c) if p.noise else 0.0

    def noise(scale):
        return rng.standard_normal(n) * scale if p.noise and scale > 0 else 0.0

    # sample phase: INIT, the comparator samples VIN on Cs and its dummy
    v = np.empty((n, 4))
    v[:, 0] = v[:, 2] = p.vrefp
    v[:, 1] = v[:, 3] = p.vrefn
    for i in range(4):
        v[:, i] += noise(ktc)
    vs = vin + noise(np.sqrt(2 * K_BOLTZMANN * p.temp_k / p.cs))
    u = np.zeros(n, int)
    lo = np.ones(n, int)
    w = np.full(n, 2)
    f = np.full(n, 3)
    k_is_u = np.zeros(n, bool)       # bit 9 copies L
    rb = np.full(n, p.vrefn)         # RB sat on C1 during the sample phase
    code = np.zeros(n, int)
    for _bit in range(10):
        # copy: K read onto RB (RB's charge moves K), its switch opens; F written by the buffer
        k = np.where(k_is_u, u, lo)
        vk = v[idx, k] + p.k_read * (rb - v[idx, k]) + at_level(p.q_read, v[idx, k])
        v[idx, k] = vk
        rb = vk
        v[idx, f] = vk + _e_copy(p, vk) + at_level(p.q_copy, vk) + noise(np.hypot(ktc, p.n_buf))
        v -= p.leak_g * (v - p.leak_v0)
        # share W with F, W's read switch closed onto RB, which still holds K
        cw, cf = cap[w], cap[f]
        vt = (cw * v[idx, w] + cf * v[idx, f]) / (cw + cf)
        vt = vt + 0.5 * p.k_read * (rb - vt)
        v -= p.leak_g * (v - p.leak_v0)
        # compare against BO; then the share and read switches open
        d = (vs + noise(p.n_cmp)) > (vt + _e_copy(p, vt) + p.v_os)
        q_share = at_level(p.q_share, vt)
        v[idx, w] = vt + at_level(p.q_read, vt) + q_share + noise(ktc / np.sqrt(2))
        v[idx, f] = vt + q_share + noise(ktc / np.sqrt(2))
        rb = vt
        v -= p.leak_g * (v - p.leak_v0)
        code = 2 * code + d
        # roles
        old_u, old_l, old_w, old_f = u.copy(), lo.copy(), w.copy(), f.copy()
        lo = np.where(d, old_w, old_l)
        u = np.where(d, old_u, old_w)
        w = old_f
        f = np.where(d, old_l, old_u)
        k_is_u = d
    return code


def leak_fit(levels, rates):
    """(leak_g, leak_v0) from hold drift rates (V a clock) of capacitors at given levels (V), by
    least squares on rate = -g (v - v0). Needs two distinct levels."""
    levels = np.asarray(levels, float)
    rates = np.asarray(rates, float)
    if levels.size != rates.size or np.ptp(levels) < 0.05:
        raise ValueError("leak_fit needs rates at two or more levels 50 mV apart")
    slope, icpt = np.polyfit(levels, rates, 1)
    g = -slope
    if g == 0:
        return 0.0, 0.3
    return float(g), float(icpt / g)


def code_density(p, points_per_code=64):
    """DNL from a code-density test on a slow ramp slightly wider than the reference span:
    returns (dnl of codes 1..1022, missing codes among 0..1023)."""
    span = p.vrefp - p.vrefn
    x = np.linspace(p.vrefn - 0.01 * span, p.vrefp + 0.01 * span, int(1.02 * 1024 * points_per_code))
    codes = convert(x, p)
    hist = np.bincount(codes, minlength=1024)[:1024]
    inner = hist[1:1023]
    dnl = inner / inner.mean() - 1
    missing = int(np.sum(hist == 0))
    return dnl, missing


def sndr(p, n=4096, cycles=1965, fs=500e3, amp_dbfs=-1.0):
    """SNDR in dB of a coherent sine (cycles/n of fs, near 240 kHz at 500 kS/s), with the
    model's noise terms on."""
    span = p.vrefp - p.vrefn
    a = 0.5 * span * 10 ** (amp_dbfs / 20)
    t = np.arange(n)
    vin = 0.5 * (p.vrefp + p.vrefn) + a * np.sin(2 * np.pi * cycles * t / n)
    codes = convert(vin, p).astype(float)
    spec = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    sig = spec[cycles]
    rest = spec[1:].sum() - sig
    if rest <= 0:
        raise ValueError("no noise or distortion at all: the record is degenerate")
    return 10 * np.log10(sig / rest), cycles * fs / n
