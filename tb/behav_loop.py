#!/usr/bin/env python3
"""The quick behavioural loop (make check): behavioural reference buffer, DCO, buffer, divider /32,
detector and fabric buffer (tb/behav, B sources and ideal delay lines) around the real
SystemVerilog filter in d_cosim (Icarus), through the same deck and steps as the loop bench
(tb/loop.py, form full): presets in an open-loop segment of the deck, the detector's tie from a
sweep of REF across DIV, then a 20 ps phase error of each sign at the detector. Standalone: no
kit models, no signoff.

    python3 tb/behav_loop.py [--kf 115e3] [--f0 4.0013e9] [--tie 0] [--tie-only]

Prints lock_cycles per sign and the stand-in detector's tie; fails (exit 1) if either sign does
not lock within 40 cycles, the preset residual is over 0.5 unit, or the tie is more than 5 ps
from the one asked (beh_tie): the stand-in ties about 3.5 ps late at beh_tie = 0 (its two inputs'
edges differ; the loop bench's settling run calibrates it, doc/failures.md), and a swapped
detector input or polarity fails the tie sweep itself. Runs in build/behav_loop/; BENCH_JOBS ngspice processes at once
(3 by default); about 3.3 CPU-minutes.
--tie-only stops after the presets and the tie sweep (no closed runs; about 0.7 CPU-minutes): the
planted fault pll_top_detector_swapped's command, whose failure the tie sweep itself prints. The
behavioural loop's lock at each sign stays in CI as the loop bench's settling runs at slow and fast.
"""
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import loop  # noqa: E402

LOCK_MAX = 40


def main():
    args = sys.argv[1:]
    beh = {}
    for opt, key in (("--kf", "beh_kf"), ("--f0", "beh_f0"), ("--tie", "beh_tie")):
        if opt in args:
            beh[key] = float(args[args.index(opt) + 1])
    tie_only = "--tie-only" in args
    folder = os.path.join(common.ROOT, "build", "behav_loop")
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    pre = ("* behavioural loop: typical supply and temperature, no kit models\n"
           ".param vdd=1.2\n.temp 27\n" + loop.behav_includes(loop.BLOCKS, kit=False)
           + f".include {os.path.join(common.ROOT, 'spice', 'pll_top.spice')}\n")
    # 10 ns of settling (the behavioural DCO starts at once) and the bench's own 5 ps max step, as
    # its settling run: the stand-ins' edges (20 to 26 ps) span several steps and keep their
    # timing between time points (2.5 ps gave the same locks, 16 and 26, for 5.0 CPU-minutes
    # against 3.3)
    s = loop.Setup(loop.BLOCKS, pre, 1.2, folder, t_settle=10e-9, n_meas=1,
                   tmax=loop.T_STEP, jobs=int(os.environ.get("BENCH_JOBS", "3")), beh=beh)
    tie_want = s.beh["beh_tie"] * 1e12
    if tie_only:
        s.vvp = loop.compile_logic(s.dir)
        p = loop.presets(s, lambda m: print(m, file=sys.stderr))
        tie = loop.tie_run(s, p)
        figs = dict(preset_residual_units=abs(p["residual"]), tie_ps=tie["tie"] * 1e12)
        common.emit(figs)
        ok = figs["preset_residual_units"] <= 0.5 and abs(figs["tie_ps"] - tie_want) <= 5.0
        print(f"behavioural loop (presets and tie sweep only): residual "
              f"{figs['preset_residual_units']:.2f} unit; tie {figs['tie_ps']:+.2f} ps (asked "
              f"{tie_want:+.2f}): {'passed' if ok else 'FAILED'}")
        sys.exit(0 if ok else 1)
    figs = loop.run_all(s, dict(name="typ", temp=27.0), "full",
                        log=lambda m: print(m, file=sys.stderr))
    common.emit(figs)
    ok = (figs["lock_cycles"] <= LOCK_MAX and figs["preset_residual_units"] <= 0.5
          and abs(figs["tie_ps"] - tie_want) <= 5.0)
    print(f"behavioural loop: lock {figs['lock_cycles_pos']} (+20 ps), {figs['lock_cycles_neg']} "
          f"(-20 ps) cycles, limit {LOCK_MAX}; tie {figs['tie_ps']:+.2f} ps (asked "
          f"{tie_want:+.2f}): {'passed' if ok else 'FAILED'}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, loop.ms.MeasureError) as e:
        print(f"behav_loop: {e}", file=sys.stderr)
        sys.exit(1)
