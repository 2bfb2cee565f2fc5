#!/usr/bin/env python3
"""Choose the PI filter's gains: a cycle-by-cycle model of the bang-bang loop.

Phase error e_k (ps) = DIV rise - REF rise at the k-th REF rise; early_k = (e_k < 0).
The DCO's frequency is f_t + K (r - code): a unit moves the DIV edge by u = T_ref K / f_t
a reference cycle (0.23 ps at 115 kHz, 8 ns, 4 GHz), and r = preset + residual is the
code at which the DCO is on frequency. The code changes lat (0.5 to 0.6) of a cycle after the
REF rise whose decision it follows, so

    e_{k+1} = e_k - u [ lat (r - c_{k-1}) + (1 - lat) (r - c_k) ]

The filter is rtl/pi_filter.sv, step for step: the one flop takes early_k at REF fall k;
c_k = clamp(round(I_k) + beta s_k); I_{k+1} = I_k + alpha s_k (so the integral lags one more
edge); s = +1 raises the code (early: DCO fast); the gear shifts from the acquisition gains to
the tracking gains after gear_rev reversals of s; integrator saturates to 0..64 - 2^-FRAC.

Gains are set in ps a cycle (DR-1), so they follow the unit gain measured in the loop deck's
own open-loop segment: gains_for(kf) scales a base set, defined at 115 kHz (beta_acq 3, that is
0.69 ps a cycle; beta_trk 1 for about 2 MHz), by 115 kHz / kf, rounding beta to whole units.
A fixed set cannot serve the whole 40..150 kHz range: at 40 kHz a unit is 0.08 ps a cycle and
beta_acq = 3 slews 20 ps in no less than about 45 cycles (the sweep prints the best fixed set).

Lock (the loop bench's rule): the first cycle after which |e - mean(last 16)| <= 2.5 ps to the
end of the run. The worst over both signs of a 20 ps step, residuals of -0.5..+0.5 unit,
latencies 0.5 and 0.6 and unit gains 40..150 kHz is the figure a gain set is judged by.

    python3 model/loop_gains.py            # the sweep, the chosen set and its table
    python3 model/loop_gains.py --show     # one run per sign at 115 kHz with the chosen gains
"""
import itertools
import sys

import numpy as np

FREF = 125e6
F0 = 4.0e9
FRAC = 8
N_CYC = 96          # the bench runs >= 80 cycles; the model runs a little longer
WINDOW = 2.5        # ps, the lock window
LAST = 16           # cycles of the final mean

# The base set chosen by this sweep, at 115 kHz a unit (alpha in 1/2^FRAC unit); tb/loop.py and
# tb/behav_loop.py take their gains from gains_for() with the fine gain they measured.
BASE = dict(beta_acq=3, alpha_acq=24, beta_trk=1, alpha_trk=8, gear_rev=8)
KF_BASE = 115e3


def gains_for(kf_hz, base=None):
    """The gain set for a measured unit gain kf_hz: the same ps-a-cycle steps as base at 115 kHz."""
    b = dict(base or BASE)
    s = KF_BASE / kf_hz
    return dict(beta_acq=min(15, max(1, round(b["beta_acq"] * s))),
                alpha_acq=min(255, max(1, round(b["alpha_acq"] * s))),
                beta_trk=min(15, max(1, round(b["beta_trk"] * s))),
                alpha_trk=min(255, max(1, round(b["alpha_trk"] * s))),
                gear_rev=b["gear_rev"])


def unit_ps(kf_hz):
    return 1e12 * kf_hz / F0 / FREF


def run(g, kf_hz=115e3, step_ps=20.0, resid=0.0, lat=0.55, preset=32, n=N_CYC, noise_ps=0.0,
        seed=1):
    """Per-cycle phase error (ps) and code of one run from a phase step."""
    u = unit_ps(kf_hz)
    rng = np.random.default_rng(seed)
    r = preset + resid
    e = np.zeros(n)
    code = np.zeros(n, dtype=int)
    e[0] = step_ps
    acc = preset << FRAC
    c_prev = preset
    s_prev = None
    trk = g["gear_rev"] == 0
    nrev = 0
    amax = (64 << FRAC) - 1
    for k in range(n):
        early = (e[k] + (rng.normal(0, noise_ps) if noise_ps else 0.0)) < 0
        s = 1 if early else -1            # FINE_SLOWS: early raises the code
        if s_prev is not None:            # edge k >= 1: integrate the previous sign, count
            alpha = g["alpha_trk"] if trk else g["alpha_acq"]
            acc = min(amax, max(0, acc + alpha * s_prev))
            if not trk:
                if s != s_prev:
                    nrev += 1
                trk = nrev >= g["gear_rev"]
        beta = g["beta_trk"] if trk else g["beta_acq"]
        c = min(63, max(0, ((acc + (1 << (FRAC - 1))) >> FRAC) + beta * s))
        code[k] = c
        if k + 1 < n:
            e[k + 1] = e[k] - u * (lat * (r - c_prev) + (1 - lat) * (r - c))
        c_prev = c
        s_prev = s
    return e, code


def lock_cycle(e):
    m = e[-LAST:].mean()
    bad = np.nonzero(np.abs(e - m) > WINDOW)[0]
    return 0 if len(bad) == 0 else int(bad[-1]) + 1


CASES = dict(kf=(40e3, 60e3, 80e3, 115e3, 150e3), resid=(-0.5, 0.0, 0.5), lat=(0.5, 0.6),
             step=(20.0, -20.0), kf_err=(0.85, 1.0, 1.15))


def worst(base, kfs=CASES["kf"], scheduled=True):
    """Worst lock cycle over the cases; scheduled: gains from gains_for(kf measured), with the
    measurement off by kf_err; else base as a fixed set."""
    w = 0
    errs = CASES["kf_err"] if scheduled else (1.0,)
    for kf, err, res, lat, st in itertools.product(kfs, errs, CASES["resid"], CASES["lat"],
                                                   CASES["step"]):
        g = gains_for(kf * err, base) if scheduled else base
        e, _ = run(g, kf, st, res, lat)
        w = max(w, lock_cycle(e))
    return w


def pkpk_tail(g, kf=115e3):
    e, _ = run(g, kf, 20.0, 0.3, 0.55)
    return float(np.ptp(e[-LAST:]))


def sweep(scheduled=True):
    best = []
    for aa, at, gr in itertools.product((8, 12, 16, 20, 24, 32, 40), (4, 8, 12), (4, 6, 8, 12)):
        g = dict(beta_acq=3, alpha_acq=aa, beta_trk=1, alpha_trk=at, gear_rev=gr)
        best.append((worst(g, scheduled=scheduled), worst(g, (115e3,), scheduled), g))
    best.sort(key=lambda t: (t[0], t[1]))
    return best


def table(base):
    print(f"base gains at 115 kHz: {base} (alpha in 1/{1 << FRAC} unit); lock cycles, worst of "
          f"latency {CASES['lat']} and kf measured x {CASES['kf_err']}")
    print("kf_khz  " + "  ".join(f"{s:+.0f}ps/r{r:+.1f}" for s in CASES['step']
                                 for r in CASES['resid']) + "   gains_for(kf)")
    for kf in CASES["kf"]:
        row = []
        for st in CASES["step"]:
            for res in CASES["resid"]:
                row.append(max(lock_cycle(run(gains_for(kf * err, base), kf, st, res, lat)[0])
                               for lat in CASES["lat"] for err in CASES["kf_err"]))
        print(f"{kf / 1e3:6.0f}  " + "  ".join(f"{v:11d}" for v in row) + f"   {gains_for(kf, base)}")
    g = base
    print(f"tail limit cycle at 115 kHz: {pkpk_tail(g):.2f} ps pk-pk")
    # tracking bandwidth and damping, linearised with a 1.5 ps rms timing noise (architecture)
    kpd = np.sqrt(2 / np.pi) / 1.5
    k = kpd * unit_ps(115e3)
    wn = np.sqrt(k * g["alpha_trk"] / (1 << FRAC))
    zeta = k * g["beta_trk"] / (2 * wn)
    print(f"tracking: bandwidth ~ {k * g['beta_trk'] * FREF / 2 / np.pi / 1e6:.2f} MHz, "
          f"damping ~ {zeta:.2f} (sigma_t 1.5 ps)")


def main():
    if "--show" in sys.argv:
        for st in (20.0, -20.0):
            e, c = run(BASE, 115e3, st, 0.3)
            print(f"step {st:+.0f} ps: lock at cycle {lock_cycle(e)}")
            print("  e  " + " ".join(f"{x:.1f}" for x in e[:48]))
            print("  c  " + " ".join(str(x) for x in c[:48]))
        return
    fixed = sweep(scheduled=False)[0]
    print(f"best fixed set over 40..150 kHz: worst lock {fixed[0]} cycles, {fixed[1]} at 115 kHz: "
          f"{fixed[2]}")
    res = sweep()
    print("best base sets, scheduled by the measured unit (worst lock over the cases, at 115 kHz):")
    for w, w115, g in res[:8]:
        print(f"  {w:3d} {w115:3d}  {g}")
    print()
    table(BASE)


if __name__ == "__main__":
    main()
