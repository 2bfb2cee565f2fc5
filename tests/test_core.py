"""Measurements of the core bench (tb/core.py), each on a table from a known formula: the band
found for each target frequency from three located bands (an LC bank whose 1/f^2 is linear, and
one with curvature), and the fine step of each interval of codes (a quadratic fine curve, rising
and falling), with inputs that are garbled or out of reach failing."""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import common  # noqa: E402
import core  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import raises, close  # noqa: E402

L = 2.0e-9


def bank(c0=0.66e-12, dc=1.6e-15, curve=0.0):
    """Fine-32 frequency of band k of a bank: differential C = c0 + dc k (+ curve k^2)."""
    return lambda k: 1.0 / (2 * math.pi * math.sqrt(L * (c0 + dc * k + curve * k * k)))


def case_bands_for_linear_bank():
    f = bank()
    codes = list(core.LOC_CODES)
    freqs = [f(k) for k in codes]
    # targets placed on bands 100, 37 and 5 (a quarter step off each): those bands, in that order
    targets = [0.75 * f(100) + 0.25 * f(101), 0.8 * f(37) + 0.2 * f(36), f(5)]
    got, pred = core.bands_for(codes, freqs, targets)
    assert got == [100, 37, 5], got
    close(pred[64], f(64), 1.0, "a located band's prediction")
    close(pred[90], f(90), 1.0, "a band between located ones (1/f^2 linear: exact)")
    # the located points in any order give the same bands
    got2, _ = core.bands_for(codes[::-1], freqs[::-1], targets)
    assert got2 == got, got2
    # a target nearer the band above (0.4 step off band 100 towards 101) must not round down
    got3, _ = core.bands_for(codes, freqs, [0.4 * f(100) + 0.6 * f(101)])
    assert got3 == [101], got3


def case_bands_for_curved_bank():
    # 1/f^2 with a quadratic term: the fit through three points is still exact
    f = bank(curve=2e-18)
    codes = list(core.LOC_CODES)
    got, _ = core.bands_for(codes, [f(k) for k in codes], [f(22), f(77), f(120)])
    assert got == [22, 77, 120], got


def case_bands_for_bad_inputs():
    f = bank()
    codes = list(core.LOC_CODES)
    freqs = [f(k) for k in codes]
    # beyond the bank's reach, above and below
    raises(common.BenchError, core.bands_for, codes, freqs, [f(0) * 1.01])
    raises(common.BenchError, core.bands_for, codes, freqs, [f(127) * 0.99])
    # frequency that rises with the code, a NaN, a missing point, a zero
    raises(common.BenchError, core.bands_for, codes, freqs[::-1], [f(50)])
    raises(common.BenchError, core.bands_for, codes, [freqs[0], float("nan"), freqs[2]], [f(50)])
    raises(common.BenchError, core.bands_for, codes[:2], freqs[:2], [f(50)])
    raises(common.BenchError, core.bands_for, codes, [freqs[0], 0.0, freqs[2]], [f(50)])


def case_interval_steps_known_curve():
    # f = f0 + a k + b k^2: the interval (p, q) has the step a + b (p + q)
    a, b = 100e3, 300.0
    codes = list(core.FINE_CODES)
    f = [4.0e9 + a * k + b * k * k for k in codes]
    steps = core.interval_steps(codes, f)
    assert len(steps) == len(codes) - 1
    for (p, q), s in zip(zip(codes, codes[1:]), steps):
        close(s, a + b * (p + q), 1e-3, f"step {p}->{q}")
    # a band whose frequency falls with the code reads the same steps (signed by its direction)
    g = [4.0e9 - a * k - b * k * k for k in codes]
    for s1, s2 in zip(steps, core.interval_steps(codes, g)):
        close(s2, s1, 1e-3, "falling band")
    # one interval against the band's direction reads negative
    h = list(f)
    h[2] = h[1] - 50e3
    assert core.interval_steps(codes, h)[1] < 0


def case_interval_steps_bad_inputs():
    codes = list(core.FINE_CODES)
    f = [4.0e9 + 1e5 * k for k in codes]
    raises(common.BenchError, core.interval_steps, codes[::-1], f[::-1])      # codes not rising
    raises(common.BenchError, core.interval_steps, codes, f[:-1])             # one frequency short
    raises(common.BenchError, core.interval_steps, codes, f[:2] + [float("nan")] + f[3:])
    raises(common.BenchError, core.interval_steps, [0], [4e9])
