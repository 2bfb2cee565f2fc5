"""Measurements of the loop bench (tb/measure.py), each on a signal with a known answer: crossing
interpolation, REF-DIV edge pairing, sampling and time averages (power), lock cycle, duty, preset
residual, the detector's tie from a sweep, step_error_pct, code_match, and the raw-file reader.
Trajectories for step_error_pct and code_match come from a cycle model of the bang-bang loop
written here (the filter of rtl/pi_filter.sv, a detector tie and a whole-cycle latency), and one
recorded case in tests/cases/loop/."""
import math
import os
import struct
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import measure as ms  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import close  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "loop")
PS = 1e-12


def raises(fn, *args, **kw):
    try:
        fn(*args, **kw)
    except ms.MeasureError as e:
        return str(e)
    raise AssertionError(f"{fn.__name__} did not raise MeasureError")


# ---------------------------------------------------------------- crossings, pairing

def case_crossings_ramp_exact():
    # a sawtooth on a coarse grid: 0 -> 1.2 V over 100 ps, rising through 0.6 V at 50 ps + k ns
    i = np.arange(300)
    t = i * 10e-12
    v = np.clip((i % 100) / 10.0, 0, 1) * 1.2
    r = ms.crossings(t, v, 0.6, "rise")
    assert len(r) == 3, r
    for k, x in enumerate(r):
        close(x, 50e-12 + k * 1e-9, 1e-16, f"rise {k}")
    f = ms.crossings(t, v, 0.6, "fall")
    assert len(f) == 2, f          # each sawtooth drops in one step, between 990 and 1000 ps
    close(f[0], 995e-12, 1e-16, "fall 0")


def case_crossings_sine_interpolated():
    # 1 GHz sine sampled at 7 ps: the interpolated rise lands within 0.05 ps of the true one
    t = np.arange(0, 5e-9, 7e-12)
    v = 0.6 + 0.6 * np.sin(2 * math.pi * 1e9 * (t - 0.3e-9))
    r = ms.crossings(t, v, 0.6, "rise")
    want = [0.3e-9 + k * 1e-9 for k in range(5) if 0.3e-9 + k * 1e-9 < t[-1]]
    assert len(r) == len(want), (r, want)
    for a, b in zip(r, want):
        close(a, b, 0.05e-12, "sine rise")
    f = ms.crossings(t, v, 0.6, "fall")
    close(f[0], 0.8e-9, 0.05e-12, "sine fall (not a rise)")


def case_crossings_touching_sample_once():
    t = np.array([0, 1, 2, 3.0]) * 1e-12
    v = np.array([0.0, 0.6, 1.2, 1.2])
    r = ms.crossings(t, v, 0.6, "rise")
    assert len(r) == 1 and abs(r[0] - 1e-12) < 1e-18, r


def case_crossings_garbled_input_fails():
    raises(ms.crossings, [0, 1e-12], [0.0], 0.6)
    raises(ms.crossings, [0, 2e-12, 1e-12], [0, 1, 0], 0.6)
    raises(ms.crossings, [0, 1e-12], [0, 1], 0.6, "up")


def case_pair_edges_sign_and_order():
    ref = [8e-9 * k + 1e-9 for k in range(4)]
    div = [r + e * PS for r, e in zip(ref, (20, -20, 3.5, 0))]
    got = ms.pair_edges(ref, div, 2e-9)
    for a, b in zip(got, (20, -20, 3.5, 0)):
        close(a, b * PS, 1e-18, "DIV - REF")
    # swapped inputs give the opposite sign (a swapped edge is caught)
    back = ms.pair_edges(div, ref, 2e-9)
    close(back[0], -20 * PS, 1e-18, "swapped")


def case_pair_edges_double_or_missing_fails():
    ref = [1e-9, 9e-9]
    raises(ms.pair_edges, ref, [1.01e-9, 1.017e-9, 9e-9], 2e-9)     # kickback: two crossings
    raises(ms.pair_edges, ref, [1.01e-9], 2e-9)                      # no DIV for the second


# ---------------------------------------------------------------- sampling, power, duty

def case_sample_and_mean():
    t = np.array([0, 1, 2, 3, 4.0]) * 1e-9
    v = np.array([0, 1, 0, 1, 0.0])
    close(float(ms.sample(t, v, [0.5e-9])[0]), 0.5, 1e-12, "sample")
    close(ms.mean_over(t, v, 0, 4e-9), 0.5, 1e-12, "mean of a triangle")
    close(ms.mean_over(t, v, 0.5e-9, 1.5e-9), 0.75, 1e-12, "mean over a part")
    raises(ms.sample, t, v, [5e-9])
    raises(ms.mean_over, t, v, 1e-9, 1e-9)


def case_power_of_a_known_current():
    # i(vdco) -2 mA, i(vck) -3 mA with a 1 mA square ripple on vck at 30 % duty: 5.3 mA x 1.2 V
    t = np.linspace(0, 160e-9, 160001)
    ick = -3e-3 - 1e-3 * (((t % 1e-9) < 0.3e-9).astype(float))
    p = -(ms.mean_over(t, np.full_like(t, -2e-3), 0, 128e-9) + ms.mean_over(t, ick, 0, 128e-9)) * 1.2
    close(p, 5.3e-3 * 1.2, 2e-6, "power")


def case_duty_known_and_swapped():
    rises = [k * 1e-9 for k in range(17)]
    falls = [k * 1e-9 + 0.3e-9 for k in range(17)]
    close(ms.duty(rises, falls), 30.0, 1e-9, "duty 30 %")
    close(ms.duty(falls, [r + 1e-9 for r in rises]), 70.0, 1e-9, "rises and falls swapped")
    raises(ms.duty, rises, falls[::2])          # a missing fall
    raises(ms.duty, [0.0], falls)


def case_duty_from_a_clock_waveform():
    # 1 GHz clock, 48 % high, with 20 ps edges, sampled at 3 ps
    t = np.arange(0, 20e-9, 3e-12)
    ph = t % 1e-9
    v = np.interp(ph, [0, 20e-12, 480e-12, 500e-12, 1e-9], [0, 1.2, 1.2, 0, 0])
    r = ms.crossings(t, v, 0.6, "rise")
    f = ms.crossings(t, v, 0.6, "fall")
    close(ms.duty(r[r > 1e-9], f), 48.0, 0.01, "clock duty")


# ---------------------------------------------------------------- lock, residual

def case_lock_cycle_known():
    err = [20 * PS * math.exp(-k / 5) for k in range(64)]
    # |e - mean(last 16)| <= 2.5 ps from k where 20 e^(-k/5) <= 2.5 (+ the tiny tail mean): k = 11
    assert ms.lock_cycle(err) == 11, ms.lock_cycle(err)
    # half the window, about 3.5 cycles later (a factor of 2 in the window is caught)
    assert ms.lock_cycle(err, win=1.25 * PS) == 14, ms.lock_cycle(err, win=1.25 * PS)
    assert ms.lock_cycle([1 * PS] * 64) == 0
    # an excursion late in the run moves the lock past it
    late = list(err)
    late[50] = 10 * PS
    assert ms.lock_cycle(late) == 51
    raises(ms.lock_cycle, err[:20])


def case_lock_cycle_held_error():
    # a loop held at a 20 ps error (a stuck code) is steady but never locked: all 64 cycles
    assert ms.lock_cycle([20 * PS] * 64) == 64
    assert ms.lock_cycle([-6 * PS] * 40) == 40
    # within the centre (a detector's tie of a few ps) it still locks
    assert ms.lock_cycle([4 * PS] * 64) == 0


def case_preset_residual_sign_and_scale():
    close(ms.preset_residual(4.0001e9, 4.0e9, 100e3), 1.0, 1e-9, "+1 unit")
    close(ms.preset_residual(3.99995e9, 4.0e9, 100e3), -0.5, 1e-9, "-0.5 unit")
    close(ms.preset_residual(4.0001e9, 4.0e9, -100e3), -1.0, 1e-9, "a falling fine gain")
    raises(ms.preset_residual, 4e9, 4e9, 0.0)


# ---------------------------------------------------------------- the tie

def case_tie_from_sweep_both_orders():
    err = [(-12 + k) * PS for k in range(25)]
    early = [e < 3.4 * PS for e in err]
    tie, half = ms.tie_from_sweep(err, early)
    close(tie, 3.5 * PS, 1e-18, "tie")
    close(half, 0.5 * PS, 1e-18, "half step")
    # the same sweep run the other way
    tie2, _ = ms.tie_from_sweep(err[::-1], early[::-1])
    close(tie2, 3.5 * PS, 1e-18, "tie, descending sweep")
    # a negative tie
    tie3, _ = ms.tie_from_sweep(err, [e < -6.2 * PS for e in err])
    close(tie3, -6.5 * PS, 1e-18, "negative tie")


def case_tie_from_sweep_fails():
    err = [(-12 + k) * PS for k in range(25)]
    raises(ms.tie_from_sweep, err, [True] * 25)                        # never flips
    raises(ms.tie_from_sweep, err, [e > 0 for e in err])               # swapped polarity
    raises(ms.tie_from_sweep, err, [abs(e) > 5 * PS for e in err])     # flips twice
    raises(ms.tie_from_sweep, err[:5] + err[4:], [True] * 26)          # not one way
    raises(ms.tie_from_sweep, err, [True] * 24)                        # lengths differ


def case_tie_sweep_of_the_loop_deck():
    # the loop bench's own sweep (tb/loop.py TIE_ERRS, as the tie run places it): a tie within
    # +-2 ps is found to 0.5 ps, one out to +-8 ps to 2 ps; beyond the sweep, or with the detector
    # swapped, the measurement fails
    sys.path.insert(0, os.path.join(ROOT, "tb", "cosim"))
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import loop
    errs = list(loop.TIE_ERRS)
    assert errs == sorted(errs) and len(errs) == 9, errs
    for t, want, hw in ((0.25, 0.5, 0.5), (-0.3, -0.5, 0.5), (-1.7, -1.5, 0.5), (1.4, 1.5, 0.5),
                        (3.0, 3.0, 1.0), (-6.5, -6.0, 2.0)):
        tie, half = ms.tie_from_sweep(errs, [e < t * PS for e in errs])
        close(tie, want * PS, 1e-18, f"tie of a detector that ties at {t} ps")
        close(half, hw * PS, 1e-18, f"half step at {t} ps")
        assert abs(tie - t * PS) <= half, (t, tie, half)
    raises(ms.tie_from_sweep, errs, [e < 9 * PS for e in errs])         # beyond +8 ps: no flip
    raises(ms.tie_from_sweep, errs, [e > 0.25 * PS for e in errs])      # swapped detector


def case_tie_run_stopped_by_count():
    # tb/loop.py's tie run of form ci stops once an early decision is followed by 2 late ones;
    # on the loop deck's sweep the tie read on the cycles run is the whole sweep's
    sys.path.insert(0, os.path.join(ROOT, "tb", "cosim"))
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import loop
    errs = list(loop.TIE_ERRS)
    assert loop.TIE_LATE == 2
    for t, stop in ((-0.17, 6), (0.37, 7), (3.0, 9), (-6.0, 3), (7.0, 9)):
        early = [e < t * PS for e in errs]
        n = next((k for k in range(loop.TIE_LATE + 1, len(errs) + 1)
                  if loop.tie_in_hand(early[:k])), len(errs))
        assert n == stop, (t, n)
        assert ms.tie_from_sweep(errs[:n], early[:n]) == ms.tie_from_sweep(errs, early), t
    # a swapped detector (late, then early) never stops early, and the whole sweep fails
    swapped = [e > 0.25 * PS for e in errs]
    assert not any(loop.tie_in_hand(swapped[:k]) for k in range(1, len(errs) + 1))
    raises(ms.tie_from_sweep, errs, swapped)
    assert not loop.tie_in_hand([True, False]) and loop.tie_in_hand([True, False, False])
    assert not loop.tie_in_hand([False, False, False]) and not loop.tie_in_hand([True, False, True])


def case_first_preset_code():
    # tb/loop.py's first fine code tried: the chord's code half a unit up, rounded; the clean-clone
    # run at 3106e8c (chord codes 36.78, 24.35, 35.05 at typ, slow, fast) kept 37, 25 and 36
    sys.path.insert(0, os.path.join(ROOT, "tb", "cosim"))
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import loop
    assert [loop.first_code(x) for x in (36.78, 24.35, 35.05)] == [37, 25, 36]
    assert [loop.first_code(x) for x in (-3.0, 0.2, 62.9, 70.0)] == [0, 1, 63, 63]


def read_case(name):
    """A recorded run in tests/cases/loop/: its '# expect' values and per-cycle err (s), code."""
    expect, rows = {}, []
    for line in open(os.path.join(CASES, name)):
        if line.startswith("# expect"):
            k, v = line.split()[2].split("=")
            expect[k] = float(v)
        elif not line.startswith("#") and not line.startswith("cycle"):
            rows.append([float(x) for x in line.split(",")])
    return expect, [r[1] * PS for r in rows], [r[2] for r in rows]


def stop_walk(err, n_max=64):
    """tb/loop.py's closed run stopped by count: the cycle count at which it stops, its lock."""
    sys.path.insert(0, os.path.join(ROOT, "tb", "cosim"))
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import loop
    for n in range(loop.N_MIN, n_max + 1):
        if loop.lock_in_hand(err[:n], n_max):
            return n, ms.lock_cycle(err[:n])
    raise AssertionError("lock_in_hand never stopped the run")


def case_closed_run_stopped_by_count():
    # the typ transistor run of a clean-clone CI (tests/cases/loop/tran_typ_3106e8c.csv): run
    # unbroken it locks at 27; stopped by count it stops at 45 cycles, lock 27 (with no cycles beyond
    # the 16 after lock it would stop at 42 and read 26)
    expect, err, code = read_case("tran_typ_3106e8c.csv")
    assert len(err) == 64 and len(code) == 64
    assert ms.lock_cycle(err) == expect["lock"], ms.lock_cycle(err)
    n, lk = stop_walk(err)
    assert (n, lk) == (expect["stop"], expect["stop_lock"]), (n, lk)
    assert ms.lock_cycle(err[:42]) == 26
    # a loop that settles late runs on: lock at 47 needs all 64 cycles, and the figure is then the
    # unbroken run's; one that never settles also runs all 64 and reads a lock past the row's 40
    late = [(20 + 3 * (-1) ** k) * PS if k < 47 else 0.3 * PS * (-1) ** k for k in range(64)]
    assert stop_walk(late) == (64, ms.lock_cycle(late)) and ms.lock_cycle(late) == 47
    wander = [6 * PS * math.sin(k / 3) for k in range(64)]
    assert stop_walk(wander)[0] == 64 and stop_walk(wander)[1] > 40
    # an early lock stops at the 40 cycles step_match needs
    quick = [20 * PS * math.exp(-k / 3) for k in range(64)]
    assert stop_walk(quick)[0] == 40, stop_walk(quick)


def case_worse_sign_both_orders():
    slow = (30, [20 * PS * math.exp(-k / 12) for k in range(64)])
    quick = (12, [20 * PS * math.exp(-k / 4) for k in range(64)])
    assert ms.worse_sign(slow, quick) == +1
    assert ms.worse_sign(quick, slow) == -1
    # equal lock cycles: the run further from its final mean
    wide = (20, [(-1) ** k * 4 * PS for k in range(64)])
    narrow = (20, [(-1) ** k * 1 * PS for k in range(64)])
    assert ms.worse_sign(wide, narrow) == +1
    assert ms.worse_sign(narrow, wide) == -1
    raises(ms.worse_sign, (3, [0.0] * 10), quick)


# ---------------------------------------------------------------- step_error_pct, code_match

def loop_model(step_ps=20.0, kf=106e3, tie_ps=0.0, extra_lat=0, resid=0.3, lat=0.55, n=64,
               gains=None):
    """Per-cycle error (ps) and fine code of the bang-bang loop from a phase step: the filter of
    rtl/pi_filter.sv (code = round(integral) + beta sign, integral += alpha sign, 8 fractional
    bits, gear shift after gear_rev reversals), a detector tied at tie_ps, and extra_lat more
    whole cycles between the decision and the code."""
    g = gains or dict(beta_acq=3, alpha_acq=26, beta_trk=1, alpha_trk=9, gear_rev=8)
    u = 1e12 * kf / 4.0e9 / 125e6
    e = [step_ps]
    acc, s_prev, trk, nrev = 32 << 8, None, False, 0
    applied = [32] * (extra_lat + 2)        # codes in the DCO, oldest first
    codes = []
    for k in range(n):
        s = 1 if e[k] < tie_ps else -1
        if s_prev is not None:
            acc = min((64 << 8) - 1, max(0, acc + (g["alpha_trk"] if trk else g["alpha_acq"]) * s_prev))
            if not trk:
                nrev += s != s_prev
                trk = nrev >= g["gear_rev"]
        c = min(63, max(0, ((acc + 128) >> 8) + (g["beta_trk"] if trk else g["beta_acq"]) * s))
        codes.append(c)
        applied.append(c)
        c_now, c_prev = applied[-1 - extra_lat], applied[-2 - extra_lat]
        e.append(e[k] - u * (lat * (32 + resid - c_prev) + (1 - lat) * (32 + resid - c_now)))
        s_prev = s
    return e[:n], codes


def case_step_error_pct_known():
    tran = [20 * math.exp(-k / 8) for k in range(64)]
    model = [x + 2.0 for x in tran]                  # 2 ps everywhere: 10 % of 20 ps
    close(ms.step_error_pct([x * PS for x in model], [x * PS for x in tran]), 10.0, 1e-9, "10 %")
    model = [x + (4.0 if k < 40 else 100.0) for k, x in enumerate(tran)]   # only 0..39 count
    close(ms.step_error_pct([x * PS for x in model], [x * PS for x in tran]), 20.0, 1e-9, "20 %")
    # the sign of the step does not matter, the size does
    close(ms.step_error_pct([2 * PS] * 40, [0.0] * 40, step=-20 * PS), 10.0, 1e-9, "negative")
    raises(ms.step_error_pct, [0.0] * 39, [0.0] * 40)
    raises(ms.step_error_pct, [float("nan")] * 40, [0.0] * 40)


def case_code_match_known():
    a = [30, 30, 31, 31] + [32] * 12
    assert ms.code_match(a, a) == 1
    assert ms.code_match([x + 1 for x in a], a) == 1          # within one unit
    assert ms.code_match([x + 2 for x in a], a) == 0
    b = list(a)
    b[15] += 2                                                 # the last cycle counts
    assert ms.code_match(b, a) == 0
    b = list(a) + [0] * 4
    assert ms.code_match(b, list(a) + [60] * 4) == 1           # cycle 16 on does not
    assert ms.code_match([30.4] * 16, [31.4] * 16) == 1        # rounded first: 30 and 31
    raises(ms.code_match, a[:15], a)


def case_code_match_catches_latency_and_gain_dr13():
    # a trajectory that reverses within the first 16 cycles (the detector tied 12 ps late, so a
    # +20 ps step has 8 ps to go): a model with one more cycle of latency, or 0.7 x the unit
    # gain, reverses at other cycles and its code leaves the transistor's by the proportional
    # step (2 beta_acq = 6 units)
    e, c = loop_model(20.0, tie_ps=12.0)
    assert any(a != b for a, b in zip(c[:15], c[1:16])) and len(set(c[:16])) > 2, c[:16]
    assert ms.code_match(loop_model(20.0, tie_ps=12.0)[1], c) == 1
    assert ms.code_match(loop_model(20.0, tie_ps=12.0, extra_lat=1)[1], c) == 0
    assert ms.code_match(loop_model(20.0, tie_ps=12.0, kf=0.7 * 106e3)[1], c) == 0
    # and step_error_pct: the same model within 1 %, the slower one further off
    same = ms.step_error_pct([x * PS for x in e], [x * PS for x in e])
    slow = ms.step_error_pct([x * PS for x in loop_model(20.0, tie_ps=12.0, kf=0.7 * 106e3)[0]],
                             [x * PS for x in e])
    assert same < 1.0 < slow, (same, slow)


def case_code_match_blind_before_the_first_reversal():
    # the limit of the row: from a full 20 ps step with the tie near 0 no decision reverses
    # before cycle 16, and the integral alone moves the code, so a 0.7 x gain model and the right
    # one show the same codes over 0..15; only step_error_pct tells them apart
    e, c = loop_model(20.0)
    e7, c7 = loop_model(20.0, kf=0.7 * 106e3)
    assert ms.code_match(c7, c) == 1
    assert ms.step_error_pct([x * PS for x in e7], [x * PS for x in e]) > 5.0


def case_recorded_trajectory():
    # a behavioural run of the loop bench (tests/cases/loop/behav_slow.csv, its origin in its head):
    # its lock cycle and the row functions on it, with the expected answers on "# expect" lines
    path = os.path.join(CASES, "behav_slow.csv")
    expect, rows = {}, []
    for line in open(path):
        if line.startswith("# expect"):
            k, v = line.split()[2].split("=")
            expect[k] = float(v)
        elif not line.startswith("#") and not line.startswith("cycle"):
            rows.append([float(x) for x in line.split(",")])
    err = [r[1] * PS for r in rows]
    code = [r[2] for r in rows]
    assert len(err) == 64 and expect, (len(err), expect)
    assert ms.lock_cycle(err) == expect["lock"], ms.lock_cycle(err)
    assert ms.code_match(code, code) == 1
    shifted = [code[0]] + code[:-1]                    # one cycle late
    assert ms.code_match(shifted, code) == expect["code_match_shifted"]


# ---------------------------------------------------------------- the raw reader

def write_raw(path, names, cols, flags="real", npts=None, cut=0):
    npts = len(cols[0]) if npts is None else npts
    head = ["Title: test", "Date: x", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    head.append("Binary:")
    data = b"".join(struct.pack("<" + "d" * len(cols), *row) for row in zip(*cols))
    with open(path, "wb") as fh:
        fh.write(("\n".join(head) + "\n").encode())
        fh.write(data[:len(data) - cut])


def case_read_raw_known_and_garbled():
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "w.raw")
        t = [0.0, 1e-12, 2e-12]
        write_raw(p, ["time", "v(xpll.div)", "vdco#branch"], [t, [0.0, 0.6, 1.2], [-1e-3] * 3])
        w = ms.read_raw(p)
        assert set(w) == {"time", "v(xpll.div)", "i(vdco)"}, set(w)
        close(float(w["v(xpll.div)"][1]), 0.6, 0, "value")
        close(float(w["time"][2]), 2e-12, 0, "time")
        write_raw(p, ["time", "v(a)"], [t, [0.0, 1.0, 2.0]], cut=8)      # cut short
        raises(ms.read_raw, p)
        write_raw(p, ["time", "v(a)"], [t, [0.0, 1.0, 2.0]], flags="complex")
        raises(ms.read_raw, p)
        with open(p, "w") as fh:
            fh.write("Title: x\nNo. Variables: 2\n")                      # no data at all
        raises(ms.read_raw, p)
