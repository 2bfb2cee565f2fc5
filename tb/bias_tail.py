"""Part bias_tail of the `blocks` bench: the fixed capacitance's bias tail after a band change.

Outside the default parts (make bias-tail; figures recorded in doc/attempts/fixed_cap.md): one
transient at fine 32 (dco_tune._bias_tail): band 63 from the start, 63 -> 64, band 0, 0 -> 127,
TAIL_N windows of TAIL_WIN after each change, each change fitted by a + b t + A exp(-t / tau) (the
line: the tail mirror's start-up drift; the exponential: the MOS gates' mean returning to cfb
through RBP, RBN), and what the exponential still has to go at SEARCH_WAIT (the band search's
settle = 8 REF cycles, 64 ns) and its rate then. About 4 CPU-minutes a corner (62 500 steps).
Figures, for each change (63_64, 0_127): cfix_tail64_CHANGE_khz (still to settle at 64 ns,
signed), cfix_rate64_CHANGE_khz_ns, cfix_tau_CHANGE_ns, cfix_tail_fit_CHANGE_khz (the fit's rms);
cfix_tail64_khz (the larger of the two, absolute); bias_tail_cpu_min. Data: bias_tail/bias_tail.csv.
"""
import os

import common
import dco_tune


def run(c):
    wd = common.workdir(c, "bias_tail")
    t0 = os.times()
    tail = dco_tune._bias_tail(c, wd, dco_tune.H)
    t1 = os.times()
    figs = {}
    for k, v in tail.items():
        figs[f"cfix_tail64_{k}_khz"] = v["res"] / 1e3
        figs[f"cfix_rate64_{k}_khz_ns"] = v["rate"] / 1e3 * 1e-9
        figs[f"cfix_tau_{k}_ns"] = v["tau"] * 1e9
        figs[f"cfix_tail_fit_{k}_khz"] = v["rms"] / 1e3
    figs["cfix_tail64_khz"] = max(abs(v["res"]) for v in tail.values()) / 1e3
    figs["bias_tail_cpu_min"] = ((t1.children_user - t0.children_user)
                                 + (t1.children_system - t0.children_system)) / 60
    return figs
