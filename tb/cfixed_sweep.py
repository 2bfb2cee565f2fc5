"""Part cfixed_sweep of the `blocks` bench (outside CI): the fixed tail capacitance swept.

The specification's "the optimum fixed tail capacitance is found again by an ngspice .noise and ISF
sweep" ("A High-Resolution Tail-Capacitor Based Tuning Scheme for LC-DCO", section II.B and the
Cfixed optimum of section III, there about 1 pF with a 200 fF step at 65 nm).  Not in the bench's
default parts: `make cfixed-sweep` runs it at typ and slow,
    signoff sim signoff/pll.toml blocks --corner typ,slow --samples 0 -D parts=cfixed_sweep
with the values CFIXED_PF (pF, commas; default CFIXED_DEFAULT) from the environment.

Each value is one point, in its own folder $SIGNOFF_DIR/cfixed_sweep/cfNNNNff, on a copy of this
run's netlist whose dco_core has CF (cap_cmim on the tail) resized to a square of side cmim_side(C)
(C at typical: 1.5 fF/um2 of area and 40 aF/um of perimeter, the kit's cmim_core), or removed at 0;
the tank, fine bank, bias and buffer load as built.  The measurements are the parts' own:
  locate  core.py's: fine 32 of bands core.LOC_CODES in one run of dco_tune._tran (4 ps, this
          corner's settle times, unwarped), core.bands_for: the band for 3.9, 4.0 and 4.1 GHz;
  tune    one run a band (dco_tune._run_all): the 3.9 and 4.1 GHz bands at fine 0, 1, 0, 32, 62,
          63, 62 (dco_tune's local steps A, B, A' at both ends; its SETTLE_ENDS before each A),
          the 4.0 GHz band at fine 0, 32, 63; each band's mean step (f63 - f0)/63, its fine range,
          the local steps; the 4.0 GHz band's fine-32 frequency, amplitude, tail voltage and power;
  ceff    dco_tune.unit_capacitance at the 4.0 GHz band: ceff_step_af, tail_unit_af and
          desens_factor, dco_tune's definitions;
  pn      phase_noise's machinery at the 4.0 GHz band, fine 32: isf_band (the kicked transient and
          the ISF), set_isf, noise_stage (.noise at 20 frozen phases), band_curve, band_figures.
fine_over_coarse_est is the smallest fine range of the three bands over the largest coarse step
at them, the coarse step taken from locate's fitted 1/f^2 (core.bands_for's prediction: the smooth
step, no carry's DNL); dco_tune's fine_over_coarse (every band in use, DNL in) stands above it by
the DNL, so the sweep ranks the values and the full part checks the one chosen.
The frequencies of a band's run drift by at most 0.8 kHz a ns (dco_tune's docstring): over the
26 ns from fine 0 to fine 63 about 20 kHz, 0.3 % of a fine range; the local steps cancel it.

Files: $SIGNOFF_DIR/cfixed_sweep/sweep.csv (one row a point, FIELDS), summary.txt; each point's
folder its decks, logs, locate.csv and phase_noise's pn_by_source_BAND.csv.  Figures: cfixed_points,
cfixed_cpu_min (user + system of this part's ngspice runs and its own Python), and of each point
cf_NNNNff_pn_1mhz_dbc, _ceff_step_af, _desens_factor, _fine_gain_khz.
CPU: about 6 CPU-minutes a point (the ISF run 4 of them: phase_noise's docstring).
"""
import csv
import math
import os
import re
import shutil

import numpy as np

import common
import core
import dco_tune
import phase_noise

CFIXED_DEFAULT = "0,0.05,0.1,0.2,0.4"   # pF: the tail's own fine bank is 60 to 220 fF
CMIM_AREA = 1.5        # fF/um2, the kit's cap_carea at typical
CMIM_PERI = 0.04       # fF/um, its CJSW
GRID = 0.005           # um, the kit's grid
TARGETS = (3.9e9, 4.0e9, 4.1e9)
ENDS_CODES = (0, 1, 0, 32, 62, 63, 62)
ENDS_A = (0, 4)        # the segments that open a local step (A)
MID_CODES = (0, 32, 63)
FIELDS = ["corner", "cfixed_pf", "cf_side_um", "cf_typ_ff", "band_lo", "band_mid", "band_hi",
          "f32_ghz", "pn_1mhz_dbc", "pn_white_1mhz_dbc", "pn_flicker_1mhz_dbc", "pn_src_pair_dbc",
          "pn_src_tail_dbc", "pn_src_bias_dbc", "pn_src_coil_dbc", "pn_src_fine_dbc", "pn_src_coarse_dbc",
          "pn_src_cfix_dbc", "pn_src_buf_dbc", "pn_isf_t_rms",
          "pn_isf_t_dc", "pn_isf_p_rms", "pn_isf_fit_pct", "amp_vpk", "tail_v", "power_mw",
          "ceff_step_af", "tail_unit_af", "desens_factor", "tail_c0_ff", "tail_c63_ff",
          "fine_gain_khz", "step_mean_lo_khz", "step_mean_hi_khz", "step_local_lo0_khz",
          "step_local_lo63_khz", "step_local_hi0_khz", "step_local_hi63_khz", "fine_step_min_khz",
          "fine_step_max_khz", "fine_range_min_mhz", "coarse_step_est_mhz", "fine_over_coarse_est",
          "cpu_min"]


def values_pf(text):
    """The sweep's values (pF) from 'a,b,...': each a number, 0 to 2 pF, none twice, rising."""
    try:
        vals = [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise common.BenchError(f"CFIXED_PF: not a list of numbers: {text!r}")
    if not vals or any(not (0 <= v <= 2.0) for v in vals) or len(set(vals)) != len(vals):
        raise common.BenchError(f"CFIXED_PF: need distinct values from 0 to 2 pF: {text!r}")
    return sorted(vals)


def cmim_cap_ff(side):
    """Capacitance (fF, typical) of a square cap_cmim of side side (um): area and perimeter."""
    return CMIM_AREA * side * side + CMIM_PERI * 4 * side


def cmim_side(c_ff):
    """Side (um, on the grid) of the square cap_cmim of c_ff fF at typical (cmim_cap_ff's root)."""
    if c_ff <= 0:
        raise common.BenchError(f"cap_cmim of {c_ff} fF")
    s = (-4 * CMIM_PERI + math.sqrt((4 * CMIM_PERI) ** 2 + 4 * CMIM_AREA * c_ff)) / (2 * CMIM_AREA)
    return round(s / GRID) * GRID


def tag_of(c_pf):
    return "cf%04dff" % round(c_pf * 1000)


def with_cfixed(text, c_pf):
    """The netlist text with dco_core's CF (the one cap_cmim from tail to vss) resized to a square
    of cmim_side(c_pf), or taken out at 0.  Returns (text, side in um or 0).  A dco_core without
    exactly one such CF line fails."""
    rx = re.compile(r"^(XCF\s+tail\s+vss\s+cap_cmim\s+)w=\S+\s+l=\S+(\s+m=)(\S+)(.*)$", re.M | re.I)
    what = "'XCF tail vss cap_cmim w= l= m='"
    if c_pf == 0:
        return common.sub_one_line(text, "dco_core", rx, r"* Cfixed swept to 0: \g<0>", what), 0.0
    side = cmim_side(c_pf * 1000)
    return common.sub_one_line(
        text, "dco_core", rx,
        lambda g: f"{g.group(1)}w={side:.3f}u l={side:.3f}u{g.group(2)}1{g.group(4)}", what), side


def coarse_step_est(fpred, bands):
    """The smooth coarse step (Hz) at each band of bands, from the located bank's predicted fine-32
    frequencies fpred: half the difference of its two neighbours (one side at the bank's ends)."""
    n = len(fpred)
    out = []
    for b in bands:
        lo, hi = max(b - 1, 0), min(b + 1, n - 1)
        out.append(abs(fpred[hi] - fpred[lo]) / (hi - lo))
    return out


def band_steps(segs, sign):
    """From one band's segments (dicts with fine and f, in run order): f0, f63 (the means of their
    segments), the mean step a unit sign (f63 - f0)/63, and the local steps at the low and the high
    end, sign (f(B) - (f(A) + f(A'))/2) for the triples 0, 1, 0 and 62, 63, 62 when the run has
    them (else None)."""
    fs = [(r["fine"], r["f"]) for r in segs]

    def mean_at(k):
        v = [f for code, f in fs if code == k]
        if not v:
            raise common.BenchError(f"band run without fine {k}")
        return sum(v) / len(v)
    f0, f63 = mean_at(0), mean_at(dco_tune.NFINE - 1)
    local = []
    for a, b in ((0, 1), (dco_tune.NFINE - 2, dco_tune.NFINE - 1)):
        trip = [i for i in range(len(fs) - 2) if (fs[i][0], fs[i + 1][0], fs[i + 2][0]) == (a, b, a)]
        if trip:
            i = trip[0]
            local.append(sign * (fs[i + 1][1] - 0.5 * (fs[i][1] + fs[i + 2][1])))
        else:
            local.append(None)
    return f0, f63, sign * (f63 - f0) / (dco_tune.NFINE - 1), local


def _cpu():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def point(c, root, c_pf):
    """One point of the sweep: its folder, netlist copy, tuning, unit capacitance and phase noise.
    Returns its row (FIELDS)."""
    cpu0 = _cpu()
    wd = os.path.join(root, tag_of(c_pf))
    os.makedirs(wd)
    shutil.copy(os.path.join(root, ".spiceinit"), os.path.join(wd, ".spiceinit"))
    text, side = with_cfixed(open(c["netlist"]).read(), c_pf)
    path = os.path.join(wd, "cells_cfixed.spice")
    with open(path, "w") as fh:
        fh.write(text)
    cp = dict(c, netlist=path, dir=wd)
    h, st = dco_tune.H_TUNE, dco_tune.settle_times(c)

    def sweep(name_codes, meas):
        res = dco_tune._run_all(cp, wd, name_codes, h, st, meas)
        return {k: core.unwarped(v, h) for k, v in res.items()}

    # locate and the three bands
    loc = sweep({"locate": [(b, 32, 0.0) for b in core.LOC_CODES]}, dco_tune.MEAS)["locate"]
    with open(os.path.join(wd, "locate.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["code", "f_fine32_hz", "amp_vpk_diff"])
        for r in loc:
            w.writerow([r["coarse"], "%.1f" % r["f"], "%.4f" % r["amp"]])
    bands, fpred = core.bands_for([r["coarse"] for r in loc], [r["f"] for r in loc], TARGETS)
    b39, b40, b41 = bands
    if len({b39, b40, b41}) != 3:
        raise common.BenchError(f"locate: bands {bands} for 3.9, 4.0, 4.1 GHz are not three")
    x = dco_tune.SETTLE_ENDS
    # SETTLE_ENDS more before each local step's first A (the run's start; the jump 32 -> 62)
    ends = [(f, x if i in ENDS_A else 0.0) for i, f in enumerate(ENDS_CODES)]
    runs = {"tune_hi": [(b41, f, e) for f, e in ends],
            "tune_mid": [(b40, f, 0.0) for f in MID_CODES],
            "tune_lo": [(b39, f, e) for f, e in ends]}
    res = sweep(runs, dco_tune.MEAS_TUNE)
    mid = res["tune_mid"]
    sign = 1.0 if mid[-1]["f"] > mid[0]["f"] else -1.0
    f0m, f63m, gain_mid, _ = band_steps(mid, sign)
    m32 = mid[1]
    f0h, f63h, mean_hi, loc_hi = band_steps(res["tune_hi"], sign)
    f0l, f63l, mean_lo, loc_lo = band_steps(res["tune_lo"], sign)
    steps = [gain_mid, mean_hi, mean_lo] + loc_hi + loc_lo
    if any(s is None for s in steps):
        raise common.BenchError("tune: a local step is missing")
    ranges = [abs(f63m - f0m), abs(f63h - f0h), abs(f63l - f0l)]
    cstep = coarse_step_est(fpred, [b41, b40, b39])

    # one unit's effective and tail capacitance at the 4.0 GHz band (dco_tune's definitions)
    ceff, dct, ct0, ct63 = dco_tune.unit_capacitance(cp, wd, b40, f0m, f63m, m32["f"], m32["vtail"])

    # phase noise at the 4.0 GHz band, fine 32 (phase_noise's machinery)
    row = (b40, min(f0m, f63m), max(f0m, f63m), mid[0]["amp"])
    b = phase_noise.isf_band(cp, wd, row)
    b["tag"] = "mid"
    phase_noise.set_isf(b, b["gp"], b["gt"])
    f_bb = phase_noise.noise_stage(cp, wd, [b])
    phase_noise.band_curve(b, phase_noise.device_signs(text), f_bb)
    phase_noise.write_band(b, wd)
    pf = phase_noise.band_figures(b)
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    gt, gp = b["gt"](grid), b["gp"](grid)

    out = {
        "corner": c["name"], "cfixed_pf": c_pf, "cf_side_um": side,
        "cf_typ_ff": cmim_cap_ff(side) if side else 0.0,
        "band_lo": b39, "band_mid": b40, "band_hi": b41, "f32_ghz": m32["f"] / 1e9,
        "pn_1mhz_dbc": pf["pn_1mhz_dbc"], "pn_white_1mhz_dbc": pf["pn_white_1mhz_dbc"],
        "pn_flicker_1mhz_dbc": pf["pn_flicker_1mhz_dbc"],
        "pn_isf_t_rms": float(np.sqrt(np.mean(gt ** 2))), "pn_isf_t_dc": float(np.mean(gt)),
        "pn_isf_p_rms": float(np.sqrt(np.mean(gp ** 2))), "pn_isf_fit_pct": b["figs"]["fit_pct"],
        "amp_vpk": m32["amp"], "tail_v": m32["vtail"], "power_mw": m32["idd"] * c["vdd"] * 1e3,
        "ceff_step_af": ceff * 1e18, "tail_unit_af": dct * 1e18, "desens_factor": dct / ceff,
        "tail_c0_ff": ct0 * 1e15, "tail_c63_ff": ct63 * 1e15,
        "fine_gain_khz": gain_mid / 1e3, "step_mean_lo_khz": mean_lo / 1e3,
        "step_mean_hi_khz": mean_hi / 1e3,
        "step_local_lo0_khz": loc_lo[0] / 1e3, "step_local_lo63_khz": loc_lo[1] / 1e3,
        "step_local_hi0_khz": loc_hi[0] / 1e3, "step_local_hi63_khz": loc_hi[1] / 1e3,
        "fine_step_min_khz": min(steps) / 1e3, "fine_step_max_khz": max(steps) / 1e3,
        "fine_range_min_mhz": min(ranges) / 1e6, "coarse_step_est_mhz": max(cstep) / 1e6,
        "fine_over_coarse_est": min(ranges) / max(cstep),
    }
    for g in ("pair", "tail", "bias", "coil", "fine", "coarse", "cfix", "buf"):
        out[f"pn_src_{g}_dbc"] = pf.get(f"pn_src_{g}_dbc", float("nan"))
    out["cpu_min"] = (_cpu() - cpu0) / 60.0
    return out


def fmt(v):
    if isinstance(v, str):
        return v
    if isinstance(v, int):
        return str(v)
    return "%.6g" % v


def run(c):
    cpu0 = _cpu()
    vals = values_pf(os.environ.get("CFIXED_PF", CFIXED_DEFAULT))
    root = common.workdir(c, "cfixed_sweep")
    rows = []
    path = os.path.join(root, "sweep.csv")
    for v in vals:
        rows.append(point(c, root, v))
        with open(path, "w", newline="") as fh:        # written after each point
            w = csv.writer(fh)
            w.writerow(FIELDS)
            for r in rows:
                w.writerow([fmt(r[k]) for k in FIELDS])
    cpu = (_cpu() - cpu0) / 60.0
    with open(os.path.join(root, "summary.txt"), "w") as fh:
        fh.write(f"corner {c['name']}: {len(rows)} points of {len(vals)} ({', '.join(map(str, vals))} pF); "
                 f"cpu {cpu:.2f} min\n")
        for r in rows:
            fh.write(f"{r['cfixed_pf']:.3f} pF: band {r['band_mid']} L(1 MHz) {r['pn_1mhz_dbc']:.2f} dBc/Hz, "
                     f"ceff {r['ceff_step_af']:.1f} aF, desens {r['desens_factor']:.1f}, steps "
                     f"{r['fine_step_min_khz']:.1f} to {r['fine_step_max_khz']:.1f} kHz, fine/coarse "
                     f"{r['fine_over_coarse_est']:.3f} (est), cpu {r['cpu_min']:.2f} min\n")
    figs = {"cfixed_points": float(len(rows)), "cfixed_cpu_min": cpu}
    for r in rows:
        t = tag_of(r["cfixed_pf"])[2:]
        for k in ("pn_1mhz_dbc", "ceff_step_af", "desens_factor", "fine_gain_khz"):
            figs[f"cf_{t}_{k}"] = r[k]
    return figs
