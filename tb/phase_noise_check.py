"""A check of the phase_noise part's approximation in its end bands, outside CI: a blocks part run
only when named (signoff sim build/dev/NAME.toml blocks --corner C -D
parts=dco_tune,phase_noise,phase_noise_check), after phase_noise in the same run.

The phase_noise part simulates the band nearest 4.0 GHz in full (its ISF from kicks, .noise at
frozen phases of its last cycle) and the lowest and highest bands in use by an approximation: a
free-running run of phase_noise.FREE_CYCLES cycles at phase_noise.STEPS_FREE steps a cycle, frozen
at its last cycle, weighted by the middle band's ISF in normalised form (Gamma against phase,
over each band's own q_max).  Here each end band is also simulated in full, as the middle band is
(the reference), and the approximation's error is taken apart:
  full     the band's own ISF run (kicks), its own ISF, its last cycle frozen: the reference
  approx   the part's approximation (its own run again: the same deck as the part's)
  reuse    the full run's frozen cycle weighted by the middle band's ISF: the ISF reuse alone
  steps    the free-running run at phase_noise.STEPS (200) steps a cycle: approx - steps is the
           cost of the fewer steps
  long     the free-running run as long as the ISF run (its cycles), at STEPS_FREE: approx - long
           is the cost of the shorter settling
Figures, for B in lo and hi: pnchk_B_band, pnchk_B_full_dbc, pnchk_B_approx_dbc, pnchk_B_err_db
(approx - full, L(1 MHz)), pnchk_B_reuse_db (reuse - full), pnchk_B_steps_db (approx - steps),
pnchk_B_settle_db (approx - long), pnchk_B_isf_p_rms and pnchk_B_isf_t_dc (the band's own Gamma),
pnchk_B_qmax_ratio (approx's q_max over the full run's), pnchk_cpu_min.  Files in
$SIGNOFF_DIR/phase_noise_check: pn_by_source_B_KIND.csv of each, isf_BAND.csv.
"""
import csv
import math
import os

import numpy as np

import common
import phase_noise as pn


def mid_gamma(path):
    """The middle band's Gamma of phase at p and at the tail, fitted again from the phase_noise
    part's isf.csv (each kick's phase and Gamma), as that part fits it."""
    if not os.path.isfile(path):
        raise common.BenchError(f"{path} is missing: part phase_noise must run first in this run")
    rows = list(csv.DictReader(open(path, newline="")))
    try:
        sp = [(float(r["phase_rad"]), float(r["gamma"])) for r in rows if r["node"] == "p"]
        st = [(float(r["phase_rad"]), float(r["gamma"])) for r in rows if r["node"] == "t"]
    except (KeyError, TypeError, ValueError):
        raise common.BenchError(f"{path}: unreadable rows")
    gp, _, _ = pn.fourier_fit([a for a, _ in sp], [b for _, b in sp], range(1, pn.HARM_P + 1))
    gt, _, _ = pn.fourier_fit([a for a, _ in st], [b for _, b in st], pn.HARM_T)
    return gp, gt


def run(c):
    wd = common.workdir(c, "phase_noise_check")
    cpu0 = pn._cpu()
    mid, inuse, (lo, hi) = pn.band_choice(os.path.join(c["dir"], "dco_tune", "bands.csv"))
    gp, gt = mid_gamma(os.path.join(c["dir"], "phase_noise", "isf.csv"))
    signs = pn.device_signs(open(c["netlist"]).read())
    ends = [(k, r) for k, r in (("lo", lo), ("hi", hi)) if r[0] != mid[0]]
    if not ends:
        raise common.BenchError("no end band other than the middle band: nothing to check")
    jobs = []
    for k, r in ends:
        jobs += [(k, "full", r), (k, "approx", r), (k, "steps", r), (k, "long", r)]
    # the longest first: the ISF runs, then the long free runs
    order = {"full": 0, "long": 1, "steps": 2, "approx": 3}
    jobs.sort(key=lambda j: order[j[1]])

    def one(j):
        k, kind, r = j
        tag = f"{kind}_{r[0]}"
        if kind == "full":
            return pn.isf_band(c, wd, r, f"isf_{r[0]}")
        if kind == "approx":
            return pn.free_band(c, wd, r, tag)
        if kind == "steps":
            return pn.free_band(c, wd, r, tag, steps=pn.STEPS)
        # as many cycles as the ISF run of this band
        h = 1.0 / (pn.STEPS * pn.STEP_MARGIN * r[2])
        f_est = pn.f_estimate(r, h)
        _, tstop = pn.kick_plan(1.0 / f_est, 1e-12)
        return pn.free_band(c, wd, r, tag, cycles=int(round(tstop * f_est)))
    res = common.parallel(one, jobs)
    got = {(j[0], j[1]): b for j, b in zip(jobs, res)}
    sim = []
    for k, r in ends:
        full = got[(k, "full")]
        pn.set_isf(full, full["gp"], full["gt"])
        # the reuse case: the full run's frozen cycle with the middle band's Gamma
        reuse = dict(full, frz=[{kk: v for kk, v in p.items() if kk != "h"} for p in full["frz"]])
        pn.set_isf(reuse, gp, gt)
        got[(k, "reuse")] = reuse
        for kind in ("approx", "steps", "long"):
            pn.set_isf(got[(k, kind)], gp, gt)
        for kind in ("full", "reuse", "approx", "steps", "long"):
            got[(k, kind)]["tag"] = f"{k}_{kind}"
            sim.append(got[(k, kind)])
    f_bb = pn.noise_stage(c, wd, sim)
    figs = {}
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    for k, r in ends:
        for kind in ("full", "reuse", "approx", "steps", "long"):
            b = got[(k, kind)]
            pn.band_curve(b, signs, f_bb)
            src = pn.write_band(b, wd)
            os.replace(src, os.path.join(wd, f"pn_by_source_{k}_{kind}.csv"))
            os.replace(os.path.join(wd, f"frozen_{b['band']}.csv"), os.path.join(wd, f"frozen_{k}_{kind}.csv"))
        L = {kind: got[(k, kind)]["l1m"] for kind in ("full", "reuse", "approx", "steps", "long")}
        full = got[(k, "full")]
        figs.update({
            f"pnchk_{k}_band": float(r[0]),
            f"pnchk_{k}_full_dbc": L["full"],
            f"pnchk_{k}_approx_dbc": L["approx"],
            f"pnchk_{k}_err_db": L["approx"] - L["full"],
            f"pnchk_{k}_reuse_db": L["reuse"] - L["full"],
            f"pnchk_{k}_steps_db": L["approx"] - L["steps"],
            f"pnchk_{k}_settle_db": L["approx"] - L["long"],
            f"pnchk_{k}_isf_p_rms": float(np.sqrt(np.mean(full["gp"](grid) ** 2))),
            f"pnchk_{k}_isf_t_dc": float(np.mean(full["gt"](grid))),
            f"pnchk_{k}_qmax_ratio": got[(k, "approx")]["qmax"] / full["qmax"],
            f"pnchk_{k}_f_ratio": got[(k, "approx")]["f"] / full["f"],
        })
        if f"pn_1mhz_{k}_dbc" in c.get("prior", {}):
            figs[f"pnchk_{k}_part_dbc"] = c["prior"][f"pn_1mhz_{k}_dbc"]
    figs["pnchk_mid_isf_p_rms"] = float(np.sqrt(np.mean(gp(grid) ** 2)))
    figs["pnchk_mid_isf_t_dc"] = float(np.mean(gt(grid)))
    figs["pnchk_cpu_min"] = (pn._cpu() - cpu0) / 60.0
    with open(os.path.join(wd, "summary.txt"), "w") as fh:
        for kk, v in figs.items():
            fh.write(f"{kk} = {v:.6g}\n")
    return figs
