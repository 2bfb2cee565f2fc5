#!/usr/bin/env python3
"""Command bench `blocks`: the block benches of one corner, each simulating this corner's netlists.

Parts (each a module in tb/ with run(corner) -> {figure: value}), run in this order in one process;
a later part may read what an earlier one measured in this same run: corner["prior"] holds the
figures printed so far, and each part's run folder ($SIGNOFF_DIR/PART) its files:
  dco_tune   band and fine sweeps of the DCO (cover_*, band_overlap, fine_*, ceff, desens)
  div_bench  highest frequency the divider chain divides (div_fmax_ghz)
  detector   the detector's decision delay (pd_delay_ps)
--parts a,b narrows the run while designing (signoff sim ... -D parts=a,b); 'all', the default
of signoff/pll.toml, runs every part.
A part that fails, or is missing, fails the bench (exit 1).
"""
import importlib
import os
import sys
import traceback

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402

PARTS = ["dco_tune", "div_bench", "detector"]


def main():
    c = common.corner()
    args = sys.argv[1:]
    sel = args[args.index("--parts") + 1] if "--parts" in args else "all"
    want = PARTS if sel == "all" else [p for p in sel.split(",") if p]
    if sel != "all":
        print(f"blocks: parts narrowed to {sel}: not a full run", file=sys.stderr)
    failed = []
    c["prior"] = {}
    for part in want:
        try:
            mod = importlib.import_module(part)
            figs = mod.run(c)
            c["prior"].update(figs)
            common.emit(figs)
        except Exception as e:  # a part that can't run is a failure, never a skip
            traceback.print_exc()
            print(f"blocks: part {part} failed: {e}", file=sys.stderr)
            failed.append(part)
    if failed:
        print(f"blocks: failed parts: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
