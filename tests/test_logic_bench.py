"""The logic bench's own reading of its runs (tb/rtl/run.py) and the d_cosim register file writer
(tb/cosim/regs.py): known answers, both orders, garbled input."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb", "rtl"))
sys.path.insert(0, os.path.join(ROOT, "tb", "cosim"))
import run as bench  # noqa: E402
import regs  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import close  # noqa: E402

STAT = """
=== pll_ctrl ===
   Number of cells:               {n}
     {n} cells
        3   $_DFF_NN0_
{latch}        7   $_AND_
"""


def case_counts_known():
    assert bench.counts("PASS: a\nFAIL: b\ncase cold: 10 passed, 2 failed\n") == (10, 2)
    assert bench.counts("17 passed, 0 failed\n") == (17, 0)
    # the last closing line counts (a run that printed an earlier one, then more)
    assert bench.counts("1 passed, 0 failed\ncase x: 3 passed, 4 failed\n") == (3, 4)
    assert bench.counts("case x: 3 passed, 4 failed\n1 passed, 0 failed\n") == (1, 0)


def case_counts_missing_or_garbled():
    assert bench.counts("") is None
    assert bench.counts("PASS: a\nFATAL: crashed\n") is None
    assert bench.counts("10 passed, x failed\n") is None
    assert bench.counts("case cold: 10 passed, 2 failed (partial)\n") is None


def case_latches():
    assert bench.latch_count(STAT.format(n=10, latch="")) == 0
    assert bench.latch_count(STAT.format(n=14, latch="        4   $_DLATCH_P_\n")) == 4
    assert bench.latch_count(STAT.format(n=15, latch="        2   $_DLATCH_N_\n        3   $_DLATCH_P_\n")) == 5
    assert bench.latch_count("ERROR: no stat\n") is None


def case_regs_order():
    a = regs.words({"PRESET": 0x2846, "GAIN_ACQ": 0x1803, "CTRL": 0x0003})
    b = regs.words({"CTRL": 0x0003, "GAIN_ACQ": 0x1803, 4: 0x2846})
    assert a == b == [(0x00, 0x0002), (0x01, 0x1803), (0x04, 0x2846), (0x00, 0x0003)]
    # no CTRL given: enable on, as after reset; restart and lol_clear never go in a file
    assert regs.words({"GEAR": 8}) == [(0x00, 0x0000), (0x03, 0x0008), (0x00, 0x0001)]
    assert regs.words({"CTRL": 0x001B})[-1] == (0x00, 0x0003)


def case_regs_bad():
    for bad in ({0x10: 1}, {"PRESET": 0x10000}, {"PRESET": -1}, {"NOPE": 1}):
        try:
            regs.words(bad)
        except (ValueError, KeyError):
            continue
        raise AssertionError(f"regs.words accepted {bad}")


def case_regs_file(tmp=None):
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        p = regs.preset_file(os.path.join(d, "regs.hex"), 70, 40,
                             dict(beta_acq=3, alpha_acq=24, beta_trk=1, alpha_trk=8, gear_rev=8))
        words = [l.split() for l in open(p) if not l.startswith("//")]
    assert words == [["00", "0002"], ["01", "1803"], ["02", "0801"], ["03", "0008"],
                     ["04", "2846"], ["00", "0003"]], words


def case_load_clock_pulses():
    # one pulse a pair: the loop deck's file (6 pairs) and a two-register file (4 pairs)
    g = dict(beta_acq=3, alpha_acq=24, beta_trk=1, alpha_trk=8, gear_rev=8)
    assert regs.load_pulses(regs.preset_regs(70, 40, g, ctrl=0x0007)) == 6
    assert regs.load_pulses({"PRESET": 1, "GEAR": 2}) == 4
    # the train: n rises at t0 + k period, each high for half a period, low after the last
    pw = regs.load_clock(3, t0=1e-9, period=0.2e-9, edge=10e-12, vdd="1.2")
    assert pw.startswith("pwl(") and pw.endswith(")")
    v = [float(x) for x in pw[4:-1].split()]
    t, y = v[0::2], v[1::2]
    assert all(b >= a for a, b in zip(t, t[1:])), "time not monotonic"
    rises = [t[i] for i in range(1, len(y)) if y[i - 1] == 0 and y[i] == 1.2]
    falls = [t[i] for i in range(1, len(y)) if y[i - 1] == 1.2 and y[i] == 0]
    assert len(rises) == len(falls) == 3, (rises, falls)
    for k, (r, f) in enumerate(zip(rises, falls)):
        close(r, 1e-9 + k * 0.2e-9 + 10e-12, 1e-15, f"rise {k}")
        close(f - r, 0.1e-9, 1e-15, f"pulse {k} high time")
    assert y[-1] == 0
