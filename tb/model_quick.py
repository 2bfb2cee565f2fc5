#!/usr/bin/env python3
"""Quick check of the coarse bank through the real-number model.

    python3 tb/model_quick.py

At the typical corner (models of the kit's typical libraries, 1.2 V, 27 C, coil Q 11, L x 1.0),
outside signoff, on this tree's netlists: the drawn core's extraction as every bench simulates it
(build/extracted_m/dco_core.spice, `make extract`), the other cells' schematics (build/netlist):
1. Two transients of spice/dco.spice (dco_core + coil + bias_mirror, loaded by dco_buf), through
   tb/dco_tune.py's own deck, step (4 ps), settle times and windows: the band frequency at fine 32
   of code 0, of each single coarse bit (1, 2, 4 ... 64) and of code 127, and the fine gain at
   code 64 (fine 0 and 63).  One run each on two cores.
2. The band table from those bit weights: the tank's capacitance is the sum of the bits', and
   1/f^2 goes with it, so
       the bits' capacitances add, and 1/f^2 bows a little with the sum (the switches' and the
   pair's capacitance are not quite linear in it):
       1/f32(c)^2 = 1/f(0)^2 (1 + X(c) + kappa X(c)^2),  X(c) = sum over the bits k set in c of x_k,
   each bit's x_k from its own measurement (u_k = x_k + kappa x_k^2, u_k = f(0)^2/f(2^k)^2 - 1),
   kappa (bank_kappa) from the measured code 63 (bits 0 to 5 together) and checked against the
   measured code 127, a measurement the fit does not use (prints bank_superposition_khz, the
   difference; more than the mean coarse step (f(0) - f(127)) / 127 fails: the table would
   misplace a band).  With kappa = 0, the plain sum, code 127 lies 2.81 MHz off at typ with the
   2.5 mA tail, over the 2.74 MHz step; with the bow from code 63 (kappa 0.030) 1.63 MHz.  The
   bow takes up only part of code 127's offset (bit 6 adds a little more than the lower bits'
   bow gives), so the check keeps its margin from the step, not from the bow; the fine gain scales as f^3 from code 64's (df = f dC / 2C
   with C ~ 1/f^2).
3. The real-number model (model/pll_model.sv around the real rtl/pll_ctrl.sv) on that table, the
   other parameters (divider, detector, temperature, noise, the fine curve's bow nl) from the
   committed typical file model/params/typ.txt: a cold start at each of TARGETS (32 f_ref from
   3.9 to 4.1 GHz every 5 MHz, the specification's coverage), each at its own start phase and
   seed, with the gains programmed from the measured fine gain as tb/model_part.py does.
Prints the band frequencies, bit weights (MHz at code 0's frequency), cold_start_us (the worst
of the targets; a run that does not lock counts as TMAX_US + 20), model_assert_failures, and
model_quick_cpu_min; closes with "model_quick: passed" or "model_quick: FAILED (...)" and exits 1
when an assertion failed, a cold start missed COLD_MAX us or a simulation failed.
Run folder: build/model_quick/.  About 3 CPU-minutes.
"""
import math
import os
import re
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import dco_tune  # noqa: E402

sys.path.insert(0, os.path.join(common.ROOT, "model"))
import loop_gains  # noqa: E402
import run_model  # noqa: E402

CELLS = ["dco_core", "bias_mirror", "dco_buf"]
TYP = dict(name="typ", process="typ", vdd=1.2, temp=27.0, coil_q=11.0, coil_lscale=1.0)
LIBS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
BITS = [1 << k for k in range(7)]
FIT_CODE = 63           # the multi-bit code that gives the bank's bow (kappa); 127 checks it
FINE_AT = 64            # the band whose fine gain is measured (a single bit, near 4.0 GHz)
# the targets: 32 f_ref across the specification's coverage, 3.9 to 4.1 GHz (the bands move
# with process and temperature, so the loop must start anywhere there), every 5 MHz: under the
# fine range of a band (6.7 MHz at typ), so that a hole between two bands' reaches is hit
TARGET_LO, TARGET_HI, TARGET_STEP = 3.9e9, 4.1e9, 5e6
TARGETS = tuple(TARGET_LO + k * TARGET_STEP for k in range(int(round((TARGET_HI - TARGET_LO) / TARGET_STEP)) + 1))
TMAX_US = 200.0         # a cold start's time limit in the model (twice the row's)
COLD_MAX = 100.0        # us: the specification's cold_start limit
NB = 128


def kit_header(path):
    """The kit's typical models and the corner's parameters, as signoff writes its header."""
    models = os.path.join(common.KIT, "libs.tech", "ngspice", "models")
    lines = ["* typ (tb/model_quick.py)"]
    for lib, sec in LIBS:
        f = os.path.join(models, lib)
        if not os.path.isfile(f):
            raise common.BenchError(f"the kit's {f} is missing")
        lines.append(f".lib {f} {sec}")
    lines += [".temp 27", ".param vdd=1.2", ".param coil_q=11", ".param coil_lscale=1.0"]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def cell_netlist(path):
    """This tree's netlists of the DCO's cells, one file: the core's extraction, the others'
    schematics."""
    parts = []
    for cell in CELLS:
        if cell == "dco_core":
            f = os.path.join(common.ROOT, "build", "extracted_m", f"{cell}.spice")
            how = "run make extract"
        else:
            f = os.path.join(common.ROOT, "build", "netlist", f"{cell}.spice")
            how = "run make netlist"
        if not os.path.isfile(f):
            raise common.BenchError(f"{f} is missing: {how}")
        text = open(f).read()
        if not re.search(r"^\.subckt\s+%s\s" % cell, text, re.M):
            raise common.BenchError(f"{f}: no .subckt {cell} line")
        print(f"model_quick: {cell} from {os.path.relpath(f, common.ROOT)}")
        parts.append(text)
    with open(path, "w") as fh:
        fh.write("\n".join(parts))


def read_params(path):
    """'name value' lines of a pll_analog parameter file; a missing or garbled file fails."""
    if not os.path.isfile(path):
        raise common.BenchError(f"{path} is missing")
    p = {}
    for ln, line in enumerate(open(path), 1):
        s = line.split("#", 1)[0].split()
        if not s:
            continue
        if len(s) != 2:
            raise common.BenchError(f"{path}:{ln}: not 'name value'")
        try:
            p[s[0]] = float(s[1])
        except ValueError:
            raise common.BenchError(f"{path}:{ln}: {s[1]} is not a number")
    for k in ("f_ref_hz", "pd_tie_ps", "div_restart_cycles", "nl_0", f"nl_{NB - 1}"):
        if k not in p:
            raise common.BenchError(f"{path}: no {k}")
    return p


def bit_x(f0, fbit, kappa):
    """Each bit's capacitance x_k (of the tank's at code 0) from its measured band: the root of
    x + kappa x^2 = u_k, u_k = (f0 / f_k)^2 - 1."""
    out = []
    for f in fbit:
        u = (f0 / f) ** 2 - 1.0
        disc = 1.0 + 4.0 * kappa * u
        if not disc > 0:
            raise common.BenchError(f"bank bow {kappa:.4g}: no capacitance for a bit of u = {u:.4g}")
        out.append(2.0 * u / (1.0 + math.sqrt(disc)))
    return out


def f_code(f0, xs, kappa, c):
    """The band frequency of code c at fine 32: 1/f^2 = (1 + X + kappa X^2) / f0^2."""
    x = sum(v for k, v in enumerate(xs) if (c >> k) & 1)
    return f0 / math.sqrt(1.0 + x + kappa * x * x)


def fit_kappa(f0, fbit, code, f_meas):
    """The bank's bow kappa that puts code `code` (more than one bit) at its measured frequency:
    bisection, f(code) falls as kappa rises."""
    if bin(code).count("1") < 2:
        raise common.BenchError(f"code {code}: one bit alone cannot give the bank's bow")
    def err(k):
        return f_code(f0, bit_x(f0, fbit, k), k, code) - f_meas
    lo, hi = -1.0, 1.0
    if not (err(lo) > 0 > err(hi)):
        raise common.BenchError(f"code {code} at {f_meas / 1e9:.6f} GHz lies outside the bows "
                                f"{lo:g} to {hi:g}")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if err(mid) > 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def band_table(f0, fbit, kf_at, f_at, kappa=0.0):
    """f32 and kf of every code from code 0's frequency, the single bits', the bank's bow kappa
    and one fine gain."""
    xs = bit_x(f0, fbit, kappa)
    f32, kf = [], []
    for c in range(NB):
        f = f_code(f0, xs, kappa, c)
        f32.append(f)
        kf.append(kf_at * (f / f_at) ** 3)
    return f32, kf


def bank_check(f0, fbit, f_fit, f127):
    """kappa from code FIT_CODE, then code 127 from the table against its measurement: (kappa,
    table's f(127) - measured (Hz), mean coarse step (Hz), within one step)."""
    kappa = fit_kappa(f0, fbit, FIT_CODE, f_fit)
    sup = f_code(f0, bit_x(f0, fbit, kappa), kappa, NB - 1) - f127
    lsb = (f0 - f127) / (NB - 1)
    return kappa, sup, lsb, abs(sup) <= lsb


def measure(c, wd):
    """The DCO's band frequencies (Hz, unwarped) of code 0, each bit, FIT_CODE and 127 at fine 32,
    and the fine gain (Hz a unit) at FINE_AT: two transients at once."""
    h, st, meas = dco_tune.H_TUNE, dco_tune.settle_times(c), dco_tune.MEAS_TUNE
    runs = {"bits_lo": [(b, 32, 0.0) for b in (0, 1, 2, 4, 8, 127)],
            "bits_hi": [(b, 32, 0.0) for b in (16, 32, FIT_CODE, 64)] + [(FINE_AT, 0, 0.0), (FINE_AT, 63, 0.0)]}
    res = dco_tune._run_all(c, wd, runs, h, st, meas)
    f = {}
    for segs in res.values():
        for s in segs:
            f[(s["coarse"], s["fine"])] = dco_tune._unwarp(s["f"], h)
    return f


def cold_starts(p, kf, wd):
    """The model's cold start at each target on parameter dict p: (worst us, assert failures,
    per-target list)."""
    pfile = os.path.join(wd, "params.txt")
    run_model.write_params(pfile, p, ["pll_analog parameters of tb/model_quick.py: band table and "
                                      "fine gain from this run's transients at typ, the rest from "
                                      "model/params/typ.txt"])
    vvp = run_model.compile_top(wd, "pll_model")
    g = loop_gains.gains_for(kf)
    win_long = 2048
    kf_inv = round(256 * 4.0 / (win_long / 125e6) / kf)
    base = [f"params={pfile}", f"beta_acq={g['beta_acq']}", f"alpha_acq={g['alpha_acq']}",
            f"beta_trk={g['beta_trk']}", f"alpha_trk={g['alpha_trk']}", f"gear_rev={g['gear_rev']}",
            f"kf_inv={kf_inv}", f"win_long={win_long}", "scen=cold", f"tmax_us={TMAX_US}"]
    items = [(i, ft) for i, ft in enumerate(TARGETS)]

    def one(item):
        i, ft = item
        args = base + [f"fref={ft / 32:.6f}", f"div_phase0={4 * ((i * 0.6180339887) % 1.0) * 8:.6f}", f"seed={300 + i}"]
        try:
            out = run_model.run_vvp(vvp, wd, args, f"cold{i}.log")
        except run_model.ModelError as e:
            raise common.BenchError(f"model cold start at {ft / 1e9:.3f} GHz: {e}")
        figs = {m.group(1): float(m.group(2))
                for m in re.finditer(r"^([a-z_0-9]+) ([-+0-9.eE]+)$", out, re.M)}
        if "assert_failures" not in figs:
            raise common.BenchError(f"model cold start at {ft / 1e9:.3f} GHz: no assert_failures line")
        return ft, figs.get("cold_start_us", TMAX_US + 20.0), int(figs["assert_failures"])
    res = common.parallel(one, items)
    return max(r[1] for r in res), sum(r[2] for r in res), res


def main():
    t0 = os.times()
    wd = os.path.join(common.ROOT, "build", "model_quick")
    if os.path.isdir(wd):
        shutil.rmtree(wd)
    os.makedirs(wd)
    if not os.path.isfile(common.SPICEINIT):
        raise common.BenchError(f"the kit's .spiceinit is missing at {common.SPICEINIT}")
    shutil.copy(common.SPICEINIT, os.path.join(wd, ".spiceinit"))
    c = dict(TYP, header=os.path.join(wd, "header.spice"), netlist=os.path.join(wd, "cells.spice"), dir=wd)
    kit_header(c["header"])
    cell_netlist(c["netlist"])
    base = read_params(os.path.join(common.ROOT, "model", "params", "typ.txt"))

    f = measure(c, wd)
    f0, fbit = f[(0, 32)], [f[(b, 32)] for b in BITS]
    kf = (f[(FINE_AT, 63)] - f[(FINE_AT, 0)]) / 63
    print(f"band 0: {f0 / 1e9:.6f} GHz at fine 32")
    for b, fb in zip(BITS, fbit):
        print(f"band {b:3d}: {fb / 1e9:.6f} GHz, bit weight {(f0 - fb) / 1e6:8.3f} MHz "
              f"({(f0 - fb) / b / 1e6:.3f} MHz a unit)")
    kappa, sup, lsb, sup_ok = bank_check(f0, fbit, f[(FIT_CODE, 32)], f[(NB - 1, 32)])
    f32, kfs = band_table(f0, fbit, kf, f[(FINE_AT, 32)], kappa)
    plain = f_code(f0, bit_x(f0, fbit, 0.0), 0.0, NB - 1)
    print(f"band {FIT_CODE}: {f[(FIT_CODE, 32)] / 1e9:.6f} GHz measured: the bank's bow kappa {kappa:.5f}")
    print(f"band 127: {f[(NB - 1, 32)] / 1e9:.6f} GHz measured, {f32[NB - 1] / 1e9:.6f} GHz from the "
          f"bits and the bow ({plain / 1e9:.6f} GHz from the bits alone)")
    print(f"fine gain at band {FINE_AT}: {kf / 1e3:.2f} kHz a unit")
    if not kf > 0:
        raise common.BenchError(f"fine gain {kf / 1e3:.2f} kHz a unit at band {FINE_AT}: not positive")
    for ft in TARGETS:
        cover = [cc for cc in range(NB) if f32[cc] - 32 * kfs[cc] <= ft <= f32[cc] + 31 * kfs[cc]]
        print(f"target {ft / 1e9:.3f} GHz: bands of the table that contain it: "
              f"{' '.join(map(str, cover)) if cover else 'none'}")

    p = dict(base)
    for cc in range(NB):
        p[f"f32_{cc}"] = f32[cc]
        p[f"kf_{cc}"] = kfs[cc]
    worst, fails, per = cold_starts(p, kf, wd)
    for ft, us, nf in per:
        print(f"cold start at {ft / 1e9:.3f} GHz: {us:.2f} us, {nf} assertion failures")
    t1 = os.times()
    cpu = (t1.children_user + t1.children_system + t1.user + t1.system
           - t0.children_user - t0.children_system - t0.user - t0.system) / 60.0
    common.emit({"bank_superposition_khz": sup / 1e3, "bank_kappa": kappa, "fine_gain_khz": kf / 1e3,
                 "cold_start_us": worst, "model_assert_failures": float(fails),
                 "model_quick_cpu_min": cpu})
    why = []
    if fails:
        why.append(f"{fails} model assertions failed")
    if worst > COLD_MAX:
        why.append(f"cold start {worst:.1f} us > {COLD_MAX:.0f} us")
    if not sup_ok:
        why.append(f"code 127 off its bits by {sup / 1e6:.2f} MHz, over the mean coarse step "
                   f"{lsb / 1e6:.2f} MHz")
    print("model_quick: " + (f"FAILED ({'; '.join(why)})" if why else "passed"))
    return 1 if why else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (common.BenchError, run_model.ModelError) as e:
        print(f"model_quick: error: {e}")
        sys.exit(1)
