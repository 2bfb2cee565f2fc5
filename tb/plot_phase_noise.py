#!/usr/bin/env python3
"""Plot the DCO's phase noise by source from a blocks run (tb/phase_noise.py's pn_by_source.csv).

    python3 tb/plot_phase_noise.py RUN_CORNER_FOLDER OUT.png [TITLE]

RUN_CORNER_FOLDER is the corner's run folder of a blocks run (the one holding phase_noise/).
Draws the total, each source group above -170 dBc/Hz at 1 MHz, and the specification's
-108 dBc/Hz at 1 MHz.  Fails on a missing or garbled file.
"""
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"pair": "cross-coupled pair", "tail": "tail device", "bias": "bias mirror",
          "coil": "coil loss", "fine": "fine bank and drivers", "coarse": "coarse bank",
          "cfix": "fixed capacitances", "buf": "dco_buf load", "other": "other"}


def read(path):
    if not os.path.isfile(path):
        sys.exit(f"plot_phase_noise: {path} is missing")
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows:
        sys.exit(f"plot_phase_noise: {path} has no rows")
    cols = {k: [] for k in rows[0]}
    for r in rows:
        for k, v in r.items():
            try:
                cols[k].append(float(v))
            except (TypeError, ValueError):
                sys.exit(f"plot_phase_noise: {path}: unreadable value {v!r} in {k}")
    return cols


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    run, out = sys.argv[1], sys.argv[2]
    title = sys.argv[3] if len(sys.argv) > 3 else "DCO phase noise by source"
    cols = read(os.path.join(run, "phase_noise", "pn_by_source.csv"))
    f = [x / 1e6 for x in cols["offset_hz"]]
    i1 = min(range(len(f)), key=lambda i: abs(f[i] - 1.0))
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.semilogx(f, cols["total_dbc"], "k", lw=2, label=f"total ({cols['total_dbc'][i1]:.1f} at 1 MHz)")
    for k, lab in LABELS.items():
        col = f"{k}_dbc"
        if col in cols and cols[col][i1] > -170:
            ax.semilogx(f, cols[col], lw=1, label=f"{lab} ({cols[col][i1]:.1f})")
    ax.plot([1.0], [-108], "rv", label="limit -108 at 1 MHz")
    ax.set_xlabel("offset (MHz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_ylim(-175, max(cols["total_dbc"]) + 5)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
