"""Tests of the real-number model's own measurements: the band table and temperature fit
(model/fit_params.py), the cold-start sweep, limit cycle and handover extraction
(tb/model_part.py), and the loop bench's step through the model (model/run_model.py).
Inputs are made here from known formulas (in a temporary folder)."""
import csv
import math
import os
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import common  # noqa: E402
import fit_params as fp  # noqa: E402
import model_part as mp  # noqa: E402
import run_model as rm  # noqa: E402


def raises(fn, exc=Exception):
    try:
        fn()
    except exc:
        return
    raise AssertionError(f"{fn} did not raise")


def close(a, b, tol, what):
    assert abs(a - b) <= tol, f"{what}: {a} against {b} (tolerance {tol})"


# ---------------------------------------------------------------- temperature slope fit
def _quad(t, f0=4.0e9, t0=27.0, a=25e-6, b=-8e-8):
    d = t - t0
    return f0 * (1 + a * d + b * d * d)


def case_temp_fit_known_quadratic():
    pts = [(t, _quad(t)) for t in (-40.0, 27.0, 110.0)]
    a, b = fp.temp_fit(pts, 27.0)
    close(a, 25e-6, 1e-12, "tc1")
    close(b, -8e-8, 1e-14, "tc2")


def case_temp_fit_order_and_reference():
    # the points in another order, and the reference at a corner temperature (110 C): the slope
    # there is a + 2 b (110 - 27), relative to f(110)
    pts = [(t, _quad(t)) for t in (110.0, -40.0, 27.0)]
    a, b = fp.temp_fit(pts, 110.0)
    f110 = _quad(110.0)
    close(a, 4.0e9 * (25e-6 + 2 * -8e-8 * 83.0) / f110, 1e-12, "tc1 at 110 C")
    close(b, 4.0e9 * -8e-8 / f110, 1e-14, "tc2 at 110 C")
    # a falling slope keeps its sign
    a2, _ = fp.temp_fit([(t, _quad(t, a=-30e-6, b=0.0)) for t in (27.0, 110.0, -40.0)], 27.0)
    close(a2, -30e-6, 1e-12, "falling tc1")


def case_temp_fit_bad_points():
    raises(lambda: fp.temp_fit([(27.0, 4e9), (27.0, 4e9), (110.0, 4.1e9)], 27.0), fp.ParamError)
    raises(lambda: fp.temp_fit([(27.0, 4e9), (110.0, 4.1e9)], 27.0), fp.ParamError)


# ---------------------------------------------------------------- band table
def _dco_dir(nl_lo=0.3, nl_hi=0.1, kf0=110e3):
    """A dco_tune folder of a DCO that follows the model's equations: 1/f^2 linear in the code,
    kf ~ f^3, the fine step rising by nl across the codes."""
    d = tempfile.mkdtemp(prefix="model_case_")
    fa, fb = 4.20e9, 3.80e9
    ya, yb = 1 / fa ** 2, 1 / fb ** 2

    def f32(c):
        return 1 / math.sqrt(ya + (yb - ya) * c / 127)

    def kf(c):
        return kf0 * (f32(c) / 4e9) ** 3
    lob, hib = 40, 60

    def nl(c):                      # linear between the measured ends, held beyond (the model's)
        return nl_lo + (nl_hi - nl_lo) * min(1.0, max(0.0, (c - lob) / (hib - lob)))

    def S(n, c):
        m = n - 32
        return m + nl(c) * m * (m + 1) / 126
    with open(os.path.join(d, "locate.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["code", "f_fine32_hz", "amp_vpk_diff"])
        for c in list(range(0, 128, 16)) + [127]:
            w.writerow([c, f"{f32(c):.3f}", "1.0"])
    with open(os.path.join(d, "bands.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["code", "f_fine0_hz", "f_fine63_hz", "amp_fine0_vpk_diff", "idd_fine0_a", "vtail_fine0_v"])
        for c in range(lob - 1, hib + 2):
            w.writerow([c, f"{f32(c) + kf(c) * S(0, c):.3f}", f"{f32(c) + kf(c) * S(63, c):.3f}", 1, 1, 1])
    with open(os.path.join(d, "ends.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["code", "step_low_hz", "step_high_hz"])
        for c in (lob, hib):
            w.writerow([c, f"{kf(c) * (S(1, c) - S(0, c)):.4f}", f"{kf(c) * (S(63, c) - S(62, c)):.4f}"])
    return d, f32, kf, nl


def case_band_table_recovers_the_dco():
    d, f32, kf, nl = _dco_dir()
    try:
        tf32, tkf, tnl, meas = fp.band_table(d)
        for c in (39, 40, 50, 60, 61):            # measured bands
            close(tf32[c], f32(c), 2.0, f"f32 band {c}")
            close(tkf[c], kf(c), 0.05, f"kf band {c}")
        close(tnl[40], 0.3, 1e-4, "nl band 40")
        close(tnl[60], 0.1, 1e-4, "nl band 60")
        close(tnl[50], 0.2, 1e-4, "nl band 50 (between the ends)")
        close(tnl[61], 0.1, 1e-4, "nl held beyond the end")
        for c in (5, 20, 100, 127):               # interpolated in 1/f^2
            close(tf32[c], f32(c), 5.0, f"f32 band {c} (interpolated)")
            close(tkf[c], kf(c), 1.0, f"kf band {c} (scaled as f^3)")
        assert all(tf32[c] > tf32[c + 1] for c in range(127)), "f32 not falling with the code"
    finally:
        shutil.rmtree(d)


def case_band_table_garbled_and_missing():
    d, *_ = _dco_dir()
    try:
        os.remove(os.path.join(d, "ends.csv"))
        raises(lambda: fp.band_table(d), fp.ParamError)           # no ends.csv, no summary
        with open(os.path.join(d, "ends.csv"), "w") as fh:
            fh.write("code,step_low_hz,step_high_hz\n40,abc,1\n60,1,1\n")
        raises(lambda: fp.band_table(d), fp.ParamError)
        os.remove(os.path.join(d, "locate.csv"))
        raises(lambda: fp.band_table(d), fp.ParamError)
    finally:
        shutil.rmtree(d)


# ---------------------------------------------------------------- cold-start sweep
def case_sweep_targets():
    t = mp.sweep_targets(1.0e9, 1.0e9 + 120e3)
    assert [round(x - 1.0e9) for x in t] == [0, 50000, 100000, 120000], t
    t = mp.sweep_targets(1.0e9, 1.0e9 + 100e3)
    assert [round(x - 1.0e9) for x in t] == [0, 50000, 100000], t
    raises(lambda: mp.sweep_targets(1.0e9, 1.0e9), common.BenchError)
    raises(lambda: mp.sweep_targets(1.0e9, 0.9e9), common.BenchError)


def _bands(rows):
    d = tempfile.mkdtemp(prefix="model_pair_")
    with open(os.path.join(d, "bands.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["code", "f_fine0_hz", "f_fine63_hz"])
        for r in rows:
            w.writerow(r)
    return d


def case_worst_pair_both_orders():
    # bands falling with the code, each 6 MHz of range; overlaps 3, 1 and 2 MHz
    rows = [(10, 4.000e9, 4.006e9), (11, 3.997e9, 4.003e9), (12, 3.992e9, 3.998e9), (13, 3.988e9, 3.994e9)]
    d = _bands(rows)
    try:
        c, lo, hi = mp.worst_pair(d)
        assert c == 11, c
        close(lo, 3.997e9, 1.0, "overlap low")
        close(hi, 3.998e9, 1.0, "overlap high")
    finally:
        shutil.rmtree(d)
    rows2 = [(10, 4.000e9, 4.006e9), (11, 3.9985e9, 4.0045e9), (12, 3.993e9, 3.999e9), (13, 3.987e9, 3.9945e9)]
    d = _bands(list(reversed(rows2)))                # overlaps 4.5, 0.5, 1.5 MHz, rows in any order
    try:
        c, lo, hi = mp.worst_pair(d)
        assert c == 11, c
        close(hi - lo, 0.5e6, 1.0, "smallest overlap")
    finally:
        shutil.rmtree(d)


def case_parse_and_cold_time():
    f = mp.parse("cold_start_us 63.5\nlc_pkpk_ps 1.25\nassert_failures 0\n", "x")
    assert f["cold_start_us"] == 63.5 and f["assert_failures"] == 0, f
    raises(lambda: mp.parse("cold_start_us 63.5\n", "x"), common.BenchError)   # no count: fails
    # a run that never locked counts as its time limit, never as zero
    assert mp.cold_time({"assert_failures": 2}) > mp.TMAX_US
    assert mp.cold_time({"assert_failures": 0, "cold_start_us": 71.0}) == 71.0


# ---------------------------------------------------------------- limit cycle and handovers
def _row(n, state, err, tracking=0, running=1, coarse=50, code=32, lock=0, phase2=0):
    return dict(n=n, state=state, tracking=tracking, running=running, coarse=coarse, code=code,
                lock=lock, phase2=phase2, err=err)


def case_lc_pkpk_last_cycles():
    rows = [_row(k, 4, 200.0 - 10 * k) for k in range(20)]                 # the pull-in
    rows += [_row(20 + k, 4, 1.0 if k % 2 else -1.0) for k in range(40)]   # +-1 ps, 2 pk-pk
    rows += [_row(60 + k, 4, 0.0, tracking=1) for k in range(5)]           # the gear shifts
    pk, n = mp.lc_pkpk(rows)
    close(pk, 2.0, 1e-9, "limit cycle")
    assert n == 32, n
    # a 4 ps swing inside the last 32 is seen; one before them is not
    rows[50]["err"] = 3.0
    close(mp.lc_pkpk(rows)[0], 4.0, 1e-9, "swing inside the window")
    rows[50]["err"] = 1.0
    rows[25]["err"] = 3.0
    close(mp.lc_pkpk(rows)[0], 2.0, 1e-9, "swing before the window")
    assert mp.lc_pkpk([_row(0, 5, 1.0)]) == (0.0, 0)


def case_handover_hits():
    rows = [_row(k, 5, 1.0, coarse=50) for k in range(100)]
    rows += [_row(100 + k, 5, 4.0 if k < 10 else 1.0, coarse=51) for k in range(300)]
    hits = mp.handover_hits(rows)
    assert len(hits) == 1, hits
    close(hits[0], 3.0, 1e-9, "a +3 ps hit")
    for r in rows[101:111]:
        r["err"] = -1.5                                  # the other sign
    close(mp.handover_hits(rows)[0], 2.5, 1e-9, "a -2.5 ps hit")
    early = [_row(k, 5, 0.0, coarse=50 if k < 30 else 51) for k in range(200)]
    assert mp.handover_hits(early) == [], "a handover with fewer than 64 cycles behind it counted"
    acq = [_row(k, 4, 0.0, coarse=50 if k < 100 else 51) for k in range(200)]
    assert mp.handover_hits(acq) == [], "a band change outside TRACK counted"


def case_read_dump_garbled():
    d = tempfile.mkdtemp(prefix="model_dump_")
    try:
        p = os.path.join(d, "x.dump")
        raises(lambda: mp.read_dump(p), common.BenchError)              # missing
        open(p, "w").close()
        raises(lambda: mp.read_dump(p), common.BenchError)              # empty
        with open(p, "w") as fh:
            fh.write("1 4 0 1 50 32 0 0 1.5\n2 4 0 1 50 32 0\n")
        raises(lambda: mp.read_dump(p), common.BenchError)              # short line
        with open(p, "w") as fh:
            fh.write("1 4 0 1 50 32 0 0 nan\n")
        raises(lambda: mp.read_dump(p), common.BenchError)              # not a number
        with open(p, "w") as fh:
            fh.write("1 4 0 1 50 32 0 0 1.5\n")
        assert mp.read_dump(p)[0]["err"] == 1.5
    finally:
        shutil.rmtree(d)


# ---------------------------------------------------------------- the loop bench's step
def _step(init, resid=0.0, logic="pll_ctrl"):
    kf = 105e3
    q = dict(coarse=56, fine=31, f_preset_hz=4.0e9 + resid * kf, kf_raw_hz=kf, kc_hz=-3.1e6,
             tie_ps=0.0, f_ref=125e6, temp=27.0, init_err_ps=init, n_cycles=8,
             gains=dict(beta_acq=3, alpha_acq=24, beta_trk=1, alpha_trk=8, gear_rev=8), logic=logic)
    d = tempfile.mkdtemp(prefix="model_step_")
    try:
        return rm.run_step(q, d)
    finally:
        shutil.rmtree(d)


def case_step_first_cycles():
    # on frequency at the presets: the code moves by beta_acq = 3 at REF fall 0 (4 ns after the
    # first decision), so the error falls by 3 kf 4 ns / f0 = 0.315 ps, then 0.63 ps a cycle
    r = _step(20.0)
    assert r["code"][:3] == [31, 34, 34], r["code"]
    close(r["err_ps"][0], 20.0, 1e-3, "cycle 0")
    close(r["err_ps"][1], 20.0 - 0.315, 2e-3, "cycle 1")
    close(r["err_ps"][2] - r["err_ps"][1], -0.63, 2e-3, "cycle 2 step")
    r = _step(-20.0)
    assert r["code"][:2] == [31, 28], r["code"]
    close(r["err_ps"][1], -20.0 + 0.315, 2e-3, "cycle 1, negative step")
    # a residual of +1 unit (DCO fast at the presets): the whole 8 ns run 1 unit faster, 0.21 ps
    r = _step(20.0, resid=1.0)
    close(r["err_ps"][1], 20.0 - 0.315 - 0.21, 2e-3, "cycle 1 with a residual")


def case_step_other_logic_refused():
    # the model runs the product top only: a loop run that names another logic is refused
    raises(lambda: _step(20.0, logic="ctrl_cosim"), rm.ModelError)
    raises(lambda: _step(20.0, logic="other"), rm.ModelError)


def case_step_params_missing():
    raises(lambda: rm.step_params(dict(coarse=1, fine=2)), rm.ModelError)
    p = rm.step_params(dict(coarse=56, fine=40, f_preset_hz=4.0e9, kf_raw_hz=100e3, kc_hz=-3e6, tie_ps=1.0))
    close(p["f32_56"], 4.0e9 - 8 * 100e3, 1e-3, "f32 at the preset band")
    close(p["f32_57"] - p["f32_56"], -3e6, 1e-3, "coarse step")
