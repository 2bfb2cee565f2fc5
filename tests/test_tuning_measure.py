"""Measurements of the DCO tuning part (tb/dco_tune.py), each on a signal or a band table with a
known answer: crossing interpolation by the cubic through four samples, window frequency, the
tabulation, the band nearest 4.0 GHz and the fine code's sign, coverage around 4.0 GHz, band
overlap and coarse step over the bands in use, mean and local fine steps, fine_over_coarse.
Band tables: tests/cases/tuning/*.csv, each with its known answers on "# expect" lines."""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import common  # noqa: E402
import dco_tune as dt  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import raises, close  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "tuning")
H = dt.H                          # the bench's own fixed step, 2.5 ps


def load(name):
    """A band table as the bands sweep would have measured it: one segment dict a band and fine
    end (fine 0 and 63; an empty cell gives no segment), and the table's expected answers."""
    path = os.path.join(CASES, name)
    segs, expect, header = [], {}, None
    for line in open(path):
        line = line.strip()
        if line.startswith("# expect"):
            k, v = line[len("# expect"):].split("=")
            expect[k.strip()] = [float(x) for x in v.split()]
            continue
        if not line or line.startswith("#"):
            continue
        cells = [x.strip() for x in line.split(",")]
        if header is None:
            header = cells
            assert header[:3] == ["code", "f_fine0_hz", "f_fine63_hz"], f"{name}: header {header}"
            continue
        code = int(cells[0])
        for fine, col in ((0, 1), (dt.NFINE - 1, 2)):
            if cells[col] != "":
                # amplitude, current and tail voltage mark the segment they came from
                segs.append(dict(coarse=code, fine=fine, f=float(cells[col]), amp=0.5 + fine / 100,
                                 idd=1e-3 * (1 + fine), vtail=0.4 + code / 1000 + fine / 1e4))
    assert header is not None and segs, f"{name}: no table"
    return segs, expect


def chain(name):
    """The band-table measurements composed as run() composes them."""
    segs, ex = load(name)
    rows, inuse = dt._tabulate(segs)
    mid, sign = dt._mid_band(rows)
    cover = dt._coverage(rows, mid)
    overlaps, csteps = dt._adjacent(rows, inuse)
    means, ranges = dt._fine_steps(inuse, sign)
    return dict(rows=rows, inuse=inuse, mid=mid, sign=sign, cover=cover, overlaps=overlaps,
                csteps=csteps, means=means, ranges=ranges), ex


def check_table(name):
    r, ex = chain(name)
    codes = [b["code"] for b in r["inuse"]]
    assert codes == list(range(int(ex["inuse"][0]), int(ex["inuse"][1]) + 1)), f"{name}: in use {codes}"
    assert r["mid"]["code"] == int(ex["mid"][0]), f"{name}: band nearest 4.0 GHz {r['mid']['code']}"
    assert r["sign"] == ex["sign"][0], f"{name}: sign {r['sign']}"
    close(r["cover"][0], ex["cover_low_hz"][0], 1.0, f"{name} cover_low")
    close(r["cover"][1], ex["cover_high_hz"][0], 1.0, f"{name} cover_high")
    close(min(r["overlaps"]), ex["overlap_min_hz"][0], 1.0, f"{name} smallest overlap")
    if "cstep_max_hz" in ex:
        close(max(r["csteps"]), ex["cstep_max_hz"][0], 1.0, f"{name} largest coarse step")
        close(min(r["ranges"]), ex["range_min_hz"][0], 1.0, f"{name} smallest fine range")
        close(min(r["means"]), ex["step_min_hz"][0], 0.01, f"{name} smallest mean step")
        close(max(r["means"]), ex["step_max_hz"][0], 0.01, f"{name} largest mean step")
        close(dt._fine_over_coarse(r["ranges"], r["csteps"]), ex["fine_over_coarse"][0], 1e-8,
              f"{name} fine_over_coarse")
    return r


# ---- crossings: the cubic through four samples --------------------------------------------

def _roots(fn, t, rising=True):
    """Exact crossings of an analytic fn between the samples t, by bisection to 1e-22 s."""
    v = fn(t)
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0] if rising else np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    lo, hi = t[i].copy(), t[i + 1].copy()
    for _ in range(80):
        m = 0.5 * (lo + hi)
        up = fn(m) >= 0 if rising else fn(m) < 0
        lo, hi = np.where(up, lo, m), np.where(up, m, hi)
    return 0.5 * (lo + hi)


def case_crossings_sinusoid_known_phase():
    # 4.0137 GHz, phase 1.1 rad, 2.5 ps step: rising zeros at t = (k - 1.1/2pi) / f
    f, ph = 4.0137e9, 1.1
    t = np.arange(0, 3e-9, H)
    tc = dt._crossings(t, np.sin(2 * np.pi * f * t + ph))
    want = (np.arange(20) - ph / (2 * np.pi)) / f
    want = want[(want > t[1]) & (want <= t[-2])]      # none between the first or last two samples
    assert len(want) == 12
    assert len(tc) == len(want), f"{len(tc)} rising crossings in 3 ns, expected {len(want)}"
    err = np.max(np.abs(tc - want))
    assert err < 2e-17, f"cubic crossings off by {err:.3g} s"


def case_crossings_cubic_beats_linear():
    # a tank voltage with a second harmonic and an offset: its zeros are not inflection points,
    # so a straight line through two samples errs by 4e-16 s at 100 steps a cycle (0.1 kHz on a
    # 1.2 ns window); the cubic must do 50 times better (it does 1e-18 s)
    f = 4.0e9

    def v(t):
        w = 2 * np.pi * f * t
        return np.sin(w) + 0.3 * np.sin(2 * w + 0.7) + 0.2

    t = np.arange(0, 2.5e-9, H)
    want = _roots(v, t)
    y = v(t)
    tc = dt._crossings(t, y)
    assert len(tc) == len(want) - (1 if want[0] < t[1] else 0), "crossing count"
    want = want[-len(tc):]
    err = np.max(np.abs(tc - want))
    i = np.searchsorted(t, want) - 1
    lin = t[i] - y[i] * H / (y[i + 1] - y[i])
    elin = np.max(np.abs(lin - want))
    assert elin > 1e-16, f"the linear error {elin:.3g} s is too small for this signal to tell them apart"
    assert err < elin / 50, f"cubic crossings off by {err:.3g} s, linear {elin:.3g} s"


def case_crossings_rising_only_and_sign():
    # rising crossings only: those of -v are v's falling ones, half a period away
    f, ph = 4.2e9, 0.3
    t = np.arange(0, 2e-9, H)

    def v(t):
        return np.sin(2 * np.pi * f * t + ph) + 0.25 * np.cos(4 * np.pi * f * t)

    up = dt._crossings(t, v(t))
    down = dt._crossings(t, -v(t))
    want_up, want_down = _roots(v, t), _roots(v, t, rising=False)
    assert np.max(np.abs(up - want_up[-len(up):])) < 1e-16, "rising crossings"
    assert np.max(np.abs(down - want_down[-len(down):])) < 1e-16, "crossings of -v are v's falling ones"
    assert abs(len(up) - 2e-9 * f) <= 1, f"{len(up)} crossings in 2 ns of {f/1e9} GHz"


def case_crossings_sample_on_zero_and_ends():
    # a sample exactly at zero is the crossing; none between the first two or last two samples
    t = np.arange(10) * H
    v = np.array([-1.0, -0.5, 0.0, 0.5, 1.0, 0.5, -0.5, -1.0, -0.5, 0.5])
    tc = dt._crossings(t, v)
    assert len(tc) == 1, f"{len(tc)} crossings; expected only the one at sample 2"
    close(tc[0], 2 * H, 1e-20, "crossing on a zero sample")


# ---- window: frequency, amplitude, current and tail voltage of a segment ----------------

def _segment(f, amp=0.7, h=H, span=3e-9, ph=0.4):
    t = np.arange(0, span, h)
    w = 2 * np.pi * f * t
    vd = amp * np.sin(w + ph)
    idd = 2.5e-3 + 0.8e-3 * np.sin(2 * w + 1.0)       # mean 2.5 mA, ripple at 2 f0
    vt = 0.45 + 0.05 * np.cos(2 * w)                   # mean 0.45 V
    return t, vd, vt, idd


def case_window_frequency_amp_current():
    f = 3.9876e9
    t, vd, vt, idd = _segment(f)
    tc = dt._crossings(t, vd)
    w = dt._window(t, vd, vt, idd, tc, 1.0e-9, 1.0e-9 + dt.MEAS, "test")
    close(w["f"], f, 1e-6 * f, "window frequency")
    close(w["amp"], 0.7, 0.7 * 1e-3, "peak amplitude")
    # the mean runs from the first sample after the first crossing to the last before the last
    # one: within a step of whole cycles, so the 0.8 mA ripple leaves < 1e-3 of the mean
    close(w["idd"], 2.5e-3, 2.5e-3 * 1e-3, "mean supply current over whole cycles")
    close(w["vtail"], 0.45, 0.45 * 1e-3, "mean tail voltage over whole cycles")
    close(w["steps"], 1 / (f * H), 2.0, "steps a cycle")


def case_window_two_frequencies_both_orders():
    # two windows of one record, the higher frequency first and then second: each reads its own
    f1, f2 = 4.05e9, 3.95e9
    for fa, fb in ((f1, f2), (f2, f1)):
        t = np.arange(0, 6e-9, H)
        ph = np.where(t < 3e-9, 2 * np.pi * fa * t, 2 * np.pi * fa * 3e-9 + 2 * np.pi * fb * (t - 3e-9))
        vd = np.sin(ph + 0.2)
        z = np.zeros_like(t)
        tc = dt._crossings(t, vd)
        wa = dt._window(t, vd, z, z, tc, 0.5e-9, 0.5e-9 + dt.MEAS, "a")
        wb = dt._window(t, vd, z, z, tc, 3.5e-9, 3.5e-9 + dt.MEAS, "b")
        close(wa["f"], fa, 1e-6 * fa, "first window")
        close(wb["f"], fb, 1e-6 * fb, "second window")


def case_window_too_few_cycles_or_steps_fails():
    f = 4.0e9
    t, vd, vt, idd = _segment(f)
    tc = dt._crossings(t, vd)
    msg = raises(common.BenchError, dt._window, t, vd, vt, idd, tc, 1e-9, 1.6e-9, "short")
    assert "cycles" in msg, msg
    # 4 ps a step is 62 a cycle at 4 GHz, under MIN_STEPS = 80
    t, vd, vt, idd = _segment(f, h=4e-12)
    tc = dt._crossings(t, vd)
    msg = raises(common.BenchError, dt._window, t, vd, vt, idd, tc, 1e-9, 1e-9 + dt.MEAS, "coarse")
    assert "steps a cycle" in msg, msg
    # no oscillation at all
    z = np.zeros_like(t) - 0.1
    raises(common.BenchError, dt._window, t, z, z, z, dt._crossings(t, z), 1e-9, 2.2e-9, "dead")


def case_window_garbled_samples_fail():
    # a sample that is not a number inside the window (a dropped crossing would read 20 % low)
    t, vd, vt, idd = _segment(4.0e9)
    vd = vd.copy()
    vd[np.searchsorted(t, 1.5e-9)] = np.nan
    tc = dt._crossings(t, vd)
    raises(common.BenchError, dt._window, t, vd, vt, idd, tc, 1e-9, 1e-9 + dt.MEAS, "nan")


# ---- tabulation ----------------------------------------------------------------------------

def case_tabulate_rows_from_fine0_and_order():
    segs, _ = load("bands_a.csv")
    rows, inuse = dt._tabulate(list(reversed(segs)))       # any order of segments
    assert [r["code"] for r in rows] == list(range(40, 50)), "rows in rising code"
    r44 = [r for r in rows if r["code"] == 44][0]
    close(r44["f0"], 4008e6, 0, "band 44 fine 0")
    close(r44["f63"], 4058e6, 0, "band 44 fine 63")
    close(r44["lo"], 4008e6, 0, "band 44 lo")
    close(r44["hi"], 4058e6, 0, "band 44 hi")
    # amplitude, current and tail voltage are the fine-0 segment's
    close(r44["amp"], 0.5, 1e-12, "amplitude from fine 0")
    close(r44["idd"], 1e-3, 1e-15, "current from fine 0")
    close(r44["vtail"], 0.444, 1e-12, "tail voltage from fine 0")
    segs, _ = load("bands_b.csv")                           # negative gain: lo and hi swap
    rows, _ = dt._tabulate(segs)
    r44 = [r for r in rows if r["code"] == 44][0]
    assert (r44["lo"], r44["hi"]) == (3984e6, 4038e6), f"band 44 of B: {r44['lo']}, {r44['hi']}"


def case_tabulate_inuse_edges():
    segs, ex = load("inuse_edges.csv")
    _, inuse = dt._tabulate(segs)
    assert [r["code"] for r in inuse] == [11, 12, 13, 14], [r["code"] for r in inuse]


def case_tabulate_garbled_fails():
    for name in ("garbled_missing.csv", "garbled_nan.csv"):
        segs, _ = load(name)
        raises(common.BenchError, dt._tabulate, segs)
    # no band reaches into 3.9-4.1 GHz
    segs, _ = load("bands_a.csv")
    for s in segs:
        s["f"] += 600e6
    raises(common.BenchError, dt._tabulate, segs)
    # a missing table is an error, not an empty one
    raises(OSError, load, "no_such_table.csv")


# ---- band nearest 4.0 GHz, coverage, overlap, coarse step, fine steps ----------------------

def case_tables_known_answers_both_orders():
    # A: worst overlap at the first pair, largest coarse step at the last, smallest range first;
    # B: the same reflected, so each worst sits at the other end, with a negative fine gain
    a = check_table("bands_a.csv")
    b = check_table("bands_b.csv")
    assert a["overlaps"] == [6e6, 11e6, 8e6, 8e6, 9e6], a["overlaps"]
    assert b["overlaps"] == [9e6, 8e6, 8e6, 11e6, 6e6], b["overlaps"]
    assert a["csteps"] == [36.5e6, 35.5e6, 44e6, 43.5e6, 45.5e6], a["csteps"]
    assert b["csteps"] == [45.5e6, 43.5e6, 44e6, 35.5e6, 36.5e6], b["csteps"]
    assert all(m > 0 for m in a["means"] + b["means"]), "mean steps signed by the fine gain"


def case_coverage_gap_breaks_it():
    # a gap below 4.0 GHz ends the coverage's low side, one above ends its high side
    lo = check_table("gap_low.csv")
    hi = check_table("gap_high.csv")
    assert lo["cover"][0] > dt.F_LO and hi["cover"][1] < dt.F_HI


def case_coverage_starts_at_mid_band():
    # two components: the one holding the band nearest 4.0 GHz counts, not the wider one
    rows = [dict(lo=3.80e9, hi=3.95e9), dict(lo=3.94e9, hi=3.97e9),      # wide, below 4.0
            dict(lo=3.99e9, hi=4.02e9), dict(lo=4.015e9, hi=4.03e9)]    # holds 4.0 GHz
    assert dt._coverage(rows, rows[2]) == (3.99e9, 4.03e9)
    assert dt._coverage(rows, rows[0]) == (3.80e9, 3.97e9)


def case_mid_band_nearest_both_orders():
    mk = lambda c, a, b: dict(code=c, f0=a, f63=b, lo=min(a, b), hi=max(a, b))   # noqa: E731
    # midpoints 4.010 (code 5) and 3.988 (code 6): 5 is nearer; then 4.012 and 3.990: 6 is
    rows = [mk(5, 3.990e9, 4.030e9), mk(6, 3.968e9, 4.008e9)]
    assert dt._mid_band(rows)[0]["code"] == 5
    rows = [mk(5, 3.992e9, 4.032e9), mk(6, 3.970e9, 4.010e9)]
    assert dt._mid_band(rows)[0]["code"] == 6
    assert dt._mid_band(rows)[1] == 1.0
    rows = [mk(5, 4.032e9, 3.992e9), mk(6, 4.010e9, 3.970e9)]
    assert dt._mid_band(rows)[1] == -1.0


def case_adjacent_needs_two_bands_in_use():
    segs, _ = load("bands_a.csv")
    rows, inuse = dt._tabulate(segs)
    raises(common.BenchError, dt._adjacent, rows, inuse[2:3])
    # bands in use that are not adjacent in code give no pair either
    raises(common.BenchError, dt._adjacent, rows, [inuse[0], inuse[2]])


def case_fine_steps_and_fine_over_coarse_known():
    # one band 6.3 MHz over 63 units = 100 kHz a unit; another 7.56 MHz = 120 kHz
    inuse = [dict(f0=4.0e9, f63=4.0063e9), dict(f0=3.9e9, f63=3.90756e9)]
    means, ranges = dt._fine_steps(inuse, 1.0)
    close(means[0], 100e3, 1e-3, "mean step, band 1")
    close(means[1], 120e3, 1e-3, "mean step, band 2")
    means, _ = dt._fine_steps(inuse, -1.0)
    assert means[0] < 0, "a step against the sign of the gain is negative"
    # smallest range over largest step, whichever end each sits at
    close(dt._fine_over_coarse([6.3e6, 7.56e6], [5e6, 4e6]), 6.3e6 / 5e6, 1e-12, "ratio")
    close(dt._fine_over_coarse([7.56e6, 6.3e6], [4e6, 5e6]), 6.3e6 / 5e6, 1e-12, "ratio, reversed")


def case_local_steps_cancel_drift():
    # A, B, A' at equal spacing with a 40 kHz a segment drift: f(B) - (f(A) + f(A'))/2 is the step
    steps = [101e3, 97e3, 123e3, 88e3]     # low band low end, low band high end, high band ...
    drift = 40e3
    for sign in (1.0, -1.0):
        e0, e63 = [], []
        for seq, (sa, sb), base in ((e0, (steps[0], steps[2]), 4.0e9), (e63, (steps[1], steps[3]), 4.1e9)):
            for j, s in enumerate((sa, sb)):
                f = base - j * 0.2e9
                k = 3 * j
                seq += [f + drift * k, f + sign * s + drift * (k + 1), f + drift * (k + 2)]
        e63.append(4.0e9)                  # the ends63 run's last segment: fine 32, not a step
        local = dt._local_steps(e0, e63, sign)
        for got, want in zip(local, steps):
            close(got, want, 1e-3, f"local step, sign {sign}")
    assert min(local) == 88e3 and max(local) == 123e3


def case_range_ends_from_locate_segments():
    # the locate plan: fine 32 of every band, band 0's fine 63 after it and band 127's fine 0
    assert dt._locate_segs(0) == [(0, 32, 0.0), (0, 63, 0.0)]
    assert dt._locate_segs(127) == [(127, 32, 0.0), (127, 0, 0.0)]
    assert dt._locate_segs(16) == [(16, 32, 0.0)]
    # segments in either order of the runs: the ends are picked by code and fine, not by place
    loc = [dict(coarse=0, fine=32, f=4.18e9), dict(coarse=0, fine=63, f=4.185e9),
           dict(coarse=64, fine=32, f=3.98e9), dict(coarse=127, fine=32, f=3.80e9),
           dict(coarse=127, fine=0, f=3.797e9)]
    for rows in (loc, loc[::-1]):
        top, bottom = dt._range_ends(rows)
        close(top, 4.185e9, 0, "range top: band 0 at fine 63")
        close(bottom, 3.797e9, 0, "range bottom: band 127 at fine 0")
    # an end missing, listed twice, or not a number fails
    raises(common.BenchError, dt._range_ends, loc[:4])
    raises(common.BenchError, dt._range_ends, loc + [dict(coarse=0, fine=63, f=4.19e9)])
    raises(common.BenchError, dt._range_ends, loc[:1] + [dict(coarse=0, fine=63, f=float("nan"))] + loc[2:])


def case_min_steps_at_each_step():
    """Each window's least steps a cycle: 80 at 2.5 ps (a 5 GHz cycle), and never under the tool
    notes' 50 for frequency: 50 at 4 ps and at the sweeps' 4.5 ps (a 5 GHz cycle would be 44)."""
    assert dt._min_steps(dt.H) == 80
    assert dt._min_steps(dt.H_TUNE) == 50
    assert dt._min_steps(dt.H_SWEEP) == 50
    assert dt._min_steps(6e-12) == 50


def case_predict_bands():
    """The bands to measure: fine 32 within 1.2 times the larger locate half range (band 0's
    upper half 6 MHz here, so 7.2 MHz) of 3.9-4.1 GHz, one band beyond each side.  A linear bank of
    2 MHz a band from 4.2 GHz: 3.8928 to 4.1072 GHz are bands 47 to 153, so 46 to 127."""
    codes = np.array(list(range(0, 128, 16)) + [127])
    freqs = 4.2e9 - 2e6 * codes
    lo, hi = dt._predict(codes, freqs, 4.2e9 + 6e6, freqs[-1] - 2e6)
    assert (lo, hi) == (46, 127), (lo, hi)
    # band 127's lower half larger (10 MHz): it sets the range, 3.888 to 4.112 GHz: bands 44 to
    # 156, so 43..127
    lo, hi = dt._predict(codes, freqs, 4.2e9 + 1e6, freqs[-1] - 1e7)
    assert (lo, hi) == (43, 127), (lo, hi)
    # no band near: fails
    raises(common.BenchError, dt._predict, codes, freqs + 1e9, 5.2e9 + 6e6, freqs[-1] + 1e9 - 2e6)


def case_sweep_steps_find_the_bulge():
    """The sweep's steps: 130 kHz a unit at both ends, 160 kHz from step 30 -> 31 to 39 -> 40 (a
    plateau of 10), so the largest 5-unit mean is 160 kHz at codes 30 to 35, where the band's mean
    step (range / 63) is only about 134.8 kHz; the single steps' scatter (+-3 kHz, alternating)
    leaves the 5-unit means within 0.6 kHz.  The other sign gives the same figures; a falling fine
    code is read with sign -1."""
    step = np.full(dt.NFINE - 1, 130e3)
    step[30:40] = 160e3
    wiggle = np.where(np.arange(dt.NFINE - 1) % 2 == 0, 3e3, -3e3)
    f = 4.1e9 + np.concatenate(([0.0], np.cumsum(step + wiggle)))
    for sign, ff in ((1.0, f), (-1.0, 2 * 4.1e9 - f)):
        singles, means = dt._sweep_steps(ff, sign)
        assert len(singles) == 63 and len(means) == 59
        close(float(np.max(singles)), 163e3, 1e-3, f"largest single step, sign {sign}")
        close(float(np.max(means)), 160e3, 0.7e3, f"largest 5-unit mean, sign {sign}")
        assert 30 <= int(np.argmax(means)) <= 35, int(np.argmax(means))
        close(float(means[0]), 130e3, 0.7e3, "5-unit mean at the low end")
        close(float((ff[-1] - ff[0]) * sign / 63), (130e3 * 53 + 160e3 * 10 + 3e3) / 63, 1e-3, "band mean")
    # a mean over 3 units: the plateau's 160 kHz within the single steps' scatter divided by 3
    _, m3 = dt._sweep_steps(f, 1.0, 3)
    close(float(np.max(m3)), 160e3, 1.01e3, "largest 3-unit mean")


def case_sweep_steps_garbled_fail():
    f = 4.1e9 + 1.5e5 * np.arange(dt.NFINE)
    raises(common.BenchError, dt._sweep_steps, f[:-1], 1.0)          # a code missing
    g = f.copy()
    g[17] = float("nan")
    raises(common.BenchError, dt._sweep_steps, g, 1.0)
    raises(common.BenchError, dt._sweep_steps, f, 1.0, 0)
    raises(common.BenchError, dt._sweep_steps, f, 1.0, dt.NFINE)
