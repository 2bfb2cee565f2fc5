#!/usr/bin/env python3
"""Command bench `core` of signoff/dco_core.toml: the fine step of the DCO core alone, per interval.

The core (the schematic until it is drawn, then its extraction) with the coil's pi model
(spice/coil.spice), the bias mirror and the tank's real load, dco_buf (build/netlist; neither is a
drawn cell of this block), through spice/dco.spice: the load dco_tune puts on the tank.
The transient and the frequency measurement are dco_tune's own (_tran: trap at dco_tune's fixed
H_TUNE = 4 ps step, each frequency unwarped as dco_tune's are (_unwarp; at 4 ps a local fine step
reads 0.65 % lower than at 2.5 ps after unwarping, dco_tune's docstring; 4 ps takes 62 % of
2.5 ps's steps), codes held a segment with dco_tune's settle times, cubic zero crossings over a 1.2 ns window).

  locate  one run at fine code 32 in bands LOC_CODES (0, 64, 127); 1/f^2 is nearly linear in the
          band code (the tank capacitance is), so the quadratic of 1/f^2 through the three points
          places every band's fine-32 frequency within about 0.15 MHz (0.05 coarse step, typical);
          the band for each of 3.9, 4.0 and 4.1 GHz is the one whose predicted fine-32 frequency
          lies nearest it;
  sweep   one run a band (at most common.jobs() at once), fine codes FINE_CODES (0, 16, 32, 48,
          63) in rising order; each band's measured fine range must hold its target, else the
          bench fails (the band found is not that frequency's band).
Figures: fine_step_khz, once for each interval of each band (12 lines): (f(b) - f(a)) / (b - a),
signed as dco_tune signs its steps (positive where the frequency moves the way it does from fine 0
to fine 63 in that band); band_for_3900mhz (and 4000, 4100) with f32_3900mhz_ghz ... their fine-32
frequencies; core_cpu_min, the CPU-minutes of this bench's ngspice runs (user plus system).
Accuracy: a 16-unit interval is about 1.6 MHz; the drift after the start (at most 0.8 kHz a ns) and
the 5 ns settle after a fine change leave a few kHz on it, under 0.5 % of a step.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import dco_tune  # noqa: E402

TARGETS = (3.9e9, 4.0e9, 4.1e9)
LOC_CODES = (0, 64, 127)
FINE_CODES = (0, 16, 32, 48, 63)
NBANDS = 128
NEIGHBOURS = ("bias_mirror", "dco_buf")   # beside the core, not drawn in it


def bands_for(codes, freqs, targets, nbands=NBANDS):
    """Band code for each target: the quadratic of 1/f^2 through the located (code, f) points,
    evaluated at every band, and the band whose predicted frequency lies nearest the target.
    Returns (bands, predicted frequency of each band).  A target beyond the bank's predicted reach
    by more than half a coarse step, or a frequency that does not fall with the code, raises."""
    codes = np.asarray(codes, float)
    freqs = np.asarray(freqs, float)
    if len(codes) < 3 or len(codes) != len(freqs) or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise common.BenchError(f"locate: need three or more finite frequencies, got {list(freqs)}")
    order = np.argsort(codes)
    codes, freqs = codes[order], freqs[order]
    if np.any(np.diff(freqs) >= 0):
        raise common.BenchError(f"locate: frequency does not fall with the band code: {list(freqs)}")
    p = np.polyfit(codes, 1.0 / freqs ** 2, 2)
    grid = np.arange(nbands)
    y = np.polyval(p, grid)
    if np.any(y <= 0) or np.any(np.diff(y) <= 0):
        raise common.BenchError("locate: the fitted 1/f^2 does not rise with the band code")
    fpred = 1.0 / np.sqrt(y)
    out = []
    for ft in targets:
        k = int(np.argmin(np.abs(fpred - ft)))
        step = abs(fpred[min(k + 1, nbands - 1)] - fpred[max(k - 1, 0)]) / 2
        if abs(fpred[k] - ft) > 0.5 * step:
            raise common.BenchError(f"locate: {ft/1e9:.3f} GHz lies beyond the bank's reach "
                                    f"({fpred[-1]/1e9:.4f} to {fpred[0]/1e9:.4f} GHz at fine 32)")
        out.append(k)
    return out, fpred


def interval_steps(codes, freqs):
    """Step per unit of each interval of rising fine codes, (f(b) - f(a)) / (b - a), signed so that
    the band's overall direction (first code to last) is positive."""
    codes = [int(k) for k in codes]
    freqs = [float(f) for f in freqs]
    if len(codes) < 2 or len(codes) != len(freqs) or any(b <= a for a, b in zip(codes, codes[1:])):
        raise common.BenchError(f"sweep: codes must rise, with one frequency each: {codes}")
    if not all(np.isfinite(freqs)):
        raise common.BenchError(f"sweep: a frequency is not a number: {freqs}")
    sign = 1.0 if freqs[-1] > freqs[0] else -1.0
    return [sign * (fb - fa) / (b - a) for a, b, fa, fb in zip(codes, codes[1:], freqs, freqs[1:])]


def _with_neighbours(c, wd):
    """This run's netlist with the bias mirror's and the buffer's netlists beside it (unless signoff
    already gave them), as a file in the run folder; returns the corner with its netlist pointing
    there.  Neither is a drawn cell of dco_core; the buffer is the tank's real load (dco_tune's)."""
    text = open(c["netlist"]).read()
    if not re.search(r"^\.subckt\s+dco_core\s", text, re.M | re.I):
        raise common.BenchError("dco_core is not in this run's netlist")
    for cell in NEIGHBOURS:
        if re.search(r"^\.subckt\s+%s\s" % cell, text, re.M | re.I):
            continue
        path = os.path.join(common.ROOT, "build", "netlist", cell + ".spice")
        if not os.path.isfile(path):
            raise common.BenchError(f"{path} is missing: run 'make netlist'")
        body = open(path).read()
        if not re.search(r"^\.subckt\s+%s\s" % cell, body, re.M):
            raise common.BenchError(f"{path} has no .subckt {cell} line")
        text += f"\n* {cell} (not a drawn cell of dco_core): build/netlist/{cell}.spice\n" + body
    path = os.path.join(wd, "cells_core.spice")
    with open(path, "w") as fh:
        fh.write(text)
    return dict(c, netlist=path)


def unwarped(segs, h):
    """dco_tune's segments with each frequency taken back through the trapezoidal rule's warp
    at the step h (dco_tune._unwarp), the simulated one kept as f_sim."""
    for r in segs:
        r["f_sim"] = r["f"]
        r["f"] = dco_tune._unwarp(r["f"], h)
    return segs


def run(c):
    wd = common.workdir(c, "core")
    c = _with_neighbours(c, wd)
    t0 = os.times()

    h = dco_tune.H_TUNE
    loc = unwarped(dco_tune._tran(c, wd, "locate", [(b, 32, 0.0) for b in LOC_CODES], h), h)
    bands, fpred = bands_for([r["coarse"] for r in loc], [r["f"] for r in loc], TARGETS)

    runs = {}
    for b in dict.fromkeys(bands):          # each band once, in the targets' order
        runs[f"band{b}"] = [(b, f, 0.0) for f in FINE_CODES]
    res = {k: unwarped(v, h) for k, v in dco_tune._run_all(c, wd, runs, h).items()}

    lines, figs = [], {}
    for ft, b in zip(TARGETS, bands):
        segs = res[f"band{b}"]
        codes = [r["fine"] for r in segs]
        freqs = [r["f"] for r in segs]
        lo, hi = min(freqs[0], freqs[-1]), max(freqs[0], freqs[-1])
        if not lo <= ft <= hi:
            raise common.BenchError(f"band {b} reaches {lo/1e9:.4f} to {hi/1e9:.4f} GHz: "
                                    f"it does not hold {ft/1e9:.3f} GHz")
        steps = interval_steps(codes, freqs)
        tag = f"{ft/1e6:.0f}mhz"
        figs[f"band_for_{tag}"] = float(b)
        figs[f"f32_{tag}_ghz"] = freqs[codes.index(32)] / 1e9
        figs[f"fine_range_{tag}_mhz"] = (hi - lo) / 1e6
        for a, bb, s in zip(codes, codes[1:], steps):
            lines.append((ft, b, a, bb, s))

    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    with open(os.path.join(wd, "summary.txt"), "w") as fh:
        fh.write(f"corner {c['name']}: locate {[(r['coarse'], round(r['f'])) for r in loc]}\n")
        fh.write(f"predicted fine-32 of the bands chosen: {[round(fpred[b]) for b in bands]}\n")
        for ft, b, a, bb, s in lines:
            fh.write(f"{ft/1e9:.1f} GHz band {b} fine {a}->{bb}: {s/1e3:.3f} kHz a unit\n")
        fh.write(f"cpu {cpu/60:.3f} min\n")
    for ft, b, a, bb, s in lines:
        print(f"* {ft/1e9:.1f} GHz, band {b}, fine {a} to {bb}")
        print(f"fine_step_khz = {s/1e3:.6g}")
    figs["core_cpu_min"] = cpu / 60
    common.emit(figs)
    return figs


def main():
    try:
        run(common.corner())
    except common.BenchError as e:
        print(f"core: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
