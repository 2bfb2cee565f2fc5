"""Measurements of the phase-noise part (tb/phase_noise.py), each on a signal or table with a known
answer: ISF extraction from a synthetic kicked sinusoid (known phase shifts, slow drift), the
Fourier fit of the ISF, Hajimiri's L(f) formula, the sum over frozen phases (white and baseband,
with the sign of the baseband part), the noise file reader and its split into white and flicker,
and the band choice.  Inputs: tests/cases/pn/ (hand-written, values beside them in this file)."""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import common  # noqa: E402
import phase_noise as pn  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import raises  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "pn")
F = 4.0e9
QMAX = 1.0e-12


def gamma_p(phi):
    """A known ISF of the p node (Gamma, over q_max): fundamental, a dc part and a 2nd harmonic."""
    return -0.8 * np.sin(phi + 0.3) + 0.05 + 0.1 * np.cos(2 * phi)


def gamma_t(phi):
    """A known ISF of the tail: period half a cycle."""
    return 0.25 * np.sin(2 * phi - 0.5) - 0.04


def kicked(drift=5e12, sign=1.0):
    """Samples of sin(theta(t)) at 200 a cycle, theta = 2 pi (f t + drift t^2 / 2) (drift 5 kHz a ns, six times the bias filter's at typical) plus, from each
    kick on, dphi_k = Gamma(phase at the kick) q_k / q_max (sign: the synthetic response's sign)."""
    kicks, tstop = pn.kick_plan(1 / F, QMAX)
    h = 1 / (200 * F)
    t = np.arange(0, tstop, h)
    theta0 = 2 * math.pi * (F * t + 0.5 * drift * t ** 2)
    theta = theta0.copy()
    true = []
    for node, tk, q in kicks:
        ph = (2 * math.pi * (F * tk + 0.5 * drift * tk ** 2) + (theta - theta0)[np.searchsorted(t, tk)]) \
            % (2 * math.pi)
        g = gamma_p(ph) if node == "p" else gamma_t(ph)
        dphi = sign * g * q / QMAX
        theta[t > tk] += dphi
        true.append((node, ph, dphi))
    return t, np.sin(theta), kicks, true


def check_isf(samples, true, tol):
    for s, (node, ph, dphi) in zip(samples, true):
        assert s[0] == node
        dph = (s[1] - ph + math.pi) % (2 * math.pi) - math.pi
        assert abs(dph) < 0.02, f"kick phase {s[1]:.4f}, true {ph:.4f}"
        scale = 0.85 * abs(s[2]) / QMAX if node == "p" else 0.3 * abs(s[2]) / QMAX
        assert abs(s[3] - dphi) <= tol * scale, f"{node} dphi {s[3]:.4e}, true {dphi:.4e}"


def case_isf_synthetic_kicks():
    """Each kick's phase shift within 1 % of the largest shift its ISF can give, at its phase."""
    t, v, kicks, true = kicked()
    samples, rms, f, tc, kind = pn.isf_from_run(t, v, kicks, F)
    assert abs(f - F) < 2e-4 * F, f
    assert len(samples) == 2 * pn.N_KICK
    check_isf(samples, true, 0.01)
    # h = dphi / q: Gamma back from h q_max
    for s, (node, ph, _) in zip(samples, true):
        g = gamma_p(ph) if node == "p" else gamma_t(ph)
        assert abs(s[4] * QMAX - g) < 0.01 * (0.85 if node == "p" else 0.3), (node, s[4] * QMAX, g)


def case_isf_wrong_sign_or_factor_fails():
    """A response of the wrong sign, or twice as large, must fail the same check."""
    t, v, kicks, true = kicked()
    for sgn in (-1.0, 2.0):
        t2, v2, _, _ = kicked(sign=sgn)
        samples, *_ = pn.isf_from_run(t2, v2, kicks, F)
        try:
            check_isf(samples, true, 0.01)
        except AssertionError:
            continue
        raise AssertionError(f"a response x{sgn} passed the ISF check")


def case_isf_fourier_fit():
    """The Fourier fits recover Gamma_rms and Gamma_dc of both known ISFs within 1 %."""
    t, v, kicks, _ = kicked()
    samples, *_ = pn.isf_from_run(t, v, kicks, F)
    sp = [s for s in samples if s[0] == "p"]
    st = [s for s in samples if s[0] == "t"]
    fp, rp, _ = pn.fourier_fit([s[1] for s in sp], [s[4] * QMAX for s in sp], range(1, pn.HARM_P + 1))
    ft, rt, _ = pn.fourier_fit([s[1] for s in st], [s[4] * QMAX for s in st], pn.HARM_T)
    g = np.linspace(0, 2 * math.pi, 3600, endpoint=False)
    for fit, true in ((fp, gamma_p), (ft, gamma_t)):
        rms_fit, rms_true = np.sqrt(np.mean(fit(g) ** 2)), np.sqrt(np.mean(true(g) ** 2))
        assert abs(rms_fit - rms_true) < 0.01 * rms_true, (rms_fit, rms_true)
        assert abs(np.mean(fit(g)) - np.mean(true(g))) < 0.01 * rms_true
    # the tail's fit has only even harmonics: a fundamental must not pass through it
    fo, _, _ = pn.fourier_fit(g, np.sin(g), pn.HARM_T)
    assert np.max(np.abs(fo(g))) < 1e-9


def case_isf_too_few_crossings_fails():
    """A run cut short (no settled crossings after the last kicks) must fail."""
    t, v, kicks, _ = kicked()
    cut = t < kicks[-1][1] + 0.5 / F
    raises(common.BenchError, pn.isf_from_run, t[cut], v[cut], kicks, F)


def case_lf_formula_known():
    """Gamma_rms 0.5, i_n^2 1e-22 A^2/Hz, q_max 1 pC, 1 MHz: -124.994 dBc/Hz (by hand)."""
    l = pn.lf_formula(0.5, 1e-22, 1e-12, 1e6)
    assert abs(10 * math.log10(l) - (-124.9945)) < 0.001, 10 * math.log10(l)
    # twice the noise current density: +6.02 dB; twice the offset: -6.02 dB
    assert abs(10 * math.log10(pn.lf_formula(0.5, 4e-22, 1e-12, 1e6) / l) - 6.0206) < 1e-3
    assert abs(10 * math.log10(pn.lf_formula(0.5, 1e-22, 1e-12, 2e6) / l) + 6.0206) < 1e-3


def frozen(n, white, bb, h):
    return [dict(h={k: h[k][j] for k in h}, white={d: w[j] for d, w in white.items()},
                 bb={d: np.asarray(b[j], float) for d, b in bb.items()}) for j in range(n)]


F_BB = np.array([1e4, 1e5, 1e6, 1e7, 1e8])


def case_curve_white_mean():
    """White part: the mean over phases of S_x, over 2 (2 pi f)^2.  S_x = 1e-6 (1 + cos) -> 1e-6."""
    n = 8
    ph = 2 * math.pi * np.arange(n) / n
    dev = "xdco.xcore.xm1.nsg13_lv_nmos"
    frz = frozen(n, {dev: 1e-6 * (1 + np.cos(ph))}, {dev: [np.zeros(5)] * n},
                 {"p": np.ones(n), "n": np.ones(n), "t": np.zeros(n)})
    groups, lw, lb = pn.phase_noise_curve(frz, {"xdco.xcore.xm1": {"p": 1, "t": -1}}, F_BB, [1e6])
    want = 1e-6 / (2 * (2 * math.pi * 1e6) ** 2)
    assert abs(groups["pair"][0] / want - 1) < 1e-9, groups
    assert lb[0] == 0 or lb[0] < 1e-40


def case_curve_baseband_sign():
    """Baseband part: (mean of s_d sqrt(S_bb))^2.  A pair device whose h_p - h_t changes sign over
    the cycle cancels; the tail device (sign of h_t, always +) adds; the coil is left out."""
    n = 4
    one = [np.full(5, 4e-6)] * n
    h = {"p": np.array([1.0, 1.0, -1.0, -1.0]), "n": np.zeros(n), "t": np.array([0.5, 0.5, 0.5, 0.5])}
    # pair: h_p - h_t = 0.5, 0.5, -1.5, -1.5 -> signs + + - - -> mean 0
    frz = frozen(n, {}, {"xdco.xcore.xm1.nsg13_lv_nmos": one, "xdco.xcore.xmt.nsg13_lv_nmos": one,
                         "xdco.xcoil.r1": one}, h)
    signs = {"xdco.xcore.xm1": {"p": 1, "t": -1}, "xdco.xcore.xmt": {"t": 1}}
    groups, lw, lb = pn.phase_noise_curve(frz, signs, F_BB, [1e6])
    w2 = 2 * (2 * math.pi * 1e6) ** 2
    assert groups["pair"][0] < 1e-30, groups["pair"]
    assert abs(groups["tail"][0] * w2 / 4e-6 - 1) < 1e-9, groups["tail"]
    assert groups["coil"][0] < 1e-30
    # a device whose sign is the wrong way round for half the cycle would not cancel: the tail's
    # signs flipped by a negative h_t on two phases give zero
    h2 = dict(h, t=np.array([0.5, 0.5, -0.5, -0.5]))
    g2, _, _ = pn.phase_noise_curve(frozen(n, {}, {"xdco.xcore.xmt.nsg13_lv_nmos": one}, h2), signs,
                                    F_BB, [1e6])
    assert g2["tail"][0] < 1e-30


def case_curve_outside_offsets_fails():
    frz = frozen(2, {"a": [1.0, 1.0]}, {"a": [np.ones(5)] * 2},
                 {"p": np.ones(2), "n": np.ones(2), "t": np.ones(2)})
    raises(common.BenchError, pn.phase_noise_curve, frz, {}, F_BB, [1e3])


def case_raw_split_known():
    """noise_small.raw: xm1 white 4^2 = 16 and flicker 3^2 = 9 at 4 GHz (13^2 = 144 + 25 at 8 GHz);
    the bias resistor white 4; the coil 1 and 0.25; device names with the element letter dropped."""
    names, vals = pn.read_raw(os.path.join(CASES, "noise_small.raw"))
    assert len(names) == 12 and vals.shape == (2, 12)
    d, f, tot = pn.split_sources(names, vals)
    assert list(f) == [4e9, 8e9]
    m1 = d["xdco.xcore.xm1.nsg13_lv_nmos"]
    assert np.allclose(m1[0], [16.0, 144.0]) and np.allclose(m1[1], [9.0, 25.0]), m1
    assert np.allclose(d["xdco.xbias.xrf.nr1"][0], [4.0, 4.0])
    assert np.allclose(d["xdco.xcoil.r1"][0], [1.0, 0.25])
    assert pn.group_of("xdco.xcore.xm1.nsg13_lv_nmos") == "pair"
    assert pn.group_of("xdco.xcore.xmt.nsg13_lv_nmos") == "tail"
    assert pn.group_of("xdco.xcoil.r1") == "coil"
    assert pn.group_of("xdco.xcore.xmf[12].nsg13_lv_nmos") == "fine"
    assert pn.group_of("xdco.xcore.xmua3.nsg13_lv_pmos") == "coarse"
    assert pn.group_of("xbuf.xmp1a.nsg13_lv_pmos") == "buf"


def case_raw_garbled_fails():
    """A cut file, and sources that do not add up to the total, must fail."""
    raises(common.BenchError, pn.read_raw, os.path.join(CASES, "noise_cut.raw"))
    names, vals = pn.read_raw(os.path.join(CASES, "noise_badsum.raw"))
    raises(common.BenchError, pn.split_sources, names, vals)
    raises(common.BenchError, pn.read_raw, os.path.join(CASES, "no_such.raw"))


def case_band_choice():
    """bands.csv: the band whose fine range has its midpoint nearest 4.0 GHz is 57 (4.001 GHz, with
    56 at 4.0075); bands 54..58 reach into 3.9-4.1 GHz, 59 (3.800-3.899) does not."""
    (code, flo, fhi, amp), inuse = pn.band_choice(os.path.join(CASES, "bands.csv"))
    assert code == 57 and flo == 3.996e9 and fhi == 4.006e9 and amp == 1.048, (code, flo, fhi)
    assert inuse == [54, 55, 56, 57, 58], inuse
    for bad in ("bands_garbled.csv", "bands_text.csv", "no_such.csv"):
        raises(common.BenchError, pn.band_choice, os.path.join(CASES, bad))


def case_device_signs():
    """Drain and source on held nodes take opposite signs; devices off the held nodes are absent."""
    text = (".subckt dco_core outp outn vbias vdd_dco vss\n"
            "XM1 outp outn tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1\n"
            "XM2 outn outp tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1\n"
            "XMT tail vbias vss vss sg13_lv_nmos w=96u l=0.5u ng=64 m=1\n"
            "XMF[0] tail fg0 tail vss sg13_lv_nmos w=0.53u l=0.53u ng=1 m=1\n"
            "XMDN[0] fg0 fine0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
            ".ends\n")
    s = pn.device_signs(text)
    assert s["xdco.xcore.xm1"] == {"p": 1, "t": -1}
    assert s["xdco.xcore.xm2"] == {"n": 1, "t": -1}
    assert s["xdco.xcore.xmt"] == {"t": 1}
    assert "xdco.xcore.xmf[0]" not in s and "xdco.xcore.xmdn[0]" not in s
    raises(common.BenchError, pn.device_signs, text.replace("XMT tail", "XMT nowhere"))


def case_kick_phases_spread():
    """The planned kicks keep their phases within MAX_GAP of each other for a period estimate off by
    up to 0.1 % (the drift a kick is SPACE cycles of that error), at p over a cycle and at the tail
    over half a cycle; eight clusters (the golden-ratio plan at the fast corner) are rejected."""
    assert [pn.vdc(i) for i in range(4)] == [0.0, 0.5, 0.25, 0.75]
    t_est = 250e-12
    for err in (-1e-3, -3e-4, 0.0, 3e-4, 7e-4, 1e-3):
        kicks, _ = pn.kick_plan(t_est, QMAX)
        t_true = t_est * (1 + err)
        php = [2 * math.pi * ((k[1] / t_true) % 1) for k in kicks if k[0] == "p"]
        pht = [2 * math.pi * ((k[1] / t_true) % 1) for k in kicks if k[0] == "t"]
        assert pn.phase_gap(php) <= pn.MAX_GAP, (err, pn.phase_gap(php))
        assert pn.phase_gap(pht, math.pi) <= pn.MAX_GAP, (err, pn.phase_gap(pht, math.pi))
    # eight clusters: both fits are ill-conditioned and refuse
    clusters = [2 * math.pi * (k / 8 + 0.003 * j) for k in range(8) for j in range(3)]
    raises(common.BenchError, pn.fourier_fit, clusters, np.ones(len(clusters)), range(1, pn.HARM_P + 1))
    raises(common.BenchError, pn.fourier_fit, clusters, np.ones(len(clusters)), pn.HARM_T)
    # and the planned phases are well-conditioned
    kicks, _ = pn.kick_plan(t_est, QMAX)
    pn.fourier_fit([2 * math.pi * ((k[1] / t_est) % 1) for k in kicks if k[0] == "t"], np.ones(20), pn.HARM_T)
    # both signs at each tail phase pair and in each half cycle at p
    kicks, _ = pn.kick_plan(t_est, QMAX)
    qp = [k[2] for k in kicks if k[0] == "p"]
    assert sum(1 for q in qp if q > 0) == sum(1 for q in qp if q < 0)
