"""The noise budget (model/noise_budget.py) on cases with known answers: the integral of known
spectra, the bang-bang detector's linearised gain (formula and a seeded Monte Carlo), the
iteration's fixed point on an open loop whose input rms is known, the loop's tracking and
high-pass, the DCO's open-loop share, and garbled or missing inputs."""
import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop_gains  # noqa: E402
import noise_budget as nb  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import raises  # noqa: E402


def case_integral_known():
    """Flat S over 10 kHz..62.5 MHz: S (f2 - f1); a/f^2: a (1/f1 - 1/f2); both within 1e-4."""
    f = np.logspace(3, math.log10(62.5e6), 4000)
    f = np.unique(np.concatenate([f, [1e4]]))
    s = nb.integrate(f, np.full_like(f, 3e-30), 1e4, 62.5e6)
    assert abs(s / (3e-30 * (62.5e6 - 1e4)) - 1) < 1e-4, s
    a = 2e-20
    s2 = nb.integrate(f, a / f ** 2, 1e4, 62.5e6)
    assert abs(s2 / (a * (1 / 1e4 - 1 / 62.5e6)) - 1) < 1e-4, s2
    raises(nb.BudgetError, nb.integrate, f, np.full_like(f, 1.0), 1e2, 62.5e6)
    raises(nb.BudgetError, nb.integrate, f, np.full_like(f, -1.0), 1e4, 62.5e6)


def case_bb_gain_known():
    """K_bb = sqrt(2/pi)/sigma: 0.7979 per ps at 1 ps; the sign of a seeded Gaussian agrees within
    1 % (E[sign(x) x] / E[x^2])."""
    assert abs(nb.bb_gain(1e-12) * 1e-12 - 0.797885) < 1e-6
    assert abs(nb.bb_gain(2e-12) / nb.bb_gain(1e-12) - 0.5) < 1e-12
    x = np.random.default_rng(7).normal(0.0, 0.7e-12, 200000)
    k = np.mean(np.sign(x) * x) / np.mean(x ** 2)
    assert abs(k / nb.bb_gain(0.7e-12) - 1) < 0.01, k
    # the sign's residual after the linear part: variance 1 - 2/pi
    q = np.sign(x) - nb.bb_gain(0.7e-12) * x
    assert abs(np.var(q) - (1 - 2 / math.pi)) < 0.01
    raises(nb.BudgetError, nb.bb_gain, 0.0)


OPEN = dict(beta_trk=1, alpha_trk=0)     # no integrator: with kf 1 Hz a unit the loop is open


def case_iteration_open_loop_known():
    """With a loop of negligible gain (kf 1 Hz a unit, no integrator) and a DCO far below everything,
    the detector's
    input is the reference floor and the detector's own noise: sigma_t^2 = 2 L_ref/(2 pi f_ref)^2
    (f_ref/2 - 1 kHz) + sigma_pd^2, and K_bb = sqrt(2/pi)/sigma_t (0.3 ps of detector noise)."""
    off = np.array([1e4, 1e6, 62.5e6])
    l = np.array([-250.0, -250.0, -250.0])
    res = nb.budget(off, l, 1.0, OPEN, 0.3e-12)
    sref2 = 2 * 10 ** (-15) / (2 * math.pi * nb.FREF) ** 2 * (nb.F_HI - nb.F_MIN)
    want = math.sqrt(sref2 + (0.3e-12) ** 2)
    assert abs(res["sigma_t"] / want - 1) < 1e-3, (res["sigma_t"], want)
    assert abs(res["kbb"] * want / math.sqrt(2 / math.pi) - 1) < 1e-3


def simulate_tracking(f, kf, g, kbb, lat=nb.LAT, n=6000, sign=1.0):
    """The loop's equations cycle by cycle (no z-transform): a reference phase cos(2 pi f k/f_ref)
    (1 ps); returns the amplitude of the output's response at f over the last half of the run."""
    u = kf / (nb.F0 * nb.FREF)
    alpha, beta = g["alpha_trk"] / nb.FRAC, g["beta_trk"]
    k = np.arange(n)
    ref = 1e-12 * np.cos(2 * math.pi * f * k / nb.FREF)
    out = np.zeros(n)
    integ, c_prev = 0.0, 0.0
    for i in range(n - 1):
        s = -sign * kbb * (out[i] - ref[i])          # s = sign(-(e)), linearised
        c = integ + beta * s
        integ += alpha * s
        out[i + 1] = out[i] + u * ((1 - lat) * c + lat * c_prev)
        c_prev = c
    h = k >= n // 2
    ph = np.exp(-2j * math.pi * f * k[h] / nb.FREF)
    return abs(2 * np.mean(out[h] * ph)) / 1e-12


def case_loop_transfer_matches_cycle_equations():
    """|G/(1+G)| at 0.5, 2 and 8 MHz equals the tracking amplitude of the cycle-by-cycle equations
    within 1 %; at 10 kHz the DCO's noise is suppressed (|1/(1+G)| < 1e-3); with the feedback's sign
    reversed the cycle equations run away."""
    g = loop_gains.gains_for(115e3)
    kbb = nb.bb_gain(0.6e-12)
    for f in (0.5e6, 2e6, 8e6):
        G, _, _ = nb.transfer([f], 115e3, g, kbb)
        want = abs(G[0] / (1 + G[0]))
        got = simulate_tracking(f, 115e3, g, kbb)
        assert abs(got / want - 1) < 0.01, (f, got, want)
    G, _, _ = nb.transfer([1e4], 115e3, g, kbb)
    assert abs(1 / (1 + G[0])) < 1e-3
    with np.errstate(over="ignore", invalid="ignore"):
        bad = simulate_tracking(2e6, 115e3, g, kbb, n=3000, sign=-1.0)
    assert not (bad < 10), bad


def case_dco_share_open_loop_known():
    """Open loop (kf 1 Hz, no integrator): the DCO's share is the integral of 2 L(f)/(2 pi f0)^2 from 10 kHz to
    62.5 MHz; white FM L = -110 dBc/Hz at 1 MHz gives 2 L1 (1 MHz)^2 (1/f1 - 1/f2) / (2 pi f0)^2."""
    off = np.logspace(4, math.log10(62.5e6), 40)
    l = -110 - 20 * np.log10(off / 1e6)
    res = nb.budget(off, l, 1.0, OPEN, 0.1e-12)
    want = math.sqrt(2 * 1e-11 * 1e12 * (1 / 1e4 - 1 / 62.5e6)) / (2 * math.pi * nb.F0)
    assert abs(res["share"]["dco"] / want - 1) < 1e-3, (res["share"]["dco"], want)
    # twice the phase noise power: sqrt(2) the jitter
    res2 = nb.budget(off, l + 10 * math.log10(2), 1.0, OPEN, 0.1e-12)
    assert abs(res2["share"]["dco"] / res["share"]["dco"] - math.sqrt(2)) < 1e-3


def case_closed_loop_shares_add():
    """Closed loop at 115 kHz a unit: the total is the root of the sum of the shares' squares, the
    iteration's fixed point holds (sigma_t from its own K_bb), and more DCO noise raises the DCO's
    share."""
    off = np.logspace(4, math.log10(62.5e6), 40)
    l = -115 - 20 * np.log10(off / 1e6)
    g = loop_gains.gains_for(115e3)
    r = nb.budget(off, l, 115e3, g, 0.1e-12)
    assert abs(r["total"] - math.sqrt(sum(v ** 2 for v in r["share"].values()))) < 1e-18
    r2 = nb.budget(off, l + 10, 115e3, g, 0.1e-12)
    assert r2["share"]["dco"] > 1.5 * r["share"]["dco"]
    assert r["iterations"] < nb.ITER_MAX


def case_read_pn_garbled_fails():
    d = tempfile.mkdtemp()
    good = os.path.join(d, "pn.csv")
    with open(good, "w") as fh:
        fh.write("offset_hz,total_dbc\n1e4,-80\n1e6,-120\n62.5e6,-155.9\n")
    off, l = nb.read_pn(good)
    assert list(off) == [1e4, 1e6, 62.5e6] and list(l) == [-80, -120, -155.9]
    bad = os.path.join(d, "bad.csv")
    with open(bad, "w") as fh:
        fh.write("offset_hz,total_dbc\n1e4,-80\n1e6,abc\n62.5e6,-155.9\n")
    raises(nb.BudgetError, nb.read_pn, bad)
    short = os.path.join(d, "short.csv")
    with open(short, "w") as fh:
        fh.write("offset_hz,total_dbc\n1e4,-80\n1e6,-120\n")
    raises(nb.BudgetError, nb.read_pn, short)
    raises(nb.BudgetError, nb.read_pn, os.path.join(d, "none.csv"))


def case_band_rms_known():
    """White samples of rms 1 ps: the rms over 10 kHz..62.5 MHz is 1 ps sqrt(1 - 10k/62.5M) within
    1 %; a 20 MHz tone of 1 ps amplitude adds 0.707 ps; a 1 kHz tone (below the band) adds nothing."""
    rng = np.random.default_rng(3)
    n = 2 ** 17
    x = rng.normal(0, 1e-12, n)
    r = nb.band_rms(x)
    assert abs(r / (1e-12 * math.sqrt(1 - 1e4 / 62.5e6)) - 1) < 0.01, r
    k = np.arange(n)
    tone = 1e-12 * np.sin(2 * math.pi * 20e6 * k / nb.FREF)
    assert abs(nb.band_rms(tone) / (1e-12 / math.sqrt(2)) - 1) < 0.01
    low = 1e-12 * np.sin(2 * math.pi * 1e3 * k / nb.FREF)
    assert nb.band_rms(low) < 0.02e-12
    raises(nb.BudgetError, nb.band_rms, x[:1000])


def case_model_spectrum_known():
    """The model's DCO spectrum: -110 dBc/Hz at 1 MHz with no flicker; +3.01 dB at the 1/f^3
    corner; -6.02 dB an octave up in the white region."""
    assert abs(nb.model_l([1e6], -110.0, 0.0)[0] + 110.0) < 1e-9
    assert abs(nb.model_l([1e5], -110.0, 1e5)[0] - (-90.0 + 3.0103)) < 1e-3
    assert abs(nb.model_l([2e6], -110.0, 0.0)[0] - (-116.0206)) < 1e-3


def case_dump_and_params_garbled_fail():
    d = tempfile.mkdtemp()
    good = os.path.join(d, "noise.dump")
    with open(good, "w") as fh:
        for i in range(2 ** 15 + 5):
            fh.write(f"{i} 5 1 1 56 31 1 {1 if i >= 5 else 0} {0.1 * (i % 7):.5f}\n")
    err, band = nb.read_dump(good)
    assert len(err) == 2 ** 15 and band == 56 and abs(err[1] - 0.6e-12) < 1e-18, (len(err), band, err[:2])
    bad = os.path.join(d, "bad.dump")
    with open(bad, "w") as fh:
        fh.write("1 5 1 1 56 31 1 1\n")
    raises(nb.BudgetError, nb.read_dump, bad)
    pf = os.path.join(d, "p.txt")
    with open(pf, "w") as fh:
        fh.write("# params\nkf_56 105000\ndco_l1m_dbc -117.5\n")
    assert nb.read_params(pf) == {"kf_56": 105000.0, "dco_l1m_dbc": -117.5}
    with open(pf, "w") as fh:
        fh.write("kf_56 abc\n")
    raises(nb.BudgetError, nb.read_params, pf)
    raises(nb.BudgetError, nb.agreement, good, os.path.join(d, "none.txt"), 105e3)
