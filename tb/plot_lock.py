#!/usr/bin/env python3
"""Plot the lock transient: phase error at the detector's inputs against reference cycle, both
signs of the 20 ps step (or the one sign of the two-run form's transistor run), from the loop
bench's lock_transient.csv.

    python3 tb/plot_lock.py RUN_FOLDER OUT.png [RUN_COMMAND]
    (make loop: RUN_FOLDER = build/signoff/pll.sim.loop/spec/loop/typ)
The plot names its run by RUN_COMMAND (default: make loop's) and the commit of the tree.
"""
import csv
import os
import subprocess
import sys

RUN = "make loop (signoff sim signoff/pll.toml loop --corner typ -D loopform=full)"


def commit():
    """Short hash of HEAD, with '+ uncommitted changes' when the tree differs from it."""
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                           check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        sys.exit("plot_lock: no git commit to name the run by")
    return h + (" + uncommitted changes" if dirty else "")

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def find_csv(folder):
    for root, _, files in os.walk(folder):
        if "lock_transient.csv" in files:
            return os.path.join(root, "lock_transient.csv")
    sys.exit(f"plot_lock: no lock_transient.csv under {folder}")


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    run = sys.argv[3] if len(sys.argv) == 4 else RUN
    path = find_csv(sys.argv[1])
    meta = {}
    rows = []
    with open(path) as fh:
        for line in fh:
            if line.startswith("#"):
                for tok in line[1:].split():
                    if "=" in tok:
                        k, v = tok.split("=", 1)
                        meta[k] = v
                continue
            rows.append(line)
    data = list(csv.DictReader(rows))
    cyc = [int(r["cycle"]) for r in data]
    fig, ax = plt.subplots(figsize=(7.5, 4.2), dpi=110)
    drawn = 0
    for key, lab, col, lk in (("err_pos_ps", "+20 ps step", "tab:blue", meta.get("lock_pos")),
                              ("err_neg_ps", "-20 ps step", "tab:red", meta.get("lock_neg"))):
        if key not in data[0]:      # the two-run form's transistor run has one sign only
            continue
        drawn += 1
        e = [float(r[key]) for r in data]
        ax.plot(cyc, e, ".-", color=col, lw=1, ms=3, label=f"{lab} (lock at cycle {lk})")
        if lk is not None:
            ax.axvline(int(lk), color=col, ls=":", lw=1)
        m = sum(e[-16:]) / 16
        ax.fill_between(cyc, m - 2.5, m + 2.5, color=col, alpha=0.08, lw=0)
    if not drawn:
        sys.exit(f"plot_lock: no err_pos_ps or err_neg_ps column in {path}")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("DIV rise - REF rise (ps)")
    beh = meta.get("blocks_behavioural", "none")
    ax.set_title("Lock from preset codes (coarse %s, fine %s); behavioural blocks: %s"
                 % (meta.get("coarse"), meta.get("fine"), beh), fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    # the run named by its command and commit, never by a path of the machine
    fig.text(0.01, 0.01, "bands: +-2.5 ps about the mean of the last 16 cycles (lock window). "
             "Made by tb/plot_lock.py from the run `%s` at commit %s." % (run, commit()), fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[2])), exist_ok=True)
    fig.savefig(sys.argv[2])
    print(f"plot_lock: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
