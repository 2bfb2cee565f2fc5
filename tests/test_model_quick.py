"""Tests of tb/model_quick.py's own derivations (the planted coarse-bit fault's check): the band
table from the single bits' frequencies, the target sweep, and the parameter file it reads.
Inputs are made here from a known LC formula (in a temporary folder)."""
import atexit
import math
import os
import shutil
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
    atexit.register(shutil.rmtree, d, True)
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


def bowed_bank(kappa, units=(1, 2, 4, 8, 16, 32, 64), cu=0.0022):
    """A bank whose 1/f^2 bows with its capacitance: f(c) = f0 / sqrt(1 + X + kappa X^2), X the
    sum of the bits' capacitances (cu of the tank's a unit): f0, the bits', code 63's, 127's."""
    f0 = 4.15e9

    def f(c):
        x = sum(u * cu for k, u in enumerate(units) if (c >> k) & 1)
        return f0 / math.sqrt(1.0 + x + kappa * x * x)
    return f0, [f(1 << k) for k in range(7)], f(63), f(127), f


def case_bank_bow_fit():
    """The bow taken from code 63 puts every code of a bowed bank in place, 127 too."""
    k0 = 0.8
    f0, fbit, f63, f127, f = bowed_bank(k0)
    kappa, sup, lsb, ok = mq.bank_check(f0, fbit, f63, f127)
    assert abs(kappa - k0) < 1e-6, f"kappa {kappa} against {k0}"
    assert abs(sup) < 1.0 and ok, f"code 127 {sup} Hz off"
    f32, _ = mq.band_table(f0, fbit, 100e3, f(64), kappa)
    for c in (3, 37, 63, 64, 96, 127):
        assert abs(f32[c] - f(c)) < 1.0, f"code {c}: {f32[c]} against {f(c)}"
    # the plain sum misplaces code 127 on the same bank
    plain, _ = mq.band_table(f0, fbit, 100e3, f(64))
    assert plain[127] - f127 > 0.5 * lsb, "a bowed bank lies below the plain sum of its bits"


def case_bank_check_mismeasured():
    """A table from a mis-measured bit fails the check on code 127 (bit 6 read 3 units light),
    and one from a mis-measured code 63 too; a bow from a single bit is refused."""
    f0, fbit, f63, f127, f = bowed_bank(0.8)
    bad = list(fbit)
    bad[6] = bowed_bank(0.8, units=(1, 2, 4, 8, 16, 32, 61))[1][6]
    assert not mq.bank_check(f0, bad, f63, f127)[3], "a light bit 6 passed"
    f63_bad = bowed_bank(0.8, units=(1, 2, 4, 8, 16, 29, 64))[2]
    assert not mq.bank_check(f0, fbit, f63_bad, f127)[3], "a mis-measured code 63 passed"
    raises(lambda: mq.fit_kappa(f0, fbit, 64, f(64)), common.BenchError)


def case_bank_check_typ_figures():
    """The transistor figures of the clean bank at typ (tb/model_quick.py at commit 4740bf3, with
    the 2.5 mA tail): the bow from code 63 puts code 127 within the step, the plain sum does not."""
    f0 = 4.142951e9
    fbit = [4.139828e9, 4.136690e9, 4.130518e9, 4.118327e9, 4.094584e9, 4.047582e9, 3.957854e9]
    f63, f127 = 3.960638e9, 3.795495e9
    kappa, sup, lsb, ok = mq.bank_check(f0, fbit, f63, f127)
    assert ok and 1.5e6 < sup < 1.8e6, f"code 127 {sup / 1e6:.3f} MHz off, kappa {kappa:.4f}"
    assert 0.025 < kappa < 0.035
    plain = mq.f_code(f0, mq.bit_x(f0, fbit, 0.0), 0.0, 127) - f127
    assert plain > lsb, f"the plain sum {plain / 1e6:.3f} MHz within the step {lsb / 1e6:.3f} MHz"
