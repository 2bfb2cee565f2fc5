"""Measurements of the phase-noise part (tb/phase_noise.py), each on a signal or table with a known
answer: ISF extraction from a synthetic kicked sinusoid (known phase shifts, slow drift), the
Fourier fit of the ISF, Hajimiri's L(f) formula, the sum over frozen phases (white and baseband,
with the sign of the baseband part), the noise file reader and its split into white and flicker,
the band choice (middle, lowest and highest band in use, rows in either order), the worst of the
bands and its flags, the multi-phase .noise deck, the free-running and ISF band runs on stand-in
transients, and a band's curve, figures and csv.  Inputs: tests/cases/pn/ (hand-written, values
beside them in this file)."""
import math
import os
import re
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
    56 at 4.0075); bands 54..58 reach into 3.9-4.1 GHz, 59 (3.800-3.899) does not; the lowest code in
    use is 54 (4.065-4.070 GHz), the highest 58 (3.890-3.900).  The same answers with the rows in
    falling code (bands_reversed.csv)."""
    for name in ("bands.csv", "bands_reversed.csv"):
        (code, flo, fhi, amp), inuse, (lo, hi) = pn.band_choice(os.path.join(CASES, name))
        assert code == 57 and flo == 3.996e9 and fhi == 4.006e9 and amp == 1.048, (name, code, flo, fhi)
        assert inuse == [54, 55, 56, 57, 58], (name, inuse)
        assert lo == (54, 4.065e9, 4.070e9, 1.050), (name, lo)
        assert hi == (58, 3.890e9, 3.900e9, 1.047), (name, hi)
    for bad in ("bands_garbled.csv", "bands_text.csv", "bands_twice.csv", "bands_none_in_use.csv",
                "no_such.csv"):
        raises(common.BenchError, pn.band_choice, os.path.join(CASES, bad))


def case_band_choice_one_band_and_tie():
    """One band in use (56, 3.995-4.005 GHz) is the middle, lowest and highest band at once; of two
    bands as near 4.0 GHz (55 and 57, midpoints 4.0010 and 3.9990 GHz), the lower code, in either
    order of the rows."""
    (code, *_), inuse, (lo, hi) = pn.band_choice(os.path.join(CASES, "bands_one.csv"))
    assert code == 56 and inuse == [56] and lo[0] == 56 and hi[0] == 56, (code, inuse, lo, hi)
    for name in ("bands_tie.csv", "bands_tie_reversed.csv"):
        (code, *_), inuse, (lo, hi) = pn.band_choice(os.path.join(CASES, name))
        assert code == 55 and inuse == [55, 57] and (lo[0], hi[0]) == (55, 57), (name, code, inuse)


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
    pn.fourier_fit([2 * math.pi * ((k[1] / t_est) % 1) for k in kicks if k[0] == "t"], np.ones(pn.N_KICK), pn.HARM_T)
    # both signs at each tail phase pair and in each half cycle at p
    kicks, _ = pn.kick_plan(t_est, QMAX)
    qp = [k[2] for k in kicks if k[0] == "p"]
    assert sum(1 for q in qp if q > 0) == sum(1 for q in qp if q < 0)


def case_f_estimate_known():
    """A band of 4.0 GHz at both fine ends, at a step of 1.25 ps: w h = pi/100, lowered by
    (w h)^2 / 12 = 8.2247e-5 to 3.999671 GHz (by hand)."""
    f = pn.f_estimate((56, 4.0e9, 4.0e9, 1.0), 1.25e-12)
    assert abs(f - 3.99967101e9) < 50, f
    assert pn.f_estimate((56, 3.9e9, 4.1e9, 1.0), 1e-15) - 4.0e9 < 1, "the midpoint of the fine range"


def case_worst_of_known():
    """The worst of three bands, and the flags: lo -110, mid -111, hi -109 -> hi, not monotonic,
    the middle not the worst; lo -112, mid -110, hi -111 -> mid, not monotonic, the middle the worst;
    -112, -111, -110 (and reversed) -> monotonic; two as bad -> the lower code; a band missing fails."""
    def b(code, l):
        return {"band": code, "l1m": l}
    w, mono, midw = pn.worst_of({"lo": b(24, -110.0), "mid": b(56, -111.0), "hi": b(91, -109.0)})
    assert (w["band"], mono, midw) == (91, False, False)
    w, mono, midw = pn.worst_of({"lo": b(24, -112.0), "mid": b(56, -110.0), "hi": b(91, -111.0)})
    assert (w["band"], mono, midw) == (56, False, True)
    for a, z in ((-112.0, -110.0), (-110.0, -112.0)):
        w, mono, midw = pn.worst_of({"lo": b(24, a), "mid": b(56, -111.0), "hi": b(91, z)})
        assert mono and not midw and w["l1m"] == -110.0
    w, _, _ = pn.worst_of({"lo": b(24, -109.0), "mid": b(56, -111.0), "hi": b(91, -109.0)})
    assert w["band"] == 24
    m = b(56, -111.0)
    w, mono, midw = pn.worst_of({"lo": m, "mid": m, "hi": m})
    assert w["band"] == 56 and mono and not midw
    raises(common.BenchError, pn.worst_of, {"lo": b(24, -110.0), "mid": b(56, -111.0)})
    raises(common.BenchError, pn.worst_of, {"lo": b(24, float("nan")), "mid": m, "hi": b(91, -1.0)})


def _corner():
    """A corner whose netlist holds dco_buf (the decks then load the tank with it)."""
    d = CASES_TMP()
    with open(os.path.join(d, "cells.spice"), "w") as fh:
        fh.write(".subckt dco_buf inp inn out outb vdd_ck vss\n.ends\n")
    return dict(name="typ", process="tt", vdd=1.2, temp=27.0, coil_q=11.0, coil_lscale=1.0,
                header=os.path.join(d, "header.spice"), netlist=os.path.join(d, "cells.spice"), dir=d,
                prior={})


def case_noise_deck_phases():
    """A deck of three phases: the first phase's voltages and weights in the circuit, the second and
    third set by alter, six noise analyses whose density plots are noise1, 3, 5, ..., 11, each
    phase's two files named by its index."""
    ph = []
    for j in (4, 5, 6):
        ph.append((j, {"p": 1.0 + j / 10, "n": 1.4 - j / 10, "t": 0.5, "ga": 0.6, "gb": 0.61, "cp": 0.9, "cn": 0.91,
                       "h": {"p": 1e11 * j, "n": -1e11 * j, "t": 2e10 * j}}))
    text = pn.noise_deck(_corner(), 56, 32, ph, 4.0e9)
    assert "Vhp outp 0 dc 1.400000" in text and "Hxp x1 0 Vhp 4.000000e+11" in text and "Xbuf outp outn" in text
    # the held gates: the buffer's and the fixed capacitance's MOS gates, each through 1 kH
    assert "Vcp fcp 0 dc 0.900000\nLcp fcp xdco.xcore.cfp 1k" in text and "Lga fga xbuf.ga 1k" in text
    assert text.count("alter Vcn dc = 0.910000") == 2
    assert f"Iref vdd_dco iref {common.IREF}\n" in text
    assert text.count("alter Vhp dc") == 2 and "alter Vhp dc = 1.600000" in text
    assert "alter Hxn gain = -6.000000e+11" in text and "alter Hxt gain = 1.200000e+11" in text
    assert text.count("noise v(x) Vin") == 6
    plots = [int(x) for x in re.findall(r"setplot noise(\d+)", text)]
    assert plots == [1, 3, 5, 7, 9, 11], plots
    writes = re.findall(r"write (\w+\.raw)", text)
    assert writes == ["white_04.raw", "bb_04.raw", "white_05.raw", "bb_05.raw", "white_06.raw",
                      "bb_06.raw"], writes
    # the alter lines of a phase come before its analyses
    assert text.index("alter Vhp dc = 1.500000") < text.index("write white_05.raw") < \
        text.index("alter Vhp dc = 1.600000")


def _fake_transient(amp_env, f_true, kicks_fn=None):
    """A stand-in for pn._transient: v_p, v_n = 1.2 +- (A(t)/2) sin(theta), theta = 2 pi f_true t
    plus each kick's phase shift (kicks_fn(node, phase, q) -> dphi), v_t = 0.5 + 0.1 cos(2 theta),
    the buffer gates 0.6 and 0.62, the fixed MOS gates 0.9 +- 0.35 sin(theta)."""
    def tr(c, wd, row, tag, h, tstop, kicks):
        t = np.arange(0, tstop, h)
        theta = 2 * math.pi * f_true * t
        for node, tk, q in kicks:
            ph = (2 * math.pi * f_true * tk + (theta - 2 * math.pi * f_true * t)[np.searchsorted(t, tk)]) \
                % (2 * math.pi)
            theta[t > tk] += kicks_fn(node, ph, q)
        a = amp_env(t)
        vd = a * np.sin(theta)
        return t, 1.2 + vd / 2, 1.2 - vd / 2, 0.5 + 0.1 * np.cos(2 * theta), \
            {"ga": np.full(len(t), 0.6), "gb": np.full(len(t), 0.62), "cp": 0.9 + 0.35 * np.sin(theta),
             "cn": 0.9 - 0.35 * np.sin(theta)}
    return tr


def case_free_band_synthetic():
    """free_band on a stand-in transient of 4.1 GHz, 1.1 V differential peak: the frequency within
    1e-6, a_p 0.55 V, q_max = C_node a_p with C_node = 2 / ((2 pi f)^2 L) (L 2.0 nH at coil_lscale
    1), N_PHASE frozen phases of the last cycle (phase 0 at the rising crossing: v_p = v_n, the tail
    at its peak 0.6 V; phase j at 2 pi j / N_PHASE, v_p at 1.2 + 0.55 sin of it), the amplitude's
    drift; a run of fewer steps a cycle than asked fails."""
    real = pn._transient
    try:
        f0 = 4.1e9
        k = 1e7                    # the amplitude rises by 1 % a ns
        pn._transient = _fake_transient(lambda t: 1.1 * (1 + k * t), f0)
        b = pn.free_band(_corner(), "/nonexistent", (24, 4.098e9, 4.104e9, 1.1), "free_24")
        t_end = b["t_end"]
        assert abs(t_end * f0 - pn.FREE_CYCLES) < 0.5, t_end * f0
        assert abs(b["f"] / f0 - 1) < 1e-6, b["f"]
        # a_p: half the peak-to-peak of v_p from the last whole cycle's start to the run's end (at most
        # two cycles, over which the amplitude rises by 0.5 %)
        assert 0.55 * (1 + k * (t_end - 2 / f0)) - 2e-4 < b["a_p"] < 0.55 * (1 + k * t_end) + 2e-4, b["a_p"]
        L = 2.0e-9
        assert abs(b["qmax"] / (2 / ((2 * math.pi * f0) ** 2 * L) * b["a_p"]) - 1) < 1e-6, b["qmax"]
        assert len(b["frz"]) == pn.N_PHASE
        p0 = b["frz"][0]
        assert abs(p0["p"] - p0["n"]) < 2e-3 and abs(p0["t"] - 0.6) < 1e-3, p0
        # phase j at 2 pi j / N_PHASE of the cycle: v_p = 1.2 + a_p sin(phase)
        for j, p in enumerate(b["frz"]):
            ph = 2 * math.pi * j / pn.N_PHASE
            assert abs(p["phi"] - ph) < 1e-12, p
            assert abs(p["p"] - 1.2 - b["a_p"] * math.sin(ph)) < 2e-3, (j, p)
        assert b["figs"]["steps_min"] >= pn.STEPS_FREE
        # the drift over F_CYCLES cycles: k F_CYCLES / f0 over 1 + k t at the end (0.0178), within the
        # error of a peak read from samples at 100 a cycle (1 - cos(pi / 100) = 4.9e-4, twice)
        want = k * pn.F_CYCLES / f0 / (1 + k * t_end)
        assert abs(b["figs"]["amp_drift"] - want) < 1e-3, (b["figs"]["amp_drift"], want)
        # a run too coarse for the steps asked fails
        pn._transient = lambda c, wd, row, tag, h, tstop, kicks: real_coarse(h, tstop)
        raises(common.BenchError, pn.free_band, _corner(), "/nonexistent", (24, 4.098e9, 4.104e9, 1.1),
               "free_24")
    finally:
        pn._transient = real


def real_coarse(h, tstop):
    """A transient sampled at twice the step asked (half the steps a cycle)."""
    t = np.arange(0, tstop, 2 * h)
    vd = 1.1 * np.sin(2 * math.pi * 4.1e9 * t)
    return t, 1.2 + vd / 2, 1.2 - vd / 2, np.full(len(t), 0.5), \
        {k: np.full(len(t), 0.6) for k, _ in pn.HELD}


def case_isf_band_synthetic():
    """isf_band on a stand-in transient that answers each kick with Gamma(phase) q / q_max (gamma_p
    at p, gamma_t at the tail; q_max of the stand-in's own amplitude and frequency): Gamma of the fit
    within 1 % of the known one (rms and dc), q_max as free_band's; set_isf then gives each frozen
    phase h = Gamma / q_max of a band, the n node's half a cycle on."""
    real = pn._transient
    try:
        f0 = 4.0e9
        L = 2.0e-9
        qmax = 2 / ((2 * math.pi * f0) ** 2 * L) * 0.525
        pn._transient = _fake_transient(lambda t: np.full(len(t), 1.05), f0,
                                        lambda node, ph, q: (gamma_p(ph) if node == "p" else gamma_t(ph))
                                        * q / qmax)
        b = pn.isf_band(_corner(), CASES_TMP(), (56, 3.997e9, 4.004e9, 1.05), "isf")
        assert abs(b["qmax"] / qmax - 1) < 1e-3, (b["qmax"], qmax)
        g = np.linspace(0, 2 * math.pi, 3600, endpoint=False)
        for fit, true in ((b["gp"], gamma_p), (b["gt"], gamma_t)):
            rms_fit, rms_true = np.sqrt(np.mean(fit(g) ** 2)), np.sqrt(np.mean(true(g) ** 2))
            assert abs(rms_fit - rms_true) < 0.01 * rms_true, (rms_fit, rms_true)
            assert abs(np.mean(fit(g)) - np.mean(true(g))) < 0.01 * rms_true
        # another band's q_max, twice this one: h halves
        other = {"qmax": 2 * b["qmax"], "frz": [{"phi": 0.0}, {"phi": math.pi / 2}]}
        pn.set_isf(other, b["gp"], b["gt"])
        for p in other["frz"]:
            assert abs(p["h"]["p"] * other["qmax"] - float(b["gp"](p["phi"])[0])) < 1e-12 * b["qmax"] ** -1
            assert abs(p["h"]["n"] * other["qmax"] - float(b["gp"](p["phi"] + math.pi)[0])) < 1e-9
            assert abs(p["h"]["t"] * other["qmax"] - float(b["gt"](p["phi"])[0])) < 1e-9
        assert abs(other["frz"][1]["h"]["p"] * 2 * b["qmax"] - gamma_p(math.pi / 2)) < 0.02
    finally:
        pn._transient = real


def CASES_TMP():
    import atexit
    import shutil
    import tempfile
    d = tempfile.mkdtemp(prefix="pn_isf_")
    atexit.register(shutil.rmtree, d, True)
    return d


def case_band_curve_and_csv():
    """band_curve and band_figures on frozen phases of known white and flicker densities: S_x white
    1 (rad/s)^2/Hz at every phase (L = 1 / (2 (2 pi 1 MHz)^2) = 1 / 7.8957e13: -138.974 dBc/Hz at
    1 MHz) and a baseband density of the tail device 1 x (1 MHz / f) with h_t > 0 throughout (at
    1 MHz the same as the white: -135.964 dBc/Hz in all, the 1/f^3 corner at 1 MHz); write_band's
    csv reads back through the noise budget's reader, its 1 MHz row the same figure."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import noise_budget
    n = 4
    fbb = np.logspace(4, 8, 21)
    bb = 1e6 / fbb
    frz = [dict(phi=2 * math.pi * j / n, p=1.2, n=1.2, t=0.5, ga=0.6, gb=0.6, cp=0.9, cn=0.9,
                h={"p": 1.0, "n": -1.0, "t": 0.5},
                white={"xdco.xcore.xm1.nsg13_lv_nmos": 1.0},
                bb={"xdco.xcore.xmt.nsg13_lv_nmos": bb}) for j in range(n)]
    b = {"band": 56, "qmax": 1e-12, "frz": frz}
    pn.band_curve(b, {"xdco.xcore.xmt": {"t": 1}}, fbb)
    lw = -138.9739
    assert abs(10 * math.log10(1 / (2 * (2 * math.pi * 1e6) ** 2)) - lw) < 1e-3
    figs = pn.band_figures(b)
    assert abs(figs["pn_white_1mhz_dbc"] - lw) < 1e-3, figs
    assert abs(figs["pn_1mhz_dbc"] - (-135.9636)) < 1e-3, figs
    assert abs(figs["pn_src_tail_dbc"] - lw) < 1e-3 and abs(figs["pn_src_pair_dbc"] - lw) < 1e-3
    assert figs["pn_fl_corner_hz"] == 1e6, figs["pn_fl_corner_hz"]
    d = CASES_TMP()
    path = pn.write_band(b, d)
    assert os.path.basename(path) == "pn_by_source_56.csv"
    off, l = noise_budget.read_pn(path)
    i = int(np.argmin(np.abs(off - 1e6)))
    assert off[i] == 1e6 and abs(l[i] - figs["pn_1mhz_dbc"]) < 1e-3, (off[i], l[i])
    assert os.path.isfile(os.path.join(d, "frozen_56.csv"))


def case_free_run_shared_by_stress():
    """A free run that part stress left (stress/free_BAND.npz) is read in place of running the deck
    again only when its deck is this part's own (the same band, step and length), and its file is
    then removed; another deck is not taken."""
    c = _corner()
    row = (24, 4.098e9, 4.104e9, 1.1)
    h, tstop = pn.free_plan(row)
    assert abs(h - 1 / (pn.STEPS_FREE * pn.STEP_MARGIN * row[2])) < 1e-24
    os.makedirs(os.path.join(c["dir"], "stress"), exist_ok=True)
    raw = np.arange(40.0 * 2 * (3 + len(pn.HELD))).reshape(40, -1)
    path = pn.shared_free(c, row[0])
    np.savez(path, raw=raw, deck=pn.isf_deck(c, row[0], pn.FINE, h, tstop, [], "shared.dat"))
    assert pn._shared_raw(c, row, h * 1.001, tstop) is None
    assert pn._shared_raw(c, (25,) + row[1:], h, tstop) is None
    got = pn._shared_raw(c, row, h, tstop)
    assert got is not None and np.array_equal(got, raw)
    wd = CASES_TMP()
    t, vp, vn, vt, held = pn._transient(c, wd, row, "free_24", h, tstop, [])
    assert np.array_equal(t, raw[:, 0]) and np.array_equal(vn, raw[:, 3]) and np.array_equal(vt, raw[:, 5])
    assert not os.path.exists(path)
    assert os.path.isfile(os.path.join(wd, "free_24.from_stress"))
