"""Part detector of the `blocks` bench: sa_latch + sr_latch at this corner, nominal devices.

REF and DIV are rail-to-rail linear ramps of TR (0 to 100 %); the skew is DIV's 50 % crossing
minus REF's, positive when DIV comes later.  One deck holds a detector pair for each skew of
SKEWS and each sign, every pair on its own DIV source.  Two REF cycles at 125 MHz: in the first
each pair takes the opposite decision (DIV PRESET early or late), so that the trial edge of the
second cycle must change `early`; the run goes on to just before the third REF rise, through the
REF fall where the logic takes `early` (DR-4).  Trap, at most TMAX a step.

Figures:
  pd_delay_ps        REF 50 % to `early` 50 %, worse of the two signs at 1 ps (the delay the
                     logic flow times `early` from);
  pd_delay_early_ps, pd_delay_late_ps   the two signs at 1 ps;
  pd_resolves_ps     smallest |skew| of SKEWS at which both signs decide right (a part failure if
                     none does);
  pd_power_mw        the 1 ps early pair's supply over one whole REF period (REF's own drive of the
                     clock gates is the reference source's, not counted);
  pd_hold_ok         1 when every pair's `early` holds its decision from before REF falls to just
                     before the next REF rise, else 0.
"""
import os

import numpy as np

import common

TR = 40e-12            # REF and DIV ramps, 0 to 100 %
SKEWS = [0.5, 1.0, 2.0]
PRESET = 100e-12       # first-cycle DIV offset that sets the opposite decision
T1, T2 = 0.5e-9, 8.5e-9  # REF rises; REF is high 4 ns of each 8 ns
TMAX = 2e-12
TSTOP = T2 + 8e-9 - 50e-12


def _pairs():
    """(name, skew in s) of every pair: e = DIV early by s, l = DIV late by s."""
    out = []
    for s in SKEWS:
        tag = f"{s:g}".replace(".", "p")
        out.append((f"e{tag}", -s * 1e-12))
        out.append((f"l{tag}", s * 1e-12))
    return out


def _deck(c):
    lines = ["* detector: sa_latch + sr_latch, decision delay, resolution, power, hold",
             common.includes(c).rstrip(),
             ".option method=trap",
             "Vdd vdd 0 {vdd}",
             "Vpw vpw 0 {vdd}",
             f"Vref ref 0 PWL(0 0 {T1:.4e} 0 {T1 + TR:.4e} {{vdd}} {T1 + 4e-9:.4e} {{vdd}} "
             f"{T1 + 4e-9 + TR:.4e} 0 {T2:.4e} 0 {T2 + TR:.4e} {{vdd}} {T2 + 4e-9:.4e} {{vdd}} "
             f"{T2 + 4e-9 + TR:.4e} 0)"]
    for name, skew in _pairs():
        pre = PRESET if skew < 0 else -PRESET      # first cycle: the opposite decision
        d1, d2 = T1 + pre, T2 + skew
        sup = "vpw" if name == "e1" else "vdd"
        lines += [f"Vd{name} d{name} 0 PWL(0 0 {d1:.6e} 0 {d1 + TR:.6e} {{vdd}} {T1 + 4e-9:.6e} {{vdd}} "
                  f"{T1 + 4e-9 + TR:.6e} 0 {d2:.6e} 0 {d2 + TR:.6e} {{vdd}} {T2 + 4e-9:.6e} {{vdd}} "
                  f"{T2 + 4e-9 + TR:.6e} 0)",
                  f"Xsa{name} ref d{name} op{name} on{name} {sup} 0 sa_latch",
                  f"Xsr{name} on{name} op{name} q{name} qb{name} {sup} 0 sr_latch",
                  f"Cf{name} q{name} 0 2f"]
    nodes = ["v(ref)", "i(vpw)"] + [f"v(q{n})" for n, _ in _pairs()]
    lines += [".control", "set num_threads=1",
              f"tran {TMAX / 4:.4g} {TSTOP:.6g} 0 {TMAX:.4g}",
              f"wrdata out.dat {' '.join(nodes)}", ".endc", ".end", ""]
    return "\n".join(lines), nodes


def _cross(t, v, th, after):
    """First time after `after` at which v crosses th, either way (linear interpolation)."""
    s = v > th
    i = np.nonzero((s[:-1] != s[1:]) & (t[1:] > after))[0]
    if len(i) == 0:
        return None
    i = i[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _at(t, v, tt):
    return float(np.interp(tt, t, v))


def run(c):
    vdd = c["vdd"]
    d = common.workdir(c, "detector")
    deck, nodes = _deck(c)
    common.ngspice(deck, d)
    path = os.path.join(d, "out.dat")
    if not os.path.isfile(path):
        raise common.BenchError("detector: no waveform file")
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] != 2 * len(nodes):
        raise common.BenchError(f"detector: waveform file has {a.shape} columns")
    t = a[:, 0]
    v = {n: a[:, 2 * i + 1] for i, n in enumerate(nodes)}
    th = vdd / 2
    tref = _cross(t, v["v(ref)"], th, T2 - 1e-9)
    if tref is None:
        raise common.BenchError("detector: no REF edge")

    t_fall = T2 + 4e-9                      # REF starts to fall
    right, delay, hold = {}, {}, True
    for name, skew in _pairs():
        q = v[f"v(q{name})"]
        want = 1 if skew < 0 else 0
        before = _at(t, q, T2 - 0.1e-9) > th        # the first cycle's decision
        held = _at(t, q, t_fall - 0.1e-9) > th      # what the logic takes at REF fall
        right[name] = (before == (not want)) and (held == bool(want))
        # holds through REF fall and the precharge, to just before the next REF rise
        m = (t > t_fall - 0.1e-9) & (t < TSTOP)
        if held:
            hold &= bool(np.all(q[m] > th))
        else:
            hold &= bool(np.all(q[m] < th))
        tc = _cross(t, q, th, tref)
        delay[name] = (tc - tref) * 1e12 if (tc is not None and right[name]) else None

    resolves = None
    for s in SKEWS:
        tag = f"{s:g}".replace(".", "p")
        if right[f"e{tag}"] and right[f"l{tag}"]:
            resolves = s
            break
    if resolves is None:
        raise common.BenchError(f"detector: wrong decision even at {SKEWS[-1]} ps: {right}")
    if delay["e1"] is None or delay["l1"] is None:
        raise common.BenchError(f"detector: no decision to time at 1 ps: {right}")

    # supply of the 1 ps early pair over one whole REF period from its trial edge
    m = (t >= T2) & (t <= T2 + 8e-9 - 60e-12)
    tw = t[m]
    p_mw = float(-np.trapezoid(v["i(vpw)"][m], tw) / (tw[-1] - tw[0]) * vdd * 1e3)

    return {"pd_delay_ps": max(delay["e1"], delay["l1"]),
            "pd_delay_early_ps": delay["e1"],
            "pd_delay_late_ps": delay["l1"],
            "pd_resolves_ps": resolves,
            "pd_power_mw": p_mw,
            "pd_hold_ok": 1.0 if hold else 0.0}
