"""Tests of tb/model_quick.py's own derivations (the planted coarse-bit fault's check): the band
table from the single bits' frequencies, the target sweep, and the parameter file it reads.
Inputs are made here from a known LC formula (in a temporary folder)."""
import math
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import common  # noqa: E402
import model_quick as mq  # noqa: E402

L = 2.0e-9
C0, CU = 700e-15, 1.2e-15          # fixed tank capacitance and one coarse unit


def f_of(units, cu=CU):
    return 1.0 / (2 * math.pi * math.sqrt(L * (C0 + units * cu)))


def raises(fn, exc=Exception):
    try:
        fn()
    except exc:
        return
    raise AssertionError(f"{fn} did not raise")


def case_band_table_binary_bank():
    """An ideal binary bank: every code's frequency from its bits, exact; the fine gain as f^3."""
    fbit = [f_of(1 << k) for k in range(7)]
    f32, kf = mq.band_table(f_of(0), fbit, 100e3, f_of(64))
    for c in (0, 1, 5, 56, 63, 64, 100, 127):
        assert abs(f32[c] - f_of(c)) < 1.0, f"code {c}: {f32[c]} against {f_of(c)}"
    assert abs(kf[64] - 100e3) < 1e-6
    assert abs(kf[0] - 100e3 * (f_of(0) / f_of(64)) ** 3) < 1e-3
    assert kf[0] > kf[127], "the fine gain falls with frequency (f^3), not rises"
    assert all(f32[c] > f32[c + 1] for c in range(127)), "a binary bank is monotonic"


def case_band_table_half_bit():
    """Bit 5 at half weight: codes 32..63 sit 16 units short; a hole between code 63 and 64."""
    w = [1, 2, 4, 8, 16, 16, 64]
    fbit = [f_of(u) for u in w]
    f32, _ = mq.band_table(f_of(0), fbit, 100e3, f_of(64))
    assert abs(f32[63] - f_of(47)) < 1.0, f"code 63 {f32[63]} against 47 units {f_of(47)}"
    assert abs(f32[64] - f_of(64)) < 1.0
    assert f32[32] > f32[31], "code 32 (16 units) above code 31 (31 units)"
    # a bit weight swapped with its neighbour is seen too (not the same table)
    fsw = [f_of(u) for u in (2, 1, 4, 8, 16, 32, 64)]
    g32, _ = mq.band_table(f_of(0), fsw, 100e3, f_of(64))
    assert abs(g32[1] - f_of(2)) < 1.0 and abs(g32[2] - f_of(1)) < 1.0


def case_targets():
    t = mq.TARGETS
    assert abs(t[0] - 3.9e9) < 1.0 and abs(t[-1] - 4.1e9) < 1.0, "the sweep spans 3.9 to 4.1 GHz"
    steps = [b - a for a, b in zip(t, t[1:])]
    assert all(abs(s - 5e6) < 1.0 for s in steps), "every 5 MHz"
    assert len(t) == 41


def case_read_params():
    d = tempfile.mkdtemp(prefix="mq_")
    good = os.path.join(d, "p.txt")
    with open(good, "w") as fh:
        fh.write("# header\nf_ref_hz 125000000\npd_tie_ps -1.5\ndiv_restart_cycles 15.2\n"
                 "nl_0 0.4\nnl_127 0.4\n")
    p = mq.read_params(good)
    assert p["pd_tie_ps"] == -1.5 and p["f_ref_hz"] == 125e6
    raises(lambda: mq.read_params(os.path.join(d, "missing.txt")), common.BenchError)
    bad = os.path.join(d, "bad.txt")
    with open(bad, "w") as fh:
        fh.write("f_ref_hz 125e6\npd_tie_ps x\n")
    raises(lambda: mq.read_params(bad), common.BenchError)
    short = os.path.join(d, "short.txt")
    with open(short, "w") as fh:
        fh.write("f_ref_hz 125e6\npd_tie_ps 0\n")
    raises(lambda: mq.read_params(short), common.BenchError)
