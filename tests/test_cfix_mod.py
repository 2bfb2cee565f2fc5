"""Tests of the fixed capacitance's bias FM (tb/cfix_mod.py) and its bias tail (tb/dco_tune.py)."""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import cfix_mod  # noqa: E402
import common  # noqa: E402
import dco_tune  # noqa: E402
import phase_noise  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "cfix")


def _read(name):
    return open(os.path.join(CASES, name)).read()


def case_k_of_two_frequencies():
    # cfb at 0.95 and 0.97 V: 3.99384 and 3.99172 GHz, -106 MHz/V
    k = cfix_mod.k_of(3.99384e9, 3.99172e9, 0.01)
    assert abs(k + 106e6) < 1e-3 * 106e6, k


def case_fm_l_one_source():
    # (K v_n / fm)^2 / 2: K -53 MHz/V, 16 nV/rtHz, 1 MHz -> 3.595e-13, -124.44 dBc/Hz
    s_df = (53e6 * 16e-9) ** 2
    l = float(cfix_mod.fm_l(s_df, 1e6))
    assert abs(l - 0.5 * (53e6 * 16e-9 / 1e6) ** 2) < 1e-18, l
    assert abs(10 * math.log10(l) + 124.443) < 0.01, 10 * math.log10(l)
    # 1/f^2: 20 dB a decade
    l2 = cfix_mod.fm_l([s_df, s_df], [1e5, 1e6])
    assert abs(10 * math.log10(l2[0] / l2[1]) - 20) < 1e-9


def case_offset_netlist_moves_one_terminal():
    t = _read("dco_core_bias.spice")
    o = cfix_mod.offset_netlist(t, "p", 5e-3)
    lines = o.splitlines()
    assert "XRBP cfp cfb_offp vss rppd w=0.5e-6 l=5e-6 m=1 b=0" in lines, o
    assert "Voffp cfb_offp cfb dc 5.000000e-03" in lines, o
    assert "XRBN cfn cfb vss rppd w=0.5e-6 l=5e-6 m=1 b=0" in lines     # the other node as drawn
    # the other subcircuit's XRBP is left alone
    assert "XRBP a cfb vss rppd w=0.5e-6 l=5e-6 m=1 b=0" in lines
    o = cfix_mod.offset_netlist(t, "n", -5e-3)
    assert "Voffn cfb_offn cfb dc -5.000000e-03" in o.splitlines()


def _fails(fn):
    try:
        fn()
    except common.BenchError:
        return
    raise AssertionError("no BenchError")


def case_offset_netlist_missing_or_twice_fails():
    _fails(lambda: cfix_mod.offset_netlist(_read("dco_core_no_rbn.spice"), "n", 5e-3))
    _fails(lambda: cfix_mod.offset_netlist(_read("dco_core_rbp_twice.spice"), "p", 5e-3))
    _fails(lambda: cfix_mod.offset_netlist("* no subcircuit\n", "p", 5e-3))


def case_share_of_devices():
    assert cfix_mod.share_of("xdco.xcore.xrbp.rppd") == "rb"
    assert cfix_mod.share_of("xdco.xcore.xrd2.rhigh") == "div"
    assert cfix_mod.share_of("xdco.xcore.xmcb.nsg13_lv_nmos") == "mcb"
    assert cfix_mod.share_of("xdco.xcore.xmcn.nsg13_lv_nmos") == "mos"
    assert cfix_mod.share_of("xdco.xcore.xm1.nsg13_lv_nmos") is None
    assert phase_noise.group_of("xdco.xcore.xmcb.nsg13_lv_nmos") == "cfix"
    assert "cfix_mod" in phase_noise.GROUP_NAMES


def case_tail_fit_known_curve():
    # a line (0.5 kHz a ns) plus -900 kHz with tau 12 ns: 64 ns after the change -4.345 kHz to come
    t = np.arange(20) * 4e-9 + 2e-9
    f = 4e9 + 5e11 * t - 900e3 * np.exp(-t / 12e-9)
    r = dco_tune._tail_figures(t, f)
    want = -900e3 * math.exp(-64 / 12)
    assert abs(r["res"] - want) < 1.0, r
    assert abs(r["tau"] - 12e-9) < 1e-12, r
    assert abs(r["rate"] - 900e3 / 12e-9 * math.exp(-64 / 12)) < 1e3, r
    assert abs(r["line"] - 5e11) < 1e6, r


def case_tail_fit_too_few_windows_fails():
    t = np.arange(5) * 4e-9 + 2e-9
    _fails(lambda: dco_tune._tail_figures(t, 4e9 + 0 * t))


def case_k_three_runs_quadratic():
    # f = f0 + Kp p + Kn n + a p^2 + b n^2 (no cross term): K read exactly from the three runs
    f0, kp, kn, a, b, d = 3.99e9, -55e6, -52e6, 4e6, -3e6, 5e-3
    f = lambda p, n: f0 + kp * p + kn * n + a * p * p + b * n * n  # noqa: E731
    rp, rn = cfix_mod.k_three(f(d, d), f(-d, -d), f(d, -d), d)
    assert abs(rp - kp) < 1e-6 * abs(kp) and abs(rn - kn) < 1e-6 * abs(kn), (rp, rn)
    # a cross term c p n moves K_p by -c delta and K_n by +c delta
    c = 2.2e6
    g = lambda p, n: f(p, n) + c * p * n  # noqa: E731
    rp, rn = cfix_mod.k_three(g(d, d), g(-d, -d), g(d, -d), d)
    assert abs(rp - (kp - c * d)) < 1e-3 and abs(rn - (kn + c * d)) < 1e-3, (rp, rn)


def case_offset_netlist_both_nodes():
    t = _read("dco_core_bias.spice")
    both = cfix_mod.offset_netlist(cfix_mod.offset_netlist(t, "p", 5e-3), "n", -5e-3)
    assert "Voffp cfb_offp cfb dc 5.000000e-03" in both, both
    assert "Voffn cfb_offn cfb dc -5.000000e-03" in both, both
