#!/usr/bin/env python3
"""Bias tail plot: the DCO's frequency after a band change, less the fitted line, at each corner.

    python3 tb/plot_bias_tail.py [--run "COMMAND"] SPEC_DIR [OUT.png]

SPEC_DIR is a blocks run's spec folder holding CORNER/bias_tail/bias_tail.csv (part bias_tail's
run), e.g. build/signoff/pll.sim.blocks/spec/blocks.  OUT defaults to doc/plots/bias_tail.png.
Each change (63 -> 64, 0 -> 127) at each corner: the windows' frequency less the line a + b t of
dco_tune's fit (the tail mirror's start-up drift), so what is left is the fixed capacitance's
bias returning, and the 64 ns of the band search's wait.  The footer names the command (--run)
and the tree's commit.  A missing or garbled input fails.
"""
import csv
import math
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import dco_tune  # noqa: E402

CORNERS = ("typ", "slow", "fast")


def read(path):
    """{change: (t s, f Hz)} of a bias_tail.csv; a missing file or a bad value fails."""
    if not os.path.isfile(path):
        sys.exit(f"plot_bias_tail: {path} is missing")
    out = {}
    for n, r in enumerate(csv.DictReader(open(path)), 2):
        try:
            t, f = float(r["t_ns"]) * 1e-9, float(r["f_hz"])
            ch = r["change"]
        except (KeyError, TypeError, ValueError):
            sys.exit(f"plot_bias_tail: {path} line {n}: needs change, t_ns and f_hz")
        if not (math.isfinite(t) and math.isfinite(f)):
            sys.exit(f"plot_bias_tail: {path} line {n}: a value that is not a number")
        out.setdefault(ch, ([], []))
        out[ch][0].append(t)
        out[ch][1].append(f)
    if not out:
        sys.exit(f"plot_bias_tail: {path} has no rows")
    return {k: (np.array(a), np.array(b)) for k, (a, b) in out.items()}


def main():
    args = sys.argv[1:]
    run = None
    if "--run" in args:
        i = args.index("--run")
        run = args[i + 1]
        del args[i:i + 2]
    if not args:
        sys.exit(__doc__)
    spec = args[0]
    out = args[1] if len(args) > 1 else os.path.join(ROOT, "doc", "plots", "bias_tail.png")
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for ax, ch, title in zip(axes, ("0_127", "63_64"), ("band 0 -> 127", "band 63 -> 64")):
        for cn in CORNERS:
            d = read(os.path.join(spec, cn, "bias_tail", "bias_tail.csv"))
            if ch not in d:
                sys.exit(f"plot_bias_tail: {cn}: no change {ch}")
            t, f = d[ch]
            sel = t >= dco_tune.TAIL_FIT_FROM
            a, b, A, tau, _ = dco_tune._tail_fit(t[sel], f[sel])
            ax.plot(t * 1e9, (f - a - b * t) / 1e3, "o-", ms=3,
                    label=f"{cn}: tau {tau * 1e9:.1f} ns, {A * math.exp(-64e-9 / tau) / 1e3:+.2f} kHz at 64 ns")
        ax.axvline(64, color="k", lw=0.8, ls="--")
        ax.axhspan(-20, 20, color="0.9")
        ax.set_title(title, fontsize=10)
        ax.set_xlabel("time after the change (ns)")
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("frequency less the fitted line (kHz)")
    axes[0].set_ylim(-80, 60)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    fig.text(0.01, 0.01, f"{run or 'blocks run'} at commit {commit}; grey: +-20 kHz", fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
