"""Part detector of the `blocks` bench: sa_latch + sr_latch at this corner, nominal devices,
with both inputs driven as in the loop (spice/pll_top.spice): REF from a 50 ohm source with a
100 ps 0-100 % ramp through ref_buf and the REF wire's 5 fF; DIV through div_drv (div32's
driver, its wire loads) from a 100 ps ramp standing for the last TSPC stage.

1. The tie: tb/pd_offset.sp itself (the deck of row pd_offset) on this corner's nominal
   netlists: the skew (DIV 50 % minus REF 50 % at the detector's ports) at which the decision
   flips, the mean over both previous decisions, and the paths' delay difference dq it measures.
2. Decision delay: one deck holds a detector for each skew tie +- SKEWS, each with its own ref_buf
   and div_drv (so that every input sees the loop's load), fed from one ideal source through its
   own 50 ohm and from its own DIV ramp aimed with dq. Two REF cycles at 125 MHz: in the first each
   detector takes the opposite decision (DIV PRESET early or late), so that the trial edge of the
   second cycle must change `early`; the run goes on to just before the third REF rise, through
   the REF fall where the logic takes `early` (DR-4). Each skew is measured at the detector's
   ports and must lie within SKEW_TOL of its aim. Trap, at most TMAX a step.

Figures:
  pd_tie_ps          the nominal tie (the model's detector offset, DR-13);
  pd_delay_ps        REF 50 % at the detector to `early` 50 %, worse of the two signs at 1 ps
                     from the tie (the delay the logic flow times `early` from, DR-4);
  pd_delay_early_ps, pd_delay_late_ps   the two signs at 1 ps from the tie;
  pd_resolves_ps     smallest |skew - tie| of SKEWS at which both signs decide right (a part
                     failure if none does);
  pd_power_mw        supply of the 1 ps early detector and its ref_buf over one whole REF period
                     (the source's own drive of ref_buf's first gate not counted);
  pd_hold_ok         1 when every pair's `early` holds its decision from before REF falls to just
                     before the next REF rise, else 0;
  pd_ref_edge_ps, pd_div_edge_ps   REF's and DIV's 10-90 % rise at the detector's ports (ref_buf
                     and div_drv are sized for equal edges: the tie moves about 0.2 ps a ps of
                     edge difference).
"""
import os
import re

import numpy as np

import common

ROOT = common.ROOT
TR = 100e-12           # the reference source's and the DIV stand-in's ramps, 0 to 100 %
RSRC = 50              # the reference source's impedance, ohm
SKEWS = [0.5, 1.0, 2.0]  # ps from the tie
SKEW_TOL = 0.2         # ps: each detector's measured skew against its aim (the first cycle's
                       # opposite decisions kick the two inputs back unlike: about 0.06 ps typ)
PRESET = 100e-12       # first-cycle DIV offset that sets the opposite decision
T1, T2 = 0.5e-9, 8.5e-9  # source rises; high 4 ns of each 8 ns
TMAX = 2e-12
TSTOP = T2 + 8e-9 - 50e-12


def _pairs():
    """(name, skew from the tie in s) of every pair: e = DIV early by s, l = DIV late by s."""
    out = []
    for s in SKEWS:
        tag = f"{s:g}".replace(".", "p")
        out.append((f"e{tag}", -s * 1e-12))
        out.append((f"l{tag}", s * 1e-12))
    return out


def _tie(c, d):
    """tb/pd_offset.sp on this corner's nominal netlists: (tie, dq) in ps."""
    path = os.path.join(ROOT, "tb", "pd_offset.sp")
    if not os.path.isfile(path):
        raise common.BenchError("tb/pd_offset.sp is missing")
    body = open(path).read().split("\n", 1)[1]
    deck = "* detector: tie (tb/pd_offset.sp, nominal)\n" + common.includes(c) + body
    out = common.ngspice(deck, d, name="tie.sp")
    figs = common.figures(out)
    tie = common.need(figs, "offset_ps", "detector tie")
    m = re.findall(r"\(dq\): ([-+0-9.eE]+) ps", out)
    if not m:
        raise common.BenchError("detector tie: no dq in the deck's output")
    return tie, float(m[-1])


def _deck(c, tie, dq):
    src = (f"Vsrc rsrc 0 PWL(0 0 {T1:.4e} 0 {T1 + TR:.4e} {{vdd}} {T1 + 4e-9:.4e} {{vdd}} "
           f"{T1 + 4e-9 + TR:.4e} 0 {T2:.4e} 0 {T2 + TR:.4e} {{vdd}} {T2 + 4e-9:.4e} {{vdd}} "
           f"{T2 + 4e-9 + TR:.4e} 0)")
    lines = ["* detector: sa_latch + sr_latch behind ref_buf and div_drv, decision delay, resolution, "
             "power, hold",
             common.includes(c).rstrip(),
             ".option method=trap",
             "Vdd vdd 0 {vdd}",
             "Vpw vpw 0 {vdd}",
             "* the reference source: 100 ps 0-100 % ramps, as the loop bench's; 50 ohm for each pair",
             src]
    for name, skew in _pairs():
        pre = PRESET if skew < 0 else -PRESET      # first cycle: the opposite decision
        # DIV at the detector crosses dq after q for equal source times: aim q by -dq
        q1 = T1 + TR / 2 + pre - dq * 1e-12 - TR / 2
        q2 = T2 + TR / 2 + (tie * 1e-12 + skew) - dq * 1e-12 - TR / 2
        sup = "vpw" if name == "e1" else "vdd"
        lines += [f"Rs{name} rsrc ri{name} {RSRC}",
                  f"Xrb{name} ri{name} r{name} {sup} 0 ref_buf",
                  f"XWr{name} r{name} 0 cparasitic C=5f",
                  f"Vq{name} q{name} 0 PWL(0 0 {q1:.6e} 0 {q1 + TR:.6e} {{vdd}} {T1 + 4e-9:.6e} {{vdd}} "
                  f"{T1 + 4e-9 + TR:.6e} 0 {q2:.6e} 0 {q2 + TR:.6e} {{vdd}} {T2 + 4e-9:.6e} {{vdd}} "
                  f"{T2 + 4e-9 + TR:.6e} 0)",
                  f"Xdrv{name} q{name} d{name} vdd 0 div_drv",
                  f"XWq{name} q{name} 0 cparasitic C=1f",
                  f"XWd{name} d{name} 0 cparasitic C=5f",
                  f"Xsa{name} r{name} d{name} op{name} on{name} {sup} 0 sa_latch",
                  f"Xsr{name} on{name} op{name} q{name}o qb{name} {sup} 0 sr_latch",
                  f"Cf{name} q{name}o 0 2f"]
    nodes = ["i(vpw)"]
    for n, _ in _pairs():
        nodes += [f"v(r{n})", f"v(d{n})", f"v(q{n}o)"]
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
    tie, dq = _tie(c, d)
    deck, nodes = _deck(c, tie, dq)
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

    t_fall = T2 + 4e-9                      # the source starts to fall
    right, delay, hold = {}, {}, True
    for name, skew in _pairs():
        tref = _cross(t, v[f"v(r{name})"], th, T2)
        tdiv = _cross(t, v[f"v(d{name})"], th, T2 - 1e-9)
        if tref is None or tdiv is None:
            raise common.BenchError(f"detector {name}: no REF or DIV edge in the trial cycle")
        got = (tdiv - tref) * 1e12
        if abs(got - (tie + skew * 1e12)) > SKEW_TOL:
            raise common.BenchError(f"detector {name}: skew {got:.4f} ps, aimed at "
                                    f"{tie + skew * 1e12:.4f} ps")
        q = v[f"v(q{name}o)"]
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

    # the inputs' edges at the detector, 10-90 %, trial cycle of the 1 ps early pair
    edges = {}
    for k, node in (("ref", "v(re1)"), ("div", "v(de1)")):
        a10 = _cross(t, v[node], 0.1 * vdd, T2 - 1e-9)
        a90 = _cross(t, v[node], 0.9 * vdd, T2 - 1e-9)
        if a10 is None or a90 is None or a90 <= a10:
            raise common.BenchError(f"detector: no {k} edge to time")
        edges[k] = (a90 - a10) * 1e12

    # supply of the 1 ps early pair (detector and ref_buf) over one whole REF period from its
    # trial edge
    m = (t >= T2) & (t <= T2 + 8e-9 - 60e-12)
    tw = t[m]
    p_mw = float(-np.trapezoid(v["i(vpw)"][m], tw) / (tw[-1] - tw[0]) * vdd * 1e3)

    return {"pd_tie_ps": tie,
            "pd_delay_ps": max(delay["e1"], delay["l1"]),
            "pd_delay_early_ps": delay["e1"],
            "pd_delay_late_ps": delay["l1"],
            "pd_resolves_ps": resolves,
            "pd_power_mw": p_mw,
            "pd_hold_ok": 1.0 if hold else 0.0,
            "pd_ref_edge_ps": edges["ref"],
            "pd_div_edge_ps": edges["div"]}
