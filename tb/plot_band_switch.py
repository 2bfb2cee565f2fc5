#!/usr/bin/env python3
"""Band-switch plot: the DCO's frequency after one 63 to 64 switch through the coarse latch.

    python3 tb/plot_band_switch.py --run "COMMAND AT COMMIT" OUT.png CORNER=DIR [CORNER=DIR ...]

Each DIR is the band_switch folder of a blocks run (its windows.txt, written by tb/band_switch.py).
Left: each 1.2 ns window's frequency less band 64's, against the window's start after the latch
edge t_L; right: bit 5's switch node over 5 whole DCO cycles.  The footer names the run (--run).
A missing or garbled input fails.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    """(window starts ns, df kHz), (node starts ns, node V) from a windows.txt."""
    f, n, part = [], [], None
    for line in open(path):
        if line.startswith("after t_L"):
            part = f
            continue
        if line.startswith("sa5 over"):
            part = n
            continue
        if part is None or not line.strip():
            continue
        a, b = line.split()
        part.append((float(a), float(b)))
    if len(f) < 10 or len(n) < 10:
        raise SystemExit(f"{path}: too few windows ({len(f)}, {len(n)})")
    return f, n


def main():
    args = sys.argv[1:]
    run = ""
    if "--run" in args:
        i = args.index("--run")
        run = args[i + 1]
        args = args[:i] + args[i + 2:]
    if len(args) < 2:
        raise SystemExit(__doc__)
    out, dirs = args[0], [a.split("=", 1) for a in args[1:]]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4))
    for name, d in dirs:
        f, n = read(f"{d}/windows.txt")
        ax1.plot([x for x, _ in f], [y / 1e3 for _, y in f], label=name)
        ax2.plot([x for x, _ in n], [y for _, y in n], label=name)
    ax1.set_xlabel("window start after the latch edge (ns)")
    ax1.set_ylabel("f - f(band 64) (MHz)")
    ax1.set_ylim(-12, 8)
    ax1.axhline(0, color="k", lw=0.5)
    ax1.grid(alpha=0.3)
    ax1.legend(fontsize=8)
    ax2.set_xlabel("after the latch edge (ns)")
    ax2.set_ylabel("sa5, mean of 5 cycles (V)")
    ax2.grid(alpha=0.3)
    fig.suptitle("63 to 64 through the coarse latch, fine 32", fontsize=10)
    fig.text(0.01, 0.01, run, fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=100)


if __name__ == "__main__":
    main()
