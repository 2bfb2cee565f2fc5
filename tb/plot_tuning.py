#!/usr/bin/env python3
"""Tuning plot of the DCO: each band's fine range (codes 0 to 63) against the band code.

    python3 tb/plot_tuning.py [--run "COMMAND"] RUN_DIR [OUT.png]

RUN_DIR is the dco_tune folder of a blocks run, holding bands.csv and locate.csv, e.g.
build/signoff/dev-dco.sim.blocks/spec/blocks/typ/dco_tune after
    signoff sim build/dev/dco.toml blocks --corner typ -D parts=dco_tune
OUT defaults to doc/plots/tuning_typ.png.  Left: every band measured (bars, fine 0 to 63) and the
located bands (dots, fine 32); right: the five bands either side of the one nearest 4.0 GHz.
The plot's footer names the run folder, the run's command (--run) and the tree's commit.  A
missing or garbled input fails.
"""
import csv
import math
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MARKS = (3.9, 4.0, 4.1)          # GHz: the coverage limits and the target


def read(path, cols):
    """Rows of a CSV as floats of the named columns; a missing column or a bad value fails."""
    rows = list(csv.DictReader(open(path)))
    if not rows:
        sys.exit(f"plot_tuning: {path} has no rows")
    out = []
    for n, r in enumerate(rows, 2):
        try:
            v = {k: float(r[k]) for k in cols}
        except (KeyError, TypeError, ValueError):
            sys.exit(f"plot_tuning: {path} line {n}: needs numbers in {', '.join(cols)}")
        if not all(math.isfinite(x) for x in v.values()):
            sys.exit(f"plot_tuning: {path} line {n}: a value that is not a number")
        out.append(v)
    return out


def commit():
    """The tree's commit, and whether it holds uncommitted changes (read only)."""
    try:
        h = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        return h + (", uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"


def panel(ax, bands, loc, codes, width):
    """Bars of the bands in codes (fine 0 to 63), dots of the located bands, the 3.9-4.1 marks."""
    sel = [b for b in bands if codes[0] <= b["code"] <= codes[1]]
    ax.vlines([b["code"] for b in sel], [b["f_fine0_hz"] / 1e9 for b in sel],
              [b["f_fine63_hz"] / 1e9 for b in sel], colors="tab:blue", linewidth=width,
              label="fine 0 to 63 (bands measured)")
    dots = [r for r in loc if codes[0] <= r["code"] <= codes[1]]
    if dots:
        ax.plot([r["code"] for r in dots], [r["f_fine32_hz"] / 1e9 for r in dots], "ko",
                markersize=4, label="fine 32 (bands located)")
    for f in MARKS:
        ax.axhline(f, color="tab:red", linestyle="--", linewidth=0.8)
    ax.set_xlabel("coarse band code")
    ax.set_ylabel("frequency (GHz)")
    ax.grid(True, color="0.85", linewidth=0.6)


def main():
    args = sys.argv[1:]
    made = ""
    if args[:1] == ["--run"]:
        if len(args) < 2:
            sys.exit(__doc__)
        made, args = args[1], args[2:]
    if not args:
        sys.exit(__doc__)
    run = args[0]
    out = args[1] if len(args) > 1 else os.path.join(ROOT, "doc", "plots", "tuning_typ.png")
    bands = read(os.path.join(run, "bands.csv"), ("code", "f_fine0_hz", "f_fine63_hz"))
    loc = read(os.path.join(run, "locate.csv"), ("code", "f_fine32_hz"))

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9.2, 5.0), dpi=100,
                                 gridspec_kw=dict(width_ratios=[1.4, 1]))
    panel(a1, bands, loc, (0, 127), 2.5)
    a1.set_xlim(-3, 130)
    a1.set_title("every band", fontsize=10)
    a1.legend(loc="upper right", fontsize=8)
    mid = min(bands, key=lambda b: abs(0.5 * (b["f_fine0_hz"] + b["f_fine63_hz"]) - 4.0e9))
    m = int(mid["code"])
    panel(a2, bands, loc, (m - 5, m + 5), 9)
    a2.set_xlim(m - 5.7, m + 5.7)
    zoom = [b[k] / 1e9 for b in bands if abs(b["code"] - m) <= 5 for k in ("f_fine0_hz", "f_fine63_hz")]
    pad = 0.05 * (max(zoom) - min(zoom))
    a2.set_ylim(min(zoom) - pad, max(zoom) + pad)
    a2.set_title(f"bands {m - 5} to {m + 5}, around 4.0 GHz", fontsize=10)
    fig.suptitle("DCO tuning: fine range (codes 0 to 63) of each coarse band; red: 3.9, 4.0, 4.1 GHz",
                 fontsize=11)
    src = f"tb/plot_tuning.py from {os.path.relpath(os.path.abspath(run), ROOT)} (bands.csv, locate.csv)"
    run_line = (f"run: {made}; " if made else "") + f"tree at {commit()}"
    fig.text(0.01, 0.035, src, fontsize=7, color="0.35")
    fig.text(0.01, 0.01, run_line, fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.06, 1, 0.95))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
