#!/usr/bin/env python3
"""The logic bench (command bench `logic`, row logic_bench): the product logic in Icarus.

    python3 tb/rtl/run.py [--corners typ,slow,fast] [--builtin] [--figure]

1. tb/rtl/tb_logic.sv: pi_filter and therm_dec (through tb/rtl/ctrl_cosim.sv, the d_cosim wrapper
   of the first loop) against a golden model of the filter, step for step.
2. tb/rtl/tb_pll.sv: pll_ctrl with its loops closed around the real-number model
   model/pll_analog.sv, one Icarus run a case, at each corner's fitted parameters
   model/params/CORNER.txt (written by model/fit_params.py from a named blocks run). A corner
   whose parameter file is missing fails (it is not skipped); --builtin runs the model's
   built-in placeholder values instead, for a quick look while designing, and says so.
   reset_x, random_regs, no_cnt_clk and divrst are about the logic alone, not the corner: they
   run at the first corner only. Every case runs on the register defaults (DR-28).
3. tb/rtl/tb_cosim.sv: the d_cosim shell (tb/cosim/pll_ctrl_cosim.sv) with a register file
   written by tb/cosim/regs.py, as the loop deck drives it; and without a file (it must stop).
4. tb/cosim/shell_check.sp: the shell in ngspice's d_cosim (Icarus), digital stimuli only, each
   measure against its known answer.
5. yosys reads rtl/ (read_slang) and synthesises pll_ctrl; an inferred latch is a failure.
It prints `failures = N` and `N passed, N failed`, and exits 1 on a failed check, or, with
--figure (signoff's bench `logic`, whose row judges `failures`), only when it cannot run.

Every check of every run is counted. Prints per run its counts and user+system CPU seconds,
then `failures = N` (for signoff) and the closing line `N passed, N failed`; exits non-zero on
any failure, a compile error, or a run that did not print its closing line.
"""
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BUILD = os.path.join(ROOT, "build", "rtl")
RTL = ["pi_filter.sv", "therm_dec.sv", "regs.sv", "sync2.sv", "sync2_pos.sv", "band_counter.sv",
       "band_search.sv", "lock_det.sv", "gain_cal.sv", "seq.sv", "pll_ctrl.sv"]
CASES = ["reset_x", "cold", "gain_lo", "gain_hi", "landing", "divrst", "fail_high", "fail_low", "reset_mid", "dr11", "wrong_band", "gear",
         "handover", "lock_spread", "lock_run", "lock_rail", "ramp", "random_regs", "no_cnt_clk"]
ONCE = {"random_regs", "no_cnt_clk", "reset_x", "divrst"}
IVFLAGS = ["-g2012", "-Wall", "-Wno-sensitivity-entire-vector", "-Wno-sensitivity-entire-array",
           "-Wno-timescale"]


def cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def compile_tb(out, files):
    p = subprocess.run(["iverilog"] + IVFLAGS + ["-o", out] + files, cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    msgs = [l for l in p.stdout.splitlines() if "sorry: constant selects" not in l]
    if p.returncode != 0:
        print("\n".join(msgs))
        return False
    return True


def counts(text):
    """(passed, failed) from a run's last closing line "[case NAME: ]N passed, N failed", or None."""
    m = re.findall(r"^(?:case \S+: )?(\d+) passed, (\d+) failed$", text, re.M)
    return (int(m[-1][0]), int(m[-1][1])) if m else None


def latch_count(stat):
    """Latches in yosys' `stat` output (cells named $_DLATCH...), or None without a cell count."""
    if not re.search(r"^\s+\d+ cells$", stat, re.M):
        return None
    return sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_DLATCH\S*", stat, re.M))


def run_vvp(vvp, args, log):
    """One simulation; returns (passed, failed) from its closing line, or None."""
    p = subprocess.run(["vvp", "-N", vvp] + args, cwd=ROOT, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as f:
        f.write(p.stdout)
    for line in p.stdout.splitlines():
        if line.startswith("FAIL"):
            print("    " + line)
    r = counts(p.stdout)
    if r is None:
        print(f"    no closing line (exit {p.returncode}); log {os.path.relpath(log, ROOT)}")
    return r


SHELL_KNOWN = dict(c15=70, k15=40, s15=0, d15=0, f39=1.2, f40=0, s23=4, k23=43, s390=5)


def shell_in_ngspice():
    """tb/cosim/shell_check.sp in a fresh folder: each measure equals its known answer."""
    d = os.path.join(BUILD, "cosim_ng")
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    sys.path.insert(0, os.path.join(ROOT, "tb", "cosim"))
    import regs  # noqa: E402
    regs.preset_file(os.path.join(d, "regs.hex"), 70, 40,
                     dict(beta_acq=3, alpha_acq=24, beta_trk=1, alpha_trk=8, gear_rev=8))
    if not compile_tb(os.path.join(d, "pll_ctrl_cosim.vvp"),
                      [os.path.join("rtl", f) for f in RTL] + ["tb/cosim/pll_ctrl_cosim.sv"]):
        print("  d_cosim shell in ngspice: compile FAILED")
        return False
    shutil.copy(os.path.join(ROOT, "tb", "cosim", "shell_check.sp"), d)
    p = subprocess.run(["ngspice", "-b", "shell_check.sp"], cwd=d, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(d, "shell_check.log"), "w") as f:
        f.write(p.stdout)
    got = {m.group(1): float(m.group(2)) for m in
           re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", p.stdout, re.M)}
    bad = [k for k, v in SHELL_KNOWN.items() if k not in got or abs(got[k] - v) > 1e-3]
    ok = p.returncode == 0 and not bad and not re.search(r"^Error|error:", p.stdout, re.M)
    print(f"  d_cosim shell in ngspice: {'ok' if ok else 'FAILED'} (exit {p.returncode}; "
          + ", ".join(f"{k} {got.get(k, 'missing')}" for k in SHELL_KNOWN) + ")")
    return ok


def yosys_check():
    """Yosys reads rtl/ with read_slang and synthesises pll_ctrl: no error, no latch."""
    log = os.path.join(BUILD, "yosys.log")
    files = " ".join(os.path.join("rtl", f) for f in RTL)
    p = subprocess.run(["yosys", "-p", f"read_slang {files}; hierarchy -top pll_ctrl; "
                        "synth -top pll_ctrl; stat"], cwd=ROOT, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as f:
        f.write(p.stdout)
    nl = latch_count(p.stdout)
    cells = re.findall(r"^\s+(\d+) cells$", p.stdout, re.M)
    ok = p.returncode == 0 and nl == 0
    print(f"  yosys: {'ok' if ok else 'FAILED'} (exit {p.returncode}, latches {nl}, "
          f"cells {cells[-1] if cells else '?'})")
    return ok


def main():
    args = sys.argv[1:]
    corners = (args[args.index("--corners") + 1] if "--corners" in args else "typ,slow,fast").split(",")
    builtin = "--builtin" in args
    os.makedirs(BUILD, exist_ok=True)
    passed = failed = 0
    t0 = cpu()

    # 1. the filter against its golden model
    vvp = os.path.join(BUILD, "tb_logic.vvp")
    if compile_tb(vvp, [os.path.join("rtl", f) for f in RTL]
                  + ["tb/rtl/ctrl_cosim.sv", "tb/rtl/tb_logic.sv"]):
        r = run_vvp(vvp, [], os.path.join(BUILD, "tb_logic.log"))
    else:
        r = None
    if r is None:
        failed += 1
    else:
        passed += r[0]; failed += r[1]
    print(f"  filter and decoder (tb_logic): {r[0] if r else 0} passed, {r[1] if r else 1} failed")

    # 2. pll_ctrl around the real-number model
    vvp = os.path.join(BUILD, "tb_pll.vvp")
    if not compile_tb(vvp, [os.path.join("rtl", f) for f in RTL] + ["model/pll_analog.sv", "tb/rtl/tb_pll.sv"]):
        print("  tb_pll: compile failed")
        failed += 1
    else:
        for i, corner in enumerate(corners):
            pfile = os.path.join(ROOT, "model", "params", f"{corner}.txt")
            if builtin:
                pargs, label = [], f"{corner} (BUILT-IN placeholder parameters, not a corner)"
            elif os.path.isfile(pfile):
                pargs, label = [f"+params={pfile}"], f"{corner} ({os.path.relpath(pfile, ROOT)})"
            else:
                print(f"  corner {corner}: model/params/{corner}.txt is missing: FAILED")
                failed += 1
                continue
            print(f"  corner {label}")
            for case in CASES:
                if case in ONCE and i > 0:
                    continue
                c0 = cpu()
                r = run_vvp(vvp, [f"+case={case}"] + pargs,
                            os.path.join(BUILD, f"tb_pll_{corner}_{case}.log"))
                if r is None:
                    failed += 1
                    print(f"    {case}: FAILED (no result)")
                    continue
                passed += r[0]; failed += r[1]
                print(f"    {case}: {r[0]} passed, {r[1]} failed ({cpu() - c0:.1f} CPU-s)")

    # 3. the d_cosim shell as the loop deck drives it, with a register file from regs.py; and
    #    without one (it must stop, not run on defaults)
    cdir = os.path.join(BUILD, "cosim")
    os.makedirs(cdir, exist_ok=True)
    vvp = os.path.join(cdir, "tb_cosim.vvp")
    if compile_tb(vvp, [os.path.join("rtl", f) for f in RTL]
                  + ["tb/cosim/pll_ctrl_cosim.sv", "tb/rtl/tb_cosim.sv"]):
        sys.path.insert(0, os.path.join(ROOT, "tb", "cosim"))
        import regs  # noqa: E402
        hexf = os.path.join(cdir, "regs.hex")
        regs.preset_file(hexf, 70, 40, dict(beta_acq=3, alpha_acq=24, beta_trk=1, alpha_trk=8,
                                            gear_rev=8))
        pulses = f"+pulses={regs.load_pulses(regs.preset_regs(70, 40, dict(beta_acq=3, alpha_acq=24, beta_trk=1, alpha_trk=8, gear_rev=8)))}"
        p = subprocess.run(["vvp", "-N", vvp, pulses], cwd=cdir, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
        r = counts(p.stdout)
        for line in p.stdout.splitlines():
            if line.startswith("FAIL"):
                print("    " + line)
        if r:
            passed += r[0]; failed += r[1]
        else:
            failed += 1
        print(f"  d_cosim shell (tb_cosim): {r[0] if r else 0} passed, {r[1] if r else 1} failed")
        os.remove(hexf)
        p = subprocess.run(["vvp", "-N", vvp, pulses], cwd=cdir, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
        stopped = "regs.hex missing" in p.stdout and not re.search(r"^\d+ passed", p.stdout, re.M)
        print(f"  d_cosim shell without regs.hex: {'stops' if stopped else 'RAN ON: FAILED'}")
        passed += stopped; failed += not stopped
    else:
        print("  tb_cosim: compile failed")
        failed += 1

    # 4. the shell in ngspice's d_cosim (Icarus), digital stimuli only: tb/cosim/shell_check.sp
    ok = shell_in_ngspice()
    passed += ok; failed += not ok

    # 5. synthesis reads it
    if yosys_check():
        passed += 1
    else:
        failed += 1

    print(f"  CPU time (user + system of the simulations and yosys): {cpu() - t0:.1f} s")
    print(f"failures = {failed}")
    print(f"{passed} passed, {failed} failed")
    # --figure (signoff's bench `logic`): the bench ran, and its row judges `failures`; otherwise
    # (make logic, tb/rtl/run.sh) a failed check fails the command. A crash fails it either way.
    sys.exit(0 if failed == 0 or "--figure" in args else 1)


if __name__ == "__main__":
    main()
