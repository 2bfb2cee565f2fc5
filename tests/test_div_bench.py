"""The divider bench's fmax verdict (tb/div_bench.py): a synthetic chain whose DIV and tap4 edges
are known, cut at the fmax run's length: a chain dividing right whose first DIV edge comes 24 input
periods after the release (the latest of the reference runs) passes; one whose first edge comes
after 33 (past the run's spare period) fails, as do a wrong ratio and a chain with no DIV edge."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import div_bench as db  # noqa: E402

F = 7.0e9
VDD = 1.2
T_REL = 1.0e-9


def chain(first, ratio=32, tap=4):
    """DIV (period ratio input periods) and tap4 (period tap) square waves from `first` input
    periods after the release, sampled 50 a period up to the fmax run's length."""
    T = 1 / F
    t = np.arange(0, db.fmax_tstop(F, T_REL), T / 50)
    n = (t - T_REL) / T - first                  # input periods since the first DIV edge
    on = n >= 0
    div = np.where(on & ((n % ratio) < ratio / 2), VDD, 0.0)
    tap4 = np.where(on & ((n % tap) < tap / 2), VDD, 0.0)
    return t, div, tap4


def case_fmax_run_length():
    """96 input periods after the release: 16, two DIV periods checked and half a spare one."""
    assert abs(db.fmax_tstop(F, T_REL) - (T_REL + 96 / F)) < 1e-15


def case_late_first_edge_within_the_run_passes():
    for first in (18.5, 24.0, 30.0):
        t, d, q = chain(first)
        assert db._divides(t, d, q, F, VDD, T_REL), first


def case_too_late_wrong_ratio_or_none_fails():
    t, d, q = chain(33.5)
    assert not db._divides(t, d, q, F, VDD, T_REL)
    t, d, q = chain(20.0, ratio=30)
    assert not db._divides(t, d, q, F, VDD, T_REL)
    t, d, q = chain(20.0, tap=5)
    assert not db._divides(t, d, q, F, VDD, T_REL)
    t, _, q = chain(20.0)
    assert not db._divides(t, np.zeros_like(t), q, F, VDD, T_REL)
