#!/usr/bin/env python3
"""Noise budget of the PLL: integrated jitter of the DCO's output from 10 kHz to 62.5 MHz.

Random jitter here is an estimate from simulated sensitivities and device noise: the DCO's phase
noise comes from its ISF and .noise (tb/phase_noise.py, this run), the fine gain from this run's
band sweep (tb/dco_tune.py), the loop's gains from model/loop_gains.py; the reference floor is the
specification's; the detector's and divider's jitter is an estimate from kT/C edge noise (below),
not a simulation.  It is a linear model: the bang-bang detector is replaced by a gain.

Time at the detector, seconds, one sample a reference cycle (z = exp(j 2 pi f / f_ref)):

    e      = DIV rise - REF rise (DIV late: e > 0);  e_in = e + n_pd, the detector's input
    s      = sign(-e_in) = -K_bb e_in + q            bang-bang detector, linearised
    K_bb   = sqrt(2/pi) / sigma_t                     (sigma_t: rms of e_in; for a Gaussian e_in
                                                      the sign's part along e_in; q, the rest,
                                                      is white with variance 1 - 2/pi)
    c      = F(z) s + eps,  F(z) = beta + alpha / (z - 1)      PI filter (rtl/pi_filter.sv),
                                                      eps the fine code's rounding (var 1/12)
    theta_out = theta_dco + u D(z) c,  D(z) = ((1 - lat) + lat z^-1) / (z - 1)
                                                      a code unit held a cycle moves the edge by
                                                      u = kf / (f0 f_ref); the code moves lat of a
                                                      cycle after the decision (DR-4: 0.6)
    e      = theta_out - theta_ref
    G(z)   = K_bb u D(z) F(z)                         open-loop gain

    theta_out = [ theta_dco + G (theta_ref - n_pd) + (G / K_bb) q + u D eps ] / (1 + G)
    e_in      = [ theta_dco - theta_ref + n_pd + (G / K_bb) q + u D eps ] / (1 + G)

Spectra (one-sided, s^2/Hz, 0 .. f_ref/2):
    S_dco(f)  = 2 L(f) / (2 pi f0)^2        L(f) the DCO's phase noise (dBc/Hz, this run)
    S_ref(f)  = 2 L_ref / (2 pi f_ref)^2     L_ref = -150 dBc/Hz at 125 MHz (+30 dB at f0, x32)
    S_pd(f)   = 2 sigma_pd^2 / f_ref         white, once a cycle
    S_q(f)    = 2 (1 - 2/pi) / f_ref         (sign units^2/Hz)
    S_eps(f)  = 2 (1/12) / f_ref             (code units^2/Hz)
sigma_t^2 = integral of |e_in|^2 over 1 kHz .. f_ref/2; K_bb and sigma_t are iterated to agreement.
jitter^2 = integral of S_theta_out over 10 kHz .. 62.5 MHz; each source's share is its own term
(the terms are uncorrelated).  The sampled loop's aliasing of the DCO's noise above f_ref/2 is
left out (its 1/f^2 falls 30 dB a decade past the loop's bandwidth).
The bang-bang limit cycle is the q term (jit_bb_ps); the fine quantisation the eps term
(jit_quant_ps).

Detector and divider (estimate): each edge on the way from the reference and the DCO to the
latch carries kT/C noise over its slope, sigma_edge = sqrt(kT/C_EDGE) / (0.8 vdd / T_EDGE), with
N_EDGE edges (ref_buf 4, dco_buf 4, five TSPC stages of 2, div_drv 4, and the StrongARM's
input-referred noise counted as one): sigma_pd = sqrt(N_EDGE) sigma_edge.

Agreement with the real-number model (blocks part `noise_budget`, after model_part in the same
run): model_part runs model/pll_model.sv's scenario `noise` (10^5 REF cycles locked, seeded) with
pll_analog's noise set from this run's phase_noise figures (white FM at 1 MHz, the 1/f^3 corner,
reference and detector jitter) and dumps DIV - REF at each REF rise.  Its rms over 10 kHz .. 62.5
MHz (Welch, Hann windows of 2^15 cycles, half overlapped) is compared with this budget's rms of e
over the same band, for the same spectra (L(f) = L_w (1 MHz / f)^2 (1 + f_c / f), the model's
white and flicker FM), the same band's fine gain (the model's parameter file), the same gains
(loop_gains.gains_for of this run's fine gain) and the model's latency (codes at REF fall: 0.5).
Figures: jitter_model_ps (the model's e), jitter_budget_e_ps (the budget's), jitter_agree_pct
(their difference over the budget's).  The model's own output jitter is not separable from its
reference's in the dump, so the agreement is judged on e, which carries every source.

    python3 model/noise_budget.py RUN_FOLDER [kf_hz]    the budget from a blocks run folder
"""
import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_gains  # noqa: E402

F0 = 4.0e9
FREF = 125e6
NDIV = 32
REF_FLOOR_DBC = -150.0   # the specification's reference floor at 125 MHz
LAT = 0.6                # code change after the decision, in reference cycles (DR-4)
F_LO, F_HI = 10e3, FREF / 2
F_MIN = 1e3              # lowest offset of the detector's input integral
FRAC = 1 << loop_gains.FRAC
KBOLTZ = 1.380649e-23
C_EDGE = 10e-15          # node capacitance of an edge (estimate)
T_EDGE = 40e-12          # 10-90 % edge (the architecture's edge budget)
N_EDGE = 23
ITER_MAX = 200
ITER_TOL = 1e-9


class BudgetError(RuntimeError):
    pass


def sigma_pd_estimate(vdd, temp_c):
    """Detector and divider jitter a cycle (s): N_EDGE edges of kT/C noise over their slope."""
    slope = 0.8 * vdd / T_EDGE
    return math.sqrt(N_EDGE * KBOLTZ * (temp_c + 273.15) / C_EDGE) / slope


def bb_gain(sigma_t):
    """Linearised gain of a sign detector (1/s) for a Gaussian input of rms sigma_t."""
    if not sigma_t > 0:
        raise BudgetError(f"bang-bang gain: input rms {sigma_t} is not positive")
    return math.sqrt(2 / math.pi) / sigma_t


def read_pn(path):
    """(offsets Hz, L dBc/Hz) of the total column of tb/phase_noise.py's pn_by_source.csv."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path} is missing")
    f, l = [], []
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            try:
                f.append(float(r["offset_hz"]))
                l.append(float(r["total_dbc"]))
            except (KeyError, TypeError, ValueError):
                raise BudgetError(f"{path}: unreadable row {r}")
    f, l = np.array(f), np.array(l)
    if len(f) < 2 or not np.all(np.isfinite(l)) or np.any(np.diff(f) <= 0) or f[0] > F_LO * 1.001 \
            or f[-1] < F_HI * 0.999:
        raise BudgetError(f"{path}: offsets must rise and span {F_LO:g} to {F_HI:g} Hz")
    return f, l


def l_interp(f, off, l_dbc):
    """L(f) (linear, 1/Hz) by log-log interpolation, extended below the table with the slope of its
    lowest two points and above with its highest two."""
    lf, ll = np.log(off), np.asarray(l_dbc) * math.log(10) / 10
    x = np.log(np.asarray(f, float))
    y = np.interp(x, lf, ll)
    lo, hi = x < lf[0], x > lf[-1]
    y[lo] = ll[0] + (x[lo] - lf[0]) * (ll[1] - ll[0]) / (lf[1] - lf[0])
    y[hi] = ll[-1] + (x[hi] - lf[-1]) * (ll[-1] - ll[-2]) / (lf[-1] - lf[-2])
    return np.exp(y)


def integrate(f, s, f1, f2):
    """Integral of a PSD s(f) from f1 to f2 (trapezoids in log f, on the points given, which must
    cover f1..f2)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f[0] > f1 * (1 + 1e-9) or f[-1] < f2 * (1 - 1e-9):
        raise BudgetError(f"integral: points {f[0]:g}..{f[-1]:g} do not cover {f1:g}..{f2:g}")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise BudgetError("integral: a PSD value that is negative or not a number")
    m = (f >= f1 * (1 - 1e-12)) & (f <= f2 * (1 + 1e-12))
    x, y = np.log(f[m]), s[m] * f[m]
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def transfer(f, kf, gains, kbb, lat=LAT):
    """G(z), u D(z) and F(z) at offsets f, tracking gains."""
    z = np.exp(2j * np.pi * np.asarray(f, float) / FREF)
    u = kf / (F0 * FREF)
    d = ((1 - lat) + lat / z) / (z - 1)
    fz = gains["beta_trk"] + (gains["alpha_trk"] / FRAC) / (z - 1)
    return kbb * u * d * fz, u * d, fz


def budget(pn_off, pn_dbc, kf, gains, sigma_pd, lat=LAT, ref_dbc=REF_FLOOR_DBC, npts=4000,
           sigma_ref=None):
    """The budget: shares (ps), total, K_bb and sigma_t after iteration, loop bandwidth."""
    if not kf > 0:
        raise BudgetError(f"fine gain {kf} Hz a unit is not positive")
    f = np.logspace(math.log10(F_MIN), math.log10(F_HI), npts)
    f = np.unique(np.concatenate([f, [F_LO]]))
    s_dco = 2 * l_interp(f, pn_off, pn_dbc) / (2 * math.pi * F0) ** 2
    if sigma_ref is None:
        s_ref = np.full_like(f, 2 * 10 ** (ref_dbc / 10) / (2 * math.pi * FREF) ** 2)
    else:                                   # a white edge jitter of rms sigma_ref (the model's)
        s_ref = np.full_like(f, 2 * sigma_ref ** 2 / FREF)
    s_pd = np.full_like(f, 2 * sigma_pd ** 2 / FREF)
    s_q = np.full_like(f, 2 * (1 - 2 / math.pi) / FREF)
    s_eps = np.full_like(f, 2 * (1 / 12) / FREF)
    sigma_t, it = 1e-12, 0
    for it in range(1, ITER_MAX + 1):
        kbb = bb_gain(sigma_t)
        g, ud, _ = transfer(f, kf, gains, kbb, lat)
        h = 1 / np.abs(1 + g) ** 2
        ein = h * (s_dco + s_ref + s_pd) + h * np.abs(g / kbb) ** 2 * s_q + h * np.abs(ud) ** 2 * s_eps
        new = math.sqrt(integrate(f, ein, F_MIN, F_HI))
        if abs(new - sigma_t) <= ITER_TOL * sigma_t:
            sigma_t = new
            break
        sigma_t = math.sqrt(sigma_t * new)            # geometric damping
    else:
        raise BudgetError(f"bang-bang gain did not converge in {ITER_MAX} iterations")
    kbb = bb_gain(sigma_t)
    g, ud, _ = transfer(f, kf, gains, kbb, lat)
    h = 1 / np.abs(1 + g) ** 2
    terms = {"dco": h * s_dco, "ref": h * np.abs(g) ** 2 * s_ref, "pd": h * np.abs(g) ** 2 * s_pd,
             "bb": h * np.abs(g / kbb) ** 2 * s_q, "quant": h * np.abs(ud) ** 2 * s_eps}
    # e = DIV - REF at the detector: [theta_dco - theta_ref - G n_pd + (G/K) q + u D eps] / (1 + G)
    e_terms = {"dco": h * s_dco, "ref": h * s_ref, "pd": h * np.abs(g) ** 2 * s_pd,
               "bb": h * np.abs(g / kbb) ** 2 * s_q, "quant": h * np.abs(ud) ** 2 * s_eps}
    e_rms = math.sqrt(sum(integrate(f, v, F_LO, F_HI) for v in e_terms.values()))
    share = {k: math.sqrt(integrate(f, v, F_LO, F_HI)) for k, v in terms.items()}
    total = math.sqrt(sum(v ** 2 for v in share.values()))
    cl = np.abs(g) ** 2 * h
    above = np.nonzero(cl < 0.5)[0]
    bw = float(f[above[0]]) if len(above) else float("nan")
    return dict(share=share, total=total, kbb=kbb, sigma_t=sigma_t, iterations=it, bw=bw,
                peak_db=float(10 * np.log10(np.max(cl))), f=f, terms=terms, e_rms=e_rms)


def ref_jitter(ref_dbc=REF_FLOOR_DBC):
    """rms edge jitter (s) of the reference floor over 0 .. f_ref/2."""
    return math.sqrt(2 * 10 ** (ref_dbc / 10) * (FREF / 2)) / (2 * math.pi * FREF)


def write_terms(res, path):
    """Each source's output jitter PSD (s^2/Hz) by offset, 10 kHz .. 62.5 MHz, as CSV."""
    f = res["f"]
    m = (f >= F_LO * (1 - 1e-12)) & (f <= F_HI * (1 + 1e-12))
    keys = list(res["terms"])
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["offset_hz"] + [f"{k}_s2_per_hz" for k in keys])
        for i in np.nonzero(m)[0][::10]:
            w.writerow(["%.6g" % f[i]] + ["%.6e" % res["terms"][k][i] for k in keys])


def figures(res):
    """The budget's figures as the blocks bench prints them (ps, MHz)."""
    out = {"jitter_ps": res["total"] * 1e12}
    for k, v in res["share"].items():
        out[f"jit_{k}_ps"] = v * 1e12
    out.update({"bb_sigma_ps": res["sigma_t"] * 1e12, "bb_kpd_per_ps": res["kbb"] * 1e-12,
                "loop_bw_mhz": res["bw"] / 1e6, "loop_peak_db": res["peak_db"],
                "budget_iterations": float(res["iterations"])})
    return out


def from_run(pn_csv, kf, vdd, temp_c):
    """The budget of one blocks run: the DCO's L(f) from pn_csv, the gains for the measured kf."""
    off, l = read_pn(pn_csv)
    gains = loop_gains.gains_for(abs(kf))
    res = budget(off, l, abs(kf), gains, sigma_pd_estimate(vdd, temp_c))
    res["gains"] = gains
    res["sigma_pd"] = sigma_pd_estimate(vdd, temp_c)
    return res


LAT_MODEL = 0.5          # the model's codes change at REF fall, half a cycle after the decision


def model_l(off, l_w_dbc, f_corner):
    """L(f) dBc/Hz of the model's DCO noise: white FM L_w at 1 MHz and flicker FM of corner f_c."""
    off = np.asarray(off, float)
    return l_w_dbc + 20 * np.log10(1e6 / off) + 10 * np.log10(1 + f_corner / off)


def read_params(path):
    """pll_analog's parameter file: {name: value} of its 'name value' lines ('#' comments)."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path} is missing")
    out = {}
    for line in open(path):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        f = line.split()
        if len(f) != 2:
            raise BudgetError(f"{path}: unreadable line {line!r}")
        try:
            out[f[0]] = float(f[1])
        except ValueError:
            raise BudgetError(f"{path}: unreadable value in {line!r}")
    return out


def read_dump(path):
    """DIV - REF (s) of each locked noise cycle of a pll_model dump (9 fields a line: n state
    tracking running coarse code lock phase2 err_ps; phase2 = 1 in the noise scenario's cycles),
    and the band it ran in (the commonest coarse code of those cycles)."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path} is missing")
    err, band = [], []
    for n, line in enumerate(open(path), 1):
        v = line.split()
        if len(v) != 9:
            raise BudgetError(f"{path}:{n}: {len(v)} fields, not 9")
        if v[7] == "1":
            try:
                err.append(float(v[8]) * 1e-12)
                band.append(int(v[4]))
            except ValueError:
                raise BudgetError(f"{path}:{n}: unreadable line")
    if len(err) < 2 ** 15:
        raise BudgetError(f"{path}: {len(err)} locked noise cycles, fewer than {2 ** 15}")
    return np.array(err), max(set(band), key=band.count)


def band_rms(x, fs=FREF, f1=F_LO, f2=F_HI, nseg=2 ** 15):
    """rms of the samples x in the band f1..f2 (Welch: Hann windows of nseg, half overlapped,
    one-sided PSD summed over the bins in the band)."""
    x = np.asarray(x, float)
    if len(x) < nseg:
        raise BudgetError(f"band rms: {len(x)} samples, fewer than a window of {nseg}")
    w = np.hanning(nseg)
    starts = range(0, len(x) - nseg + 1, nseg // 2)
    psd = np.zeros(nseg // 2 + 1)
    for s0 in starts:
        seg = x[s0:s0 + nseg]
        seg = seg - seg.mean()
        psd += np.abs(np.fft.rfft(seg * w)) ** 2
    psd *= 2 / (fs * np.sum(w ** 2) * len(starts))
    fb = np.fft.rfftfreq(nseg, 1 / fs)
    m = (fb >= f1) & (fb <= f2)
    return math.sqrt(np.sum(psd[m]) * fs / nseg)


def agreement(dump, params_file, kf_run):
    """The model's e against the budget's for the model's noise (see the module's docstring)."""
    p = read_params(params_file)
    for k in ("dco_l1m_dbc", "dco_fl_corner_hz", "ref_jit_ps", "pd_jit_ps"):
        if k not in p:
            raise BudgetError(f"{params_file}: no {k}")
    err, band = read_dump(dump)
    if f"kf_{band}" not in p:
        raise BudgetError(f"{params_file}: no kf_{band} (the band the model ran in)")
    off = np.logspace(math.log10(F_LO), math.log10(F_HI), 60)
    l = model_l(off, p["dco_l1m_dbc"], p["dco_fl_corner_hz"])
    gains = loop_gains.gains_for(abs(kf_run))
    res = budget(off, l, abs(p[f"kf_{band}"]), gains, p["pd_jit_ps"] * 1e-12, lat=LAT_MODEL,
                 sigma_ref=p["ref_jit_ps"] * 1e-12)
    model = band_rms(err)
    return dict(model=model, budget=res["e_rms"], band=band,
                agree_pct=100 * abs(model - res["e_rms"]) / res["e_rms"])


def run(c):
    """Blocks part `noise_budget` (after model_part): the agreement of the model's seeded-noise run
    with this budget.  The budget's own figures (jitter_ps and its shares) are printed by the
    phase_noise part of the same run."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
    import common
    prior = c.get("prior", {})
    for k in ("jitter_ps", "model_assert_failures", "fine_gain_khz"):
        if k not in prior:
            raise common.BenchError(f"noise_budget: no {k} in this run: dco_tune, phase_noise and "
                                    f"model_part must run first")
    mdir = os.path.join(c["dir"], "model")
    t0 = os.times()
    try:
        a = agreement(os.path.join(mdir, "noise.dump"), os.path.join(mdir, "params.txt"),
                      prior["fine_gain_khz"] * 1e3)
    except BudgetError as e:
        raise common.BenchError(f"noise_budget: {e}")
    t1 = os.times()
    return {"jitter_model_ps": a["model"] * 1e12, "jitter_budget_e_ps": a["budget"] * 1e12,
            "jitter_agree_pct": a["agree_pct"], "jitter_agree_band": float(a["band"]),
            "budget_cpu_min": (t1.user + t1.system - t0.user - t0.system) / 60}


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    run = sys.argv[1]
    kf = float(sys.argv[2]) if len(sys.argv) > 2 else 115e3
    res = from_run(os.path.join(run, "phase_noise", "pn_by_source.csv"), kf, 1.2, 27.0)
    for k, v in figures(res).items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
