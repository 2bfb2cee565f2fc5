"""Measurements of the Cfixed sweep (tb/cfixed_sweep.py), each with a known answer: the square
cap_cmim of a given capacitance (the kit's area and perimeter terms), CF resized or taken out in a
copy of a netlist (tests/cases/cfixed/, answers on "expect" lines), the smooth coarse step of a
bank whose fine-32 frequencies follow from a known capacitance, the mean and local fine steps of a
band's run with a linear drift (both signs), and the list of values."""
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import common  # noqa: E402
import core  # noqa: E402
import cfixed_sweep as cs  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import raises, close  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "cfixed")


def case_cmim_size():
    # the schematic's CF, 8u x 8u: 96 fF of area and 32 um x 40 aF of perimeter
    close(cs.cmim_cap_ff(8.0), 97.28, 1e-9, "8 um cap_cmim")
    assert abs(cs.cmim_side(97.28) - 8.0) < 1e-9, cs.cmim_side(97.28)
    for c in (50.0, 100.0, 200.0, 400.0, 800.0):
        s = cs.cmim_side(c)
        assert abs(s / cs.GRID - round(s / cs.GRID)) < 1e-6, f"{s} off the grid"
        # on the 5 nm grid the capacitance is within half a grid step's worth of c
        close(cs.cmim_cap_ff(s), c, (3 * s + 0.16) * cs.GRID / 2 + 1e-9, f"{c} fF square")
    # 400 fF needs about 16.27 um (1.5 s^2 + 0.16 s = 400), not 2 x the 200 fF side
    close(cs.cmim_side(400.0), 16.275, 0.005, "400 fF side")
    raises(common.BenchError, cs.cmim_side, 0.0)


def case_netlist_resized():
    text = open(os.path.join(CASES, "cells.spice")).read()
    new, side = cs.with_cfixed(text, 0.2)
    assert side == cs.cmim_side(200.0), side
    lines = new.splitlines()
    dco = lines[lines.index(".subckt dco_core outp outn vbias vdd_dco vss"):]
    dco = dco[:dco.index(".ends")]
    assert "XCF tail vss cap_cmim w=11.495u l=11.495u m=1" in dco, dco
    other = lines[lines.index(".subckt other tail vss"):]
    assert other[1] == "XCF tail vss cap_cmim w=8u l=8u m=1", other[1]
    # nothing else moved
    assert len(lines) == len(text.splitlines())
    assert sum(a != b for a, b in zip(lines, text.splitlines())) == 1


def case_netlist_cf_removed():
    text = open(os.path.join(CASES, "cells.spice")).read()
    new, side = cs.with_cfixed(text, 0.0)
    assert side == 0.0
    lines = new.splitlines()
    i = lines.index(".subckt dco_core outp outn vbias vdd_dco vss")
    body = lines[i:lines.index(".ends", i)]
    assert not any(l.startswith("XCF") for l in body), body
    assert any(l.startswith("* Cfixed swept to 0: XCF tail vss") for l in body), body
    assert lines[lines.index(".subckt other tail vss") + 1].startswith("XCF ")


def case_netlist_without_one_cf_fails():
    for name in ("cells_two_cf.spice", "cells_no_cf.spice"):
        text = open(os.path.join(CASES, name)).read()
        raises(common.BenchError, cs.with_cfixed, text, 0.1)
    raises(common.BenchError, cs.with_cfixed, ".subckt other a b\n.ends\n", 0.1)


def case_coarse_step_of_a_known_bank():
    L, c0, dc = 2.0e-9, 0.66e-12, 1.6e-15

    def f(k):
        return 1.0 / (2 * math.pi * math.sqrt(L * (c0 + dc * k)))
    codes = list(core.LOC_CODES)
    _, fpred = core.bands_for(codes, [f(k) for k in codes], [f(40)])
    got = cs.coarse_step_est(fpred, [10, 64, 127, 0])
    for b, g in zip([10, 64], got):
        close(g, abs(f(b + 1) - f(b - 1)) / 2, 1.0, f"coarse step at band {b}")
    close(got[2], f(126) - f(127), 1.0, "coarse step at the bank's last band (one side)")
    close(got[3], f(0) - f(1), 1.0, "coarse step at band 0 (one side)")
    # the largest step is at the fastest band: df/dC goes with f^3
    assert got[3] > got[0] > got[1] > got[2]


def run_of(codes, k_unit, drift, f_base=4.0e9, t_seg=6e-9, curve=0.0):
    """Segments of a band's run: f = f_base + k_unit code + curve code^2 + drift t, one a code."""
    return [dict(fine=code, f=f_base + k_unit * code + curve * code * code + drift * i * t_seg)
            for i, code in enumerate(codes)]


def case_band_steps_known():
    drift = 0.8e-3 / 1e-9 * 1e3            # 0.8 kHz a ns
    for k_unit, sign in ((100e3, 1.0), (-85e3, -1.0)):
        segs = run_of(cs.ENDS_CODES, k_unit, drift, curve=-0.2e3 * (1 if k_unit > 0 else -1))
        f0, f63, mean, local = cs.band_steps(segs, sign)
        curve = -0.2e3 * (1 if k_unit > 0 else -1)
        want_lo = sign * (k_unit + curve)                       # f(1) - f(0)
        want_hi = sign * (k_unit + curve * (63 ** 2 - 62 ** 2))  # f(63) - f(62)
        close(local[0], want_lo, 1e-3, "local step 0 -> 1 (drift cancelled)")
        close(local[1], want_hi, 1e-3, "local step 62 -> 63 (drift cancelled)")
        # f0: the mean of the two fine-0 segments (0 and 2), f63 the one segment (5)
        close(f0, 4.0e9 + drift * 1 * 6e-9, 1e-3, "f0")
        close(f63, 4.0e9 + k_unit * 63 + curve * 63 ** 2 + drift * 5 * 6e-9, 1e-3, "f63")
        close(mean, sign * (f63 - f0) / 63, 1e-6, "mean step")
        assert mean > 0
    # the 4.0 GHz band's run (0, 32, 63) has no triple: no local steps
    _, _, mean, local = cs.band_steps(run_of(cs.MID_CODES, 90e3, 0.0), 1.0)
    close(mean, 90e3, 1e-6, "mean step without drift")
    assert local == [None, None], local
    raises(common.BenchError, cs.band_steps, run_of((0, 32), 90e3, 0.0), 1.0)


def case_values():
    assert cs.values_pf("0.4, 0,0.1") == [0.0, 0.1, 0.4]
    assert cs.values_pf(cs.CFIXED_DEFAULT) == [0.0, 0.05, 0.1, 0.2, 0.4]
    for bad in ("", "0.1,x", "0.1,0.1", "-0.1", "5"):
        raises(common.BenchError, cs.values_pf, bad)
    assert cs.tag_of(0.05) == "cf0050ff" and cs.tag_of(0.0) == "cf0000ff"
