#!/usr/bin/env python3
"""The quick behavioural loop (make check): behavioural DCO, buffer, divider /32, detector and
fabric buffer (tb/behav, B sources) around the real SystemVerilog filter in d_cosim (Icarus),
through the same deck and steps as the loop bench (tb/loop.py): presets in an open-loop segment
of the deck, then a 20 ps phase error of each sign. Standalone: no kit models, no signoff.

    python3 tb/behav_loop.py [--kf 115e3] [--f0 4.0013e9]

Prints lock_cycles per sign; fails (exit 1) if either sign does not lock within 40 cycles.
Runs in build/behav_loop/; two ngspice processes at once (BENCH_JOBS to change).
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
    if "--kf" in args:
        beh["beh_kf"] = float(args[args.index("--kf") + 1])
    if "--f0" in args:
        beh["beh_f0"] = float(args[args.index("--f0") + 1])
    folder = os.path.join(common.ROOT, "build", "behav_loop")
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    pre = ("* behavioural loop: typical supply and temperature, no kit models\n"
           ".param vdd=1.2\n.temp 27\n" + loop.behav_includes(loop.BLOCKS)
           + f".include {os.path.join(common.ROOT, 'spice', 'pll_top.spice')}\n")
    # shorter than the bench: 10 ns of settling (the behavioural DCO starts at once), 2 timed
    # DIV periods, 64 closed-loop cycles (lock is judged on the last 16, as in the bench), and a
    # 2.5 ps max step (100 a DCO cycle): the stand-ins' edges are smooth over several steps and
    # keep their sub-step timing; the bench itself runs at 5 ps (50 a cycle, transistor edges)
    s = loop.Setup(loop.BLOCKS, pre, 1.2, folder, t_settle=10e-9, n_meas=2, n_cycles=64,
                   tmax=2.5e-12, jobs=common.jobs(), beh_dco=beh)
    figs = loop.run_all(s)
    common.emit(figs)
    ok = figs["lock_cycles"] <= LOCK_MAX and figs["preset_residual_units"] <= 0.5
    print(f"behavioural loop: lock {figs['lock_cycles_pos']} (+20 ps), {figs['lock_cycles_neg']} "
          f"(-20 ps) cycles, limit {LOCK_MAX}: {'passed' if ok else 'FAILED'}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    try:
        main()
    except common.BenchError as e:
        print(f"behav_loop: {e}", file=sys.stderr)
        sys.exit(1)
