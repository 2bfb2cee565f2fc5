#!/usr/bin/env python3
"""CPU-minutes of make check: each step (GNU time's user + system, children included, written by
tb/check.sh into build/cpu/STEP.txt) and, inside the signoff steps, each command bench at each
corner (the `cpu_minutes` figure that the bench prints from its own and its children's times, read
from its run's command.log). The deck benches (pd_offset) and signoff's own work are the signoff
step's time less its command benches'. The total is set against CI's 200 CPU-minutes (a 2-core
machine has 2 hours) in a verdict line; a missing or garbled time file exits 1.

    python3 tb/cpu_report.py [--limit 200]
"""
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMIT = 200.0
_CPU = re.compile(r"^cpu_minutes\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def step_minutes(folder):
    """{step: CPU-minutes} from build/cpu/STEP.txt ('user system' in seconds); a garbled file fails."""
    out = {}
    for f in sorted(glob.glob(os.path.join(folder, "*.txt"))):
        text = open(f).read().split()
        if len(text) < 2:
            raise ValueError(f"{f}: no 'user system' times")
        out[os.path.basename(f)[:-4]] = (float(text[-2]) + float(text[-1])) / 60.0
    return out


def bench_minutes(signoff_dir):
    """{(config, bench, corner): CPU-minutes} from the command logs of signoff's run folders."""
    out = {}
    for log in sorted(glob.glob(os.path.join(signoff_dir, "*", "spec", "*", "*", "command.log"))):
        parts = log.split(os.sep)
        config, bench, corner = parts[-5], parts[-3], parts[-2]
        vals = _CPU.findall(open(log, errors="replace").read())
        if vals:
            out[(config, bench, corner)] = float(vals[-1])
    return out


def main():
    args = sys.argv[1:]
    limit = float(args[args.index("--limit") + 1]) if "--limit" in args else LIMIT
    steps = step_minutes(os.path.join(ROOT, "build", "cpu"))
    if not steps:
        print("cpu_report: no step times in build/cpu")
        return 1
    benches = bench_minutes(os.path.join(ROOT, "build", "signoff"))
    for (config, bench, corner), m in sorted(benches.items()):
        print(f"  bench {config}/{bench} at {corner}: {m:.1f}")
    for config in sorted({k[0] for k in benches}):
        print(f"  {config}: command benches {sum(m for k, m in benches.items() if k[0] == config):.1f}")
    for name, m in steps.items():
        print(f"  step {name}: {m:.1f}")
    total = sum(steps.values())
    print(f"CPU-minutes of make check: {total:.1f} (limit {limit:g})")
    if total <= limit:
        print(f"within the {limit:g} CPU-minute budget ({limit - total:.1f} to spare)")
    else:
        print(f"OVER the {limit:g} CPU-minute budget by {total - limit:.1f}: a 2-core machine would "
              f"miss CI's 2 hours")
    return 0


if __name__ == "__main__":
    sys.exit(main())
