"""Tests of tb/dco_tune.py's _unwarp: the trapezoidal rule's frequency warp of an LC, taken out.

A lossless LC integrated by the trapezoidal rule at the step h advances its phase by
theta = 2 atan(w h / 2) a step (its amplification matrix is a rotation), so it rings at
f_sim = theta / (2 pi h), below f. The cases simulate that recurrence with numpy and count its
zero crossings, then ask _unwarp to give f back.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import dco_tune  # noqa: E402


def _trap_lc_freq(f, h, cycles=400):
    """Frequency of an LC (x'' = -w^2 x) integrated by the trapezoidal rule at step h, from the
    rising zero crossings of the simulated waveform (linear interpolation over many cycles)."""
    w = 2 * math.pi * f
    a = np.array([[0.0, 1.0], [-w * w, 0.0]])
    eye = np.eye(2)
    m = np.linalg.solve(eye - 0.5 * h * a, eye + 0.5 * h * a)
    n = int(cycles / (f * h))
    x = np.empty(n)
    s = np.array([0.0, w])                      # x = sin(w t) at t = 0
    for k in range(n):
        x[k] = s[0]
        s = m @ s
    i = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    t = (i + (-x[i]) / (x[i + 1] - x[i])) * h
    return (len(t) - 1) / (t[-1] - t[0])


def case_unwarp_recovers_the_tone():
    for f, h in ((4.0e9, 4e-12), (4.2e9, 4e-12), (3.8e9, 2.5e-12)):
        fs = _trap_lc_freq(f, h)
        assert fs < f * (1 - 1e-4), (f, h, fs)          # the rule lowers the tone
        got = dco_tune._unwarp(fs, h)
        assert abs(got / f - 1) < 2e-7, (f, h, fs, got)


def case_unwarp_size_of_the_warp():
    # about (w h)^2 / 12: 0.084 % at 4 GHz and 4 ps; a factor of 2 in h would give four times that
    f, h = 4.0e9, 4e-12
    fs = _trap_lc_freq(f, h)
    warp = dco_tune._unwarp(fs, h) / fs - 1
    assert abs(warp - (2 * math.pi * f * h) ** 2 / 12) < 2e-6, warp


def case_unwarp_identity_at_small_step():
    assert abs(dco_tune._unwarp(4.0e9, 1e-16) / 4.0e9 - 1) < 1e-9
