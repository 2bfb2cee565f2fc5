"""Measurements of the bias_start part (tb/bias_start.py), each with a known answer: the settle
time of a sampled exponential rise, a signal that never leaves its final value, one still moving
at the run's end, and BIAS_WAIT's reset value read from a register file."""
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import common  # noqa: E402
import bias_start  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import raises, close  # noqa: E402


def case_exponential_settle():
    """i = I (1 - exp(-(t - t0)/tau)) from t0: within 0.1 % after tau ln(1000), 1 % after tau ln(100)."""
    tau, t0, h, fin = 0.65e-6, 20e-9, 5e-9, 3.2e-3
    t = np.arange(0.0, 16e-6 + h / 2, h)
    i = np.where(t > t0, fin * (1.0 - np.exp(-(t - t0) / tau)), 0.0)
    close(bias_start.settle_time(t, i, fin, 1e-3, t0), tau * math.log(1000.0), h, "0.1 % settle")
    close(bias_start.settle_time(t, i, fin, 1e-2, t0), tau * math.log(100.0), h, "1 % settle")


def case_never_left():
    t = np.linspace(0.0, 1e-6, 101)
    i = np.full_like(t, 3.2e-3)
    assert bias_start.settle_time(t, i, 3.2e-3, 1e-3, 0.0) == 0.0


def case_still_moving():
    t = np.linspace(0.0, 1e-6, 101)
    i = 3.2e-3 * t / 1e-6
    raises(common.BenchError, bias_start.settle_time, t, i, 3.3e-3, 1e-3, 0.0)


def case_bias_wait_read():
    """The reset value of r_bias is read from rtl/regs.sv, as the sequencer's default."""
    text = open(os.path.join(ROOT, "rtl", "regs.sv")).read()
    want = int(re.search(r"r_bias\s*<=\s*16'd(\d+);", text).group(1))
    assert bias_start.bias_wait_default() == want
    assert want * bias_start.T_REF > 0.0
