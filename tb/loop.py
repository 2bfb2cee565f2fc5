#!/usr/bin/env python3
"""Command bench `loop`: the whole loop at one corner, the logic in d_cosim (Icarus).

    python3 tb/loop.py --parts all --form ci     (signoff/pll.toml: every block the real cell)
    python3 tb/loop.py --form full               (make loop-corners: both signs on transistors)
    python3 tb/loop.py --parts dco,div32         (those blocks as behavioural stand-ins, tb/behav)
    python3 tb/loop.py --parts behav             (every block behavioural: proves the bench)
    python3 tb/loop.py --klu-compare             (one closed deck with and without KLU; no figures
                                                  of the rows, for the tool notes)

The deck is spice/pll_top.spice: ref_buf, dco, dco_buf, div32, sa_latch, sr_latch, clk_buf, and
the product top rtl/pll_ctrl.sv in its d_cosim shell tb/cosim/pll_ctrl_cosim.sv, compiled into the
run folder (compile_logic, the one place that names the logic); the codes and preset mode reach
it through its register port, from the run folder's regs.hex (write_regs, in run_deck), one pair a
pulse of the deck's load clock ld_clk (1.05 to about 2.1 ns). The gains are not written: the logic
runs on its register defaults (beta_acq 3, alpha_acq 24, beta_trk 1, alpha_trk 8, gear_rev 8,
read from rtl/regs.sv by register_defaults), as a die does (DR-28), at every corner; the model is
given the same. The logic takes REF from its own branch (pll_top's refl, DR-29) and drives the
divider's select div_sel, which preset mode holds at its default. Supplies vdd_dco,
vdd_ck, vdd_d all {vdd}; common.IREF into iref (the bias mirror's reference). REF: an ideal
source with 100 ps ramps (0 to 100 %) through 50 ohm
into ref_in, as a CMOS reference clock source gives it; it runs from 2 ns in every run, so that
each deck is the same text up to the place where a run moves REF. Every REF figure is at the
detector's input v(xpll.ref), every DIV figure at v(xpll.div), crossings at vdd/2. Trap, max
step T_DCO/50 = 5 ps, KLU, num_threads=1.

1. Presets (DR-6): open-loop runs, codes held (preset mode); the DCO frequency from the DIV
   period after t_settle (20 ns), ref_buf's delay from REF's source to the detector in the same
   run, and the logic's branch's delay from REF's source to the logic's pin, rise and fall
   (ref_logic_delay_ps, ref_logic_fall_delay_ps: the logic works on REF fall; for the flow's
   constraint on `early` and the restart landing). presets() says how the band and code are found (residual <= 0.5 unit). The DCO starts at
   0 and takes its codes at about 2.6 ns; the fixed capacitance's bias then settles (tau 20 to
   28 ns): the DIV period that ends near t_settle reads 200 to 300 ppm off the one measured (the
   log's period drift), while the measured one and the seven after it (the tie run's at
   3106e8c, codes held) lie within 100 kHz of each other at typ, about one unit. The residual is
   the frequency the closed loop starts from (its step is placed at that period's first edge).
2. The detector's tie (DR-13), one open-loop run at the preset codes: REF placed cycle by cycle
   so that DIV - REF at the detector steps from -8 to +8 ps (1 ps apart within +-2 ps); the
   tie is where `early` (read before each REF fall) flips. The same run gives the delay from the
   tank's rising zero crossing to DIV (dco_buf, the divider, div_drv), for the stand-in divider.
   Form ci stops its tie runs (this one and the settling run's) by count once the decision has
   flipped from early to late and held late 2 cycles: the tie is the whole sweep's (a swapped
   detector, late then early, runs the whole sweep and fails it).
3. Closed loop from a 20 ps error at the detector: the deck is the final preset run's up to the
   REF cycle before the step, so the first DIV edge is known; REF's first rise after it is placed
   20 ps before (+20 ps: DIV late) or after that DIV edge, less ref_buf's measured delay; preset
   mode ends 2 ns before. Lock is the first cycle after which the error stays within +-2.5 ps of
   its mean over the last 16, to the end of the run (a mean beyond +-5 ps, a loop held at an
   error, never locked: lock reads the run's cycle count). The deck holds 64 reference cycles; form
   full runs all 64. Form ci's closed runs (the transistor loop and the settling run's) stop by
   count: after 40 cycles (step_match's), then each cycle, at the first count n with n >= lock +
   16 + 2 on those n cycles (the lock cycle, 16 settled cycles after it and 2 more), at most 64;
   lock, power, duty and the final mean are those of the n cycles (closed_cycles = n). A staged
   run is ngspice in pipe mode, paused by count of time points and resumed (staged_timed): every
   point is the unbroken run's, so a stopped run's cycles are the 64-cycle run's. By cycle 40
   the run is 340 ns past the DCO's start, over 12 time constants of the bias.
   Form `full` (make loop, make loop-corners): both signs on transistors.
   Form `ci` at every corner (the specification's two-run form, DR-8, DR-13, DR-32): the settling
   run, every block behavioural (tb/behav) with the DCO fitted from this run's preset measurements
   (frequency at the preset, fine gain, coarse step), ref_buf's delay, the chain's delay and the
   detector's tie from this run's transistor decks, both signs; then the transistor loop from the
   20 ps step of the sign that the settling run finds worse. lock_cycles is that transistor run's;
   the settling run's figures are printed as settle_*.
4. power_mw: vdd_dco + vdd_ck over the last 16 cycles (logic excluded), the worse transistor
   run; duty_pct: clk_fabric (0.5 pF) over the last 16 cycles.
5. loop_params.json in the run folder (the model's inputs and the transistor runs), and, when
   model/run_model.py exists, the model's run of the same step: step_error_pct and code_match.
cpu_minutes: user + system time of the bench's child processes (ngspice, Icarus, the model).
Cost (the project's tool notes; doc/cpu_budget.md): about 8.6 ms of CPU a time point of the
transistor deck (a time point about every 5 ps), so a closed run of 64 cycles takes 13 to 15
CPU-minutes and one stopped at 40 to 45 cycles 9.6 to 10; a preset run about 0.9, the tie run
1.7 to 2.3, the settling run about 2.6; form ci at typ 19.4 CPU-minutes (25.7 with whole runs),
form full about 34.
"""
import copy
import importlib.util
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import common  # noqa: E402
import measure as ms  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cosim"))
import regs  # noqa: E402

ROOT = common.ROOT
BLOCKS = ["dco", "dco_buf", "div32", "ref_buf", "sa_latch", "sr_latch", "clk_buf"]
LEVELS = {"dco": ["coil.spice", "dco.spice"], "div32": ["div32.spice"]}   # hand-written levels
F_TARGET = 4.0e9
F_REF = 125e6
T_REF = 1 / F_REF
T_STEP = 5e-12             # T_DCO / 50: the tool notes' least for frequency (trap lowers an LC
                           # frequency by (w h)^2/12 = 0.13 %, the same in every run of this deck,
                           # presets and closed loop alike); 200 a cycle is for jitter, not run here
REF_EDGE = 100e-12         # REF ramps, 0 to 100 %, at the source: a CMOS reference clock source
R_SRC = 50                 # (an LVCMOS oscillator or an on-chip receiver) into 50 ohm
T_PRE0 = 2e-9              # REF's first rise, after the logic's reset (released at 1 ns)
STEP = 20e-12              # the phase step of the lock rows
N_CYCLES = 64              # closed-loop cycles at most (form full: all 64)
N_MIN = 40                 # form ci's closed runs run at least the 40 cycles of step_match, then
LOCK_MORE = 2              # stop at the first cycle count n with n >= lock + LAST + LOCK_MORE (lock
                           # read on those n cycles): the lock cycle and the settled error in hand
                           # (typ read lock 26 on 40 to 42 cycles, 27 from 43: tests/cases/loop)
LOCK_WIN = 2.5e-12
LAST = 16
# a staged run (staged_timed) first pauses at a count of time points: its time at one point a max
# step (it takes more points); then every STAGE_POINTS points (about 4 ns), OPEN_POINTS in an
# open-loop preset run (about 0.5 ns: it ends 1 to 2 ns before the whole run)
STAGE_TMAX = T_STEP
STAGE_POINTS = 800
OPEN_POINTS = 100
# the tie sweep: DIV - REF at the detector, one value a cycle, 1 ps apart within +-2 ps of 0
# (the loop deck's ties: -0.3 to +0.3 ps at the corners), coarser out to +-8 ps (13 cycles out to
# +-12 ps gave the same tie at typ for 0.7 CPU-minute more a corner: the CI budget's attempts)
TIE_ERRS = [e * 1e-12 for e in (-8, -4, -2, -1, 0, 1, 2, 4, 8)]
# form ci's tie runs stop by count once the decision has flipped from early to late and held late
# for TIE_LATE cycles (tie_in_hand); the sweep's later cycles only repeat that decision
TIE_LATE = 2
SAG = 0.5                  # the first fine code tried: the chord's, half a unit up (first_code)

# the stand-ins' own numbers (.param of a deck with any stand-in); the settling run sets them all
# from this run's measurements, the quick loop (tb/behav_loop.py) uses these
BEH = dict(beh_f0=4.0013e9, beh_kc=4.1e6, beh_kf=115e3, beh_ref_td=160e-12, beh_div_td=600e-12,
           beh_tie=0.0)


class Setup:
    """What a run needs besides the codes: includes, supply, options, lengths, folder."""

    def __init__(self, behav, pre, vdd, folder, t_settle=20e-9, n_meas=1, n_cycles=N_CYCLES,
                 tmax=T_STEP, jobs=2, beh=None, klu=True, vvp=None):
        self.behav = set(behav)
        self.pre = pre                  # deck lines: models, cells, levels
        self.vdd = vdd
        self.dir = folder
        # open-loop settling before DIV edges are timed: 20 ns (14 ns read band 56 at slow 160 ppm
        # high, the DCO and divider still starting, and the settling run's tie sweep then found no
        # flip: doc/failures.md)
        self.t_settle = t_settle
        self.n_meas = n_meas            # DIV periods timed in the open-loop segment
        self.n_cycles = n_cycles        # closed-loop reference cycles
        self.tmax = tmax
        self.jobs = jobs
        self.beh = dict(BEH, **(beh or {}))
        self.klu = klu                  # .option klu (tool notes: measured against the default)
        self.vvp = vvp or os.path.join(folder, "pll_ctrl_cosim.vvp")
        self.netlist = None             # the leaf netlist, when there is one (signoff runs)


def parse_parts(sel):
    if sel in ("all", "", None):
        return []
    if sel == "behav":
        return list(BLOCKS)
    parts = [p for p in sel.split(",") if p]
    bad = [p for p in parts if p not in BLOCKS]
    if bad:
        raise common.BenchError(f"--parts: unknown blocks {bad}; blocks are {BLOCKS}, or all, behav")
    return parts


def behav_includes(behav, kit=True):
    """Stand-ins first: ngspice keeps the first definition of a subcircuit name, so a stand-in
    shadows a real cell of the same name in the netlist (the log says 'redefinition ... ignored').
    A deck without the kit's models takes the wire-load capacitor's stand-in too."""
    files = [b for b in BLOCKS if b in behav] + ([] if kit else ["cparasitic"])
    return "".join(f".include {os.path.join(ROOT, 'tb', 'behav', b + '.spice')}\n" for b in files)


def real_levels(behav):
    return [f for b in ("dco", "div32") if b not in behav for f in LEVELS[b]]


# ---------------------------------------------------------------- the logic (one place)

def compile_logic(folder):
    """The logic in the deck: the product top rtl/pll_ctrl.sv (every rtl/ file) in its d_cosim
    shell tb/cosim/pll_ctrl_cosim.sv, which only packs its ports into words and plays the run's
    register file through its register port on the deck's load clock."""
    src = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                 if f.endswith(".sv"))
    src.append(os.path.join(ROOT, "tb", "cosim", "pll_ctrl_cosim.sv"))
    out = os.path.join(folder, "pll_ctrl_cosim.vvp")
    p = subprocess.run(["iverilog", "-g2012", "-s", "pll_ctrl_cosim", "-o", out] + src,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0:
        raise common.BenchError(f"iverilog failed: {p.stdout}")
    return out


def fine_slows():
    """The fine-code polarity that the logic is built for (FINE_SLOWS of rtl/pll_ctrl.sv)."""
    txt = open(os.path.join(ROOT, "rtl", "pll_ctrl.sv")).read()
    m = re.search(r"\.FINE_SLOWS\(1'b([01])\)", txt)
    if not m:
        raise common.BenchError("rtl/pll_ctrl.sv: no FINE_SLOWS(1'bX) in the pi_filter instance")
    return m.group(1) == "1"


def register_defaults():
    """The logic's gains as a die has them: the reset values of GAIN_ACQ, GAIN_TRK and GEAR in
    rtl/regs.sv (DR-28: the die does not know its corner; in preset mode the logic keeps them)."""
    txt = open(os.path.join(ROOT, "rtl", "regs.sv")).read()
    acq = re.search(r"r_gacq\s*<=\s*\{8'd(\d+),\s*8'd(\d+)\}", txt)
    trk = re.search(r"r_gtrk\s*<=\s*\{8'd(\d+),\s*8'd(\d+)\}", txt)
    gear = re.search(r"r_gear\s*<=\s*16'd(\d+)", txt)
    if not (acq and trk and gear):
        raise common.BenchError("rtl/regs.sv: the reset values of r_gacq, r_gtrk, r_gear are not "
                                "in the form the bench reads")
    return dict(beta_acq=int(acq.group(2)), alpha_acq=int(acq.group(1)),
                beta_trk=int(trk.group(2)), alpha_trk=int(trk.group(1)),
                gear_rev=int(gear.group(1)))


def deck_regs(codes, gains=None):
    """The run's registers (tb/cosim/regs.py): preset mode at these codes, the fabric clock forced
    on (CTRL.clk_en_force) so that the duty is measured while the lock detector has not yet had
    its 256 TRACK cycles. The gains are not written: the logic runs on its register defaults
    (register_defaults, which the model is given)."""
    return regs.preset_regs(codes[0], codes[1], None, ctrl=0x0007)   # enable, preset, force


def write_regs(folder, codes, gains):
    """The run folder's regs.hex, which the shell plays through pll_ctrl's register port."""
    regs.write_regs(os.path.join(folder, "regs.hex"), deck_regs(codes, gains))


def xpll_line(codes, gains):
    """pll_top's instance and the load clock that writes its register file (write_regs, in
    run_deck): one pulse a pair after the reset; the codes also named here for the deck's reader."""
    n = regs.load_pulses(deck_regs(codes, gains))
    return (f"* preset coarse {codes[0]} fine {codes[1]}; gains: the register defaults, not "
            f"written ({gains})\n"
            f"vld ld_clk 0 {regs.load_clock(n)}\n"
            "xpll ref_in rst_n pmode ld_clk clk_fabric vdd_dco vdd_ck vdd_d 0 iref pll_top")


# ---------------------------------------------------------------- the deck

def pre_rises(t_until):
    """REF's rises (at the source's middle) from T_PRE0, every T_REF, up to t_until."""
    out, k = [], 0
    while T_PRE0 + k * T_REF <= t_until + 1e-15:
        out.append(T_PRE0 + k * T_REF)
        k += 1
    return out


def ref_rises(t_first, period, tstop):
    """REF's rises for a run that moves REF: the common rises up to one period before t_first
    (the deck is the preset run's text up to there), then t_first and every `period` after."""
    out = pre_rises(t_first - T_REF)
    k = 0
    while t_first + k * period < tstop:
        out.append(t_first + k * period)
        k += 1
    return out


def ref_source(rises):
    """The REF source: a 0..vdd trapezoid with REF_EDGE ramps, each rise's middle at the given
    time, high for T_REF / 2."""
    pts = ["0 0"]
    for t in rises:
        for tt, lv in ((t - REF_EDGE / 2, "0"), (t + REF_EDGE / 2, "{vdd}"),
                       (t + T_REF / 2 - REF_EDGE / 2, "{vdd}"), (t + T_REF / 2 + REF_EDGE / 2, "0")):
            pts.append(f"{tt:.15g} {lv}")
    rows = [" ".join(pts[i:i + 6]) for i in range(0, len(pts), 6)]
    return "vref ref_s 0 pwl(\n" + "\n".join("+ " + r for r in rows) + " )"


SAVE = ["v(xpll.ref)", "v(xpll.refl)", "v(xpll.div)", "v(clk_fabric)", "i(vdco)", "i(vck)",
        "v(xpll.early)"] + \
    [f"v(xpll.code{i})" for i in range(6)]
# the chain from the tank to DIV (tie run, real dco, dco_buf and div32 only): each node's rise is
# the last before the next one's, back from DIV (each stage toggles on its clock's rise)
CHAIN = ["v(xpll.div)", "v(xpll.xdiv.q4)", "v(xpll.xdiv.qb3)", "v(xpll.xdiv.q2)", "v(xpll.tap4)",
         "v(xpll.xdiv.qb0)", "v(xpll.dck)"]


def deck(s, codes, gains, rises, tstop, pm_release=None, save=SAVE, klu=None, staged=False):
    """The one deck: the same text up to the REF moves for every run with the same codes.
    staged: no tran in the deck; staged_timed gives it, with its pauses, through ngspice's pipe."""
    klu = s.klu if klu is None else klu
    lines = [f"* pll_top loop deck: coarse {codes[0]}, fine {codes[1]}", s.pre.rstrip("\n")]
    if s.behav:
        lines.append(".param " + " ".join(f"{k}={v:.12g}" for k, v in s.beh.items()))
    lines += [
        "vdco vdd_dco 0 {vdd}",
        # vdd_ck through 1 ohm and 20 pF of on-chip decoupling: an ideal source straight on the
        # buffer's switching inverters stalled a slow-corner transient (tb/dco_tune.py, failures)
        "vck vck_s 0 {vdd}",
        "rck vck_s vdd_ck 1",
        "cck vdd_ck 0 20p",
        "vdd_d vdd_d 0 {vdd}",
        f"iiref vdd_dco iref {common.IREF}",
        # asynchronous reset of the logic at 0.1 ns (div_rst high with it) until 1 ns
        "vrst rst_n 0 pwl(0 {vdd} 0.1n {vdd} 0.11n 0 1n 0 1.01n {vdd})",
        ref_source(rises),
        f"rref ref_s ref_in {R_SRC}",
    ]
    if pm_release is None:
        lines.append("vpm pmode 0 {vdd}")
    else:
        lines.append(f"vpm pmode 0 pwl(0 {{vdd}} {pm_release:.15g} {{vdd}} "
                     f"{pm_release + 10e-12:.15g} 0)")
    lines += [
        xpll_line(codes, gains),
        ".option method=trap" + (" klu" if klu else ""),
        # the TSPC stages' dynamic nodes have no DC path but leakage: at slow and -40 C the
        # operating point failed (singular matrix, gmin and source stepping); 1e11 ohm on every
        # node (10 pA a volt) finds it at every corner and loads no node measurably (1e12 and
        # 1e13 hung the fast corner's operating point, 1e14 failed slow and cold: failures)
        ".option rshunt=1e11",
        # only what is read: the whole deck's vectors over 100,000 steps take gigabytes
        ".save " + " ".join(dict.fromkeys(save)),
        ".control",
        "set num_threads=1",
        # XSPICE devices otherwise cut trtol from 7 to 1 for the whole circuit (tool notes)
        "set xtrtol=7",
        "set filetype=binary"]
    if not staged:
        lines += [f"tran {s.tmax:g} {tstop:.15g} 0 {s.tmax:g}",
                  "write wave.raw " + " ".join(dict.fromkeys(save))]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice_timed(text, cwd):
    """One ngspice run in cwd; its output and its own CPU seconds (user + system)."""
    path = os.path.join(cwd, "deck.sp")
    with open(path, "w") as f:
        f.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=common.PDK_ROOT)
    with open(path + ".log", "w") as log:
        p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=cwd, env=env, stdout=log,
                             stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    out = open(path + ".log").read()
    bad = [m.group(0) for m in common._ERR.finditer(out)]
    if p.returncode != 0 or bad:
        raise common.BenchError(f"ngspice failed in {path} (exit {p.returncode}): {bad[:3]}; "
                                f"see {path}.log")
    return out, ru.ru_utime + ru.ru_stime


def staged_timed(text, cwd, tran, save, tstop, first, decide, chunk=None):
    """One ngspice run in pipe mode, paused by count of time points: it stops after the first
    point count that reaches `first` seconds at one point a max step (fewer than the run takes
    there), writes wave.raw, and decide(waveforms) says whether to go on (True: STAGE_POINTS
    points more) or end there (None). A pause by point count ('stop after N') leaves every time
    point as the unbroken run has it; a pause by time ('stop when time > t') would set a
    breakpoint and move the steps after it. Its output and its own CPU seconds."""
    path = os.path.join(cwd, "deck.sp")
    with open(path, "w") as f:
        f.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=common.PDK_ROOT)
    write = "write wave.raw " + " ".join(dict.fromkeys(save))
    log = open(path + ".log", "w")
    p = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=cwd, env=env, stdin=subprocess.PIPE,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    k = 0

    def send(cmds):
        nonlocal k
        k += 1
        mark = f"@@loop_stage_{k}"
        p.stdin.write("\n".join(cmds + [f"echo {mark}"]) + "\n")
        p.stdin.flush()
        for line in p.stdout:
            log.write(line)
            if line.strip() == mark:
                return
        raise common.BenchError(f"ngspice ended before stage {k} in {path}; see {path}.log")

    try:
        send([f"stop after {max(1, int(first / STAGE_TMAX))}", tran, write])
        while True:
            w = ms.read_raw(os.path.join(cwd, "wave.raw"))
            if decide(w) is None:
                break
            if w["time"][-1] >= tstop * (1 - 1e-12):
                raise common.BenchError(f"{path}: the run ended and its figures are not in hand")
            send(["delete all", f"stop after {len(w['time']) + (chunk or STAGE_POINTS)}", "resume",
                  write])
        p.stdin.write("quit\n")
        p.stdin.close()
        log.write(p.stdout.read())
    except BaseException:
        p.kill()            # the process this run started, by its own id
        os.wait4(p.pid, 0)
        log.close()
        raise
    _, status, ru = os.wait4(p.pid, 0)
    log.close()
    rc = os.waitstatus_to_exitcode(status)
    out = open(path + ".log").read()
    # each pause prints 'condition met: stop ...', a 'doAnalyses:' line (its text the solver's
    # last message, which may be an old one: 'pause requested', 'Too many iterations without
    # convergence') and 'tran simulation interrupted': those are ours, one of each a stop
    stops = out.count("condition met: stop")
    bad = [m.group(0) for m in common._ERR.finditer(out)
           if not (m.group(0).lower() == "simulation interrupted"
                   and "condition met: stop" in out[max(0, m.start() - 300):m.start()])]
    if rc != 0 or bad or out.lower().count("simulation interrupted") != stops:
        raise common.BenchError(f"ngspice failed in {path} (exit {rc}): {bad[:3]}; see {path}.log")
    return out, ru.ru_utime + ru.ru_stime


def run_deck(s, text, name, codes, gains, klu=None, stages=None):
    """Run a deck in its own folder; the waveforms it wrote, and the run's CPU seconds."""
    klu = s.klu if klu is None else klu
    d = os.path.join(s.dir, name)
    os.makedirs(d, exist_ok=True)
    common.shutil.copy(common.SPICEINIT, os.path.join(d, ".spiceinit"))
    common.shutil.copy(s.vvp, os.path.join(d, "pll_ctrl_cosim.vvp"))
    write_regs(d, codes, gains)
    if stages:          # (tran, save, tstop, first, decide[, chunk]): staged_timed
        out, cpu = staged_timed(text, d, *stages)
    else:
        out, cpu = ngspice_timed(text, d)
    solver = "Using KLU as Direct Linear Solver" if klu else "Using SPARSE 1.3 as Direct Linear Solver"
    if solver not in out:
        raise common.BenchError(f"{name}: the log does not say '{solver}'")
    if s.netlist:       # a stand-in must shadow a real cell of its name, never the other way
        net = open(s.netlist).read().lower()
        for b in s.behav:
            if f".subckt {b} " in net and f"redefinition of .subckt {b}," not in out.lower():
                raise common.BenchError(f"{name}: the stand-in {b} did not shadow the netlist's cell")
    w = ms.read_raw(os.path.join(d, "wave.raw"))
    w["_cpu"] = cpu
    return w


def wave(w, name, where):
    if name not in w:
        raise common.BenchError(f"{where}: no vector {name} in the run's waveforms")
    return w[name]


def rises_of(s, w, node, where):
    return ms.crossings(w["time"], wave(w, node, where), 0.5 * s.vdd, "rise")


def ref_delay(s, w, src_rises, t_from, where, node="v(xpll.ref)", edge="rise"):
    """ref_buf's delay: REF at the detector (or at node: the logic's branch, v(xpll.refl)) minus
    REF's source middle, mean over the rises from t_from (each source rise paired with the node's
    rise within 1 ns after it); edge "fall" times the falls (each half a period after its rise)."""
    det = ms.crossings(w["time"], wave(w, node, where), 0.5 * s.vdd, edge)
    half = 0.0 if edge == "rise" else T_REF / 2
    d = []
    for t in (r + half for r in src_rises):
        if t < t_from or t > w["time"][-1] - 1e-9:
            continue
        m = det[(det > t) & (det < t + 1e-9)]
        if len(m) != 1:
            raise common.BenchError(f"{where}: REF's source {edge} at {t:.6e} has {len(m)} "
                                    f"{edge}s at {node} within 1 ns")
        d.append(m[0] - t)
    if len(d) < 2:
        raise common.BenchError(f"{where}: fewer than two REF rises to time ref_buf's delay")
    return sum(d) / len(d)


# ---------------------------------------------------------------- presets (open loop)

def open_loop(s, codes, gains):
    """DCO frequency at held codes from the first n_meas + 1 DIV rises after t_settle (the first
    of them is where the closed loop's step is placed: t_next), and ref_buf's delay. The run
    stops by count (staged_timed) once both are in hand: the same figures as the whole run's."""
    tstop = s.t_settle + (s.n_meas + 1) * T_REF * 1.02 + 0.5e-9
    name = f"open_c{codes[0]}_f{codes[1]}"
    rises = pre_rises(tstop)
    # stopped by count once its figures are in hand: the DIV rises, and ref_buf's delay over the
    # REF rises that the whole run would time (each up to 1 ns before its end)
    r_last = max(r for r in rises if r <= tstop - 1e-9)

    def decide(w):
        dv = rises_of(s, w, "v(xpll.div)", name)
        if len(dv[dv > s.t_settle]) > s.n_meas and w["time"][-1] >= r_last + 1e-9:
            return None
        return True

    tran = f"tran {s.tmax:g} {tstop:.15g} 0 {s.tmax:g}"
    w = run_deck(s, deck(s, codes, gains, rises, tstop, staged=True), name, codes, gains,
                 stages=(tran, SAVE, tstop, r_last + 1e-9, decide, OPEN_POINTS))
    dv = rises_of(s, w, "v(xpll.div)", name)
    t = dv[dv > s.t_settle][:s.n_meas + 1]
    if len(t) < s.n_meas + 1:
        raise common.BenchError(f"{name}: {len(t)} DIV rises after {s.t_settle:g} s, "
                                f"{s.n_meas + 1} needed")
    per = [b - a for a, b in zip(t, t[1:])]
    if min(per) < 0.5 * T_REF or max(per) > 2 * T_REF:
        raise common.BenchError(f"{name}: DIV periods {per} far from the reference period")
    t_div = (t[-1] - t[0]) / s.n_meas
    before = dv[dv <= s.t_settle]          # the period before t_settle: how settled the DCO is
    drift = (per[0] - (t[0] - before[-1])) / per[0] if len(before) and \
        t[0] - before[-1] < 1.5 * T_REF else float("nan")
    return dict(freq=32.0 / t_div, t_div=t_div, t_next=float(t[0]), drift=drift,
                d_ref=ref_delay(s, w, rises, s.t_settle - T_REF, name),
                d_refl=ref_delay(s, w, rises, s.t_settle - T_REF, name, "v(xpll.refl)"),
                d_refl_fall=ref_delay(s, w, rises, s.t_settle - T_REF, name, "v(xpll.refl)",
                                      "fall"), cpu=w["_cpu"])


def first_code(x):
    """The first fine code tried for a band: the code x that its chord (fine 16 to 48) puts at
    4.0 GHz, moved SAG units up and rounded, within 0..63. The fine characteristic sags below its
    chord, so that 4.0 GHz lies above the chord's code: by 0.68, 0.55 and 1.15 units at typ, slow
    and fast (bash .ci/run on a clean clone at 3106e8c: chord codes 36.78, 24.35, 35.05, codes
    37, 25, 36 kept), where the rounded chord's code cost slow and fast a second run."""
    return int(min(63, max(0, round(x + SAG))))


def presets(s, log):
    """Band and fine code for 4.0 GHz, from open-loop runs of this deck (DR-6).

    1. Band 56 at fine 16 and 48, and band 48 at fine 32 (at once): band 56's fine gain kf and
       centre, and the mean coarse step from 48 to 56, which place the band for 4.0 GHz.
    2. Only if that band lies more than 6 from 56, or its code for 4.0 GHz would leave 0..63: that
       band at fine 16 and 48, for its own fine gain and centre.
    3. The band whose fine code for 4.0 GHz lies nearest 32 (its centre predicted from the
       measured band and the mean step), at that code half a unit up, rounded (first_code);
       then the code one unit toward the target while the residual is over 0.5 unit and that
       code is new; then, if still over, the next bands in order at their own codes. The code
       with the smallest measured residual is kept (a code is never measured twice). At
       3106e8c's core 6 runs at every corner (7 at slow and fast with the code unmoved).
    The residual is in units of kf, the fine gain measured in step 1 (or 2).
"""
    g0 = register_defaults()
    meas = {}

    def measure(codes_list, gains):
        todo = [cd for cd in dict.fromkeys(codes_list) if cd not in meas]
        res = common.parallel(lambda cd: open_loop(s, cd, gains), todo, s.jobs)
        for cd, r in zip(todo, res):
            meas[cd] = r
            log(f"open loop: coarse {cd[0]:3d} fine {cd[1]:2d}: {r['freq'] / 1e9:.6f} GHz "
                f"(period drift {r['drift'] * 1e6:+.1f} ppm from the one before; ref_buf {r['d_ref'] * 1e12:.2f} ps; "
                f"{r['cpu'] / 60:.2f} CPU-min)")

    def f_of(c, n):
        return meas[(c, n)]["freq"]

    # 1. one band at fine 16 and 48 (its fine gain and centre) and a band 8 below at fine 32 (the
    #    mean coarse step), at once: they place the band for 4.0 GHz at this corner
    b0, b1 = 56, 48
    measure([(b0, 16), (b0, 48), (b1, 32)], g0)
    slows = fine_slows()

    def gain(b):
        # fine gain in Hz a unit, signed as the RTL expects: FINE_SLOWS = 1 asks f to fall with
        # the code, 0 to rise; a DCO of the other polarity stops the bench (the loop would run away)
        raw = (f_of(b, 48) - f_of(b, 16)) / 32.0
        kf = -raw if slows else raw
        if kf <= 0:
            raise common.BenchError(f"fine gain {raw:.4g} Hz/unit, but rtl/pll_ctrl.sv has "
                                    f"FINE_SLOWS = {int(slows)}: the DCO's polarity and the "
                                    f"logic's differ")
        return raw, kf, 0.5 * (f_of(b, 16) + f_of(b, 48))

    kf_raw, kf, f_mid = gain(b0)
    kb = b0
    kc = (f_mid - f_of(b1, 32)) / (b0 - b1)
    if kc == 0:
        raise common.BenchError(f"bands {b1} and {b0} give the same frequency")
    cand = int(min(127, max(0, round(b0 + (F_TARGET - f_mid) / kc))))
    # 2. a band more than 6 away, or one whose code for 4.0 GHz would lie outside 0..63 by the
    #    first band's fine gain: its own fine gain and centre (at most twice); within 6 bands the
    #    first band's fine gain holds (fast: 115.6 kHz a unit at band 56, 113.0 at 51)
    for _ in range(2):
        f_c = f_mid + (cand - kb) * kc
        if abs(cand - kb) <= 6 and 0 <= 32 + (F_TARGET - f_c) / kf_raw <= 63:
            break
        measure([(cand, 16), (cand, 48)], g0)
        kf_raw, kf, f_mid = gain(cand)
        kb = cand
        cand = int(min(127, max(0, cand + round((F_TARGET - f_mid) / kc))))
    f32 = {c: f_mid + (c - kb) * kc for c in (cand - 1, cand, cand + 1) if 0 <= c <= 127}
    log(f"band {kb}: fine gain {kf / 1e3:.2f} kHz/unit; mean coarse step {kc / 1e6:+.3f} MHz/LSB "
        f"(bands {b1}..{b0}); band {cand} predicted for 4.0 GHz")

    def fine_for(c):
        return 32 + (F_TARGET - f32[c]) / kf_raw

    gains = g0
    order = sorted((c for c in f32 if 0 <= fine_for(c) <= 63), key=lambda c: abs(fine_for(c) - 32))
    if not order:
        raise common.BenchError(f"no measured band reaches 4.0 GHz: {sorted(f32)}")
    log("fine code at 4.0 GHz: " + ", ".join(f"band {c} {fine_for(c):.2f}" for c in order)
        + f"; gains {gains}")

    def residual(cd):
        return ms.preset_residual(f_of(*cd), F_TARGET, kf_raw)

    tried = []
    for band in order:
        fine = first_code(fine_for(band))
        for _ in range(2):
            if (band, fine) in tried:
                break
            measure([(band, fine)], gains)
            tried.append((band, fine))
            res = residual((band, fine))
            log(f"preset coarse {band} fine {fine}: residual {res:+.3f} unit")
            if abs(res) <= 0.5:
                break
            step = -int(round(res)) or (-1 if res > 0 else 1)
            if not 0 <= fine + step <= 63:
                break
            fine += step
        if min(abs(residual(cd)) for cd in tried) <= 0.5:
            break
    best = min(tried, key=lambda cd: abs(residual(cd)))
    r = meas[best]
    return dict(coarse=best[0], fine=best[1], kf=kf, kf_raw=kf_raw, kf_band=kb, kc=kc,
                residual=residual(best), gains=gains, t_next=r["t_next"], t_div=r["t_div"],
                freq=r["freq"], d_ref=r["d_ref"], d_refl=r["d_refl"],
                d_refl_fall=r["d_refl_fall"], runs=len(meas),
                points=[dict(coarse=c, fine=n, freq_hz=m["freq"]) for (c, n), m in meas.items()])


# ---------------------------------------------------------------- the detector's tie

def chain_delay(s, w, t_div, where):
    """Delay from the tank's rising zero crossing to a DIV rise at t_div: back from DIV through
    the divider's stages to the dck rise that made it, then to the tank's crossing before it."""
    t = t_div
    for node in CHAIN[1:]:
        r = rises_of(s, w, node, where)
        r = r[r < t]
        if not len(r) or t - r[-1] > 1e-9:
            raise common.BenchError(f"{where}: no {node} rise in the ns before {t:.6e}")
        t = r[-1]
    tank = ms.crossings(w["time"], wave(w, "v(xpll.outp)", where) - wave(w, "v(xpll.outn)", where),
                        0.0, "rise")
    tank = tank[tank < t]
    if not len(tank) or t - tank[-1] > 1.0 / F_TARGET:
        raise common.BenchError(f"{where}: no rising tank crossing in the DCO period before dck")
    return t_div - tank[-1]


def tie_in_hand(early):
    """The stop rule of a tie run by count: True once the decisions so far end in an early one
    followed by TIE_LATE late ones (a swapped detector, late then early, never stops early)."""
    k = len(early)
    return k > TIE_LATE and bool(early[-TIE_LATE - 1]) and not any(early[-TIE_LATE:])


def tie_run(s, p, name="tie", errs=TIE_ERRS, by_count=False):
    """The detector's tie in this deck: codes held, REF placed so that DIV - REF at the detector
    takes the values errs in turn (each DIV rise from the one at t_next, at the DIV period
    measured at these codes); `early` read 0.2 ns before each REF fall. by_count (form ci) stops
    the run at the first cycle where tie_in_hand holds; the cycles before are the unbroken run's."""
    t_divs = [p["t_next"] + k * p["t_div"] for k in range(len(errs))]
    mine = [t - e - p["d_ref"] for t, e in zip(t_divs, errs)]
    tstop = mine[-1] + T_REF / 2 + 0.5e-9
    rises = pre_rises(mine[0] - T_REF) + mine
    chain = not ({"dco", "dco_buf", "div32"} & s.behav)
    save = SAVE + (CHAIN + ["v(xpll.outp)", "v(xpll.outn)"] if chain else [])
    codes = (p["coarse"], p["fine"])
    text = deck(s, codes, p["gains"], rises, tstop, save=save, staged=by_count)

    def read(w, n):
        det = rises_of(s, w, "v(xpll.ref)", name)
        ref = [float(det[(det > r) & (det < r + 1e-9)][0]) for r in mine[:n]
               if len(det[(det > r) & (det < r + 1e-9)]) == 1]
        if len(ref) != n:
            raise common.BenchError(f"{name}: {len(ref)} REF rises at the detector, {n} placed")
        err = ms.pair_edges(ref, rises_of(s, w, "v(xpll.div)", name), T_REF / 4)
        early = [v > 0.5 * s.vdd for v in ms.sample(w["time"], wave(w, "v(xpll.early)", name),
                                                     [r + T_REF / 2 - 0.2e-9 for r in mine[:n]])]
        return err, early

    if by_count:
        got = {"n": TIE_LATE}

        def decide(w):
            while mine[got["n"]] + T_REF / 2 + 0.5e-9 <= w["time"][-1]:
                n = got["n"] = got["n"] + 1
                got["r"] = read(w, n)
                if n >= len(mine) or tie_in_hand(got["r"][1]):
                    return None
            return True

        tran = f"tran {s.tmax:g} {tstop:.15g} 0 {s.tmax:g}"
        w = run_deck(s, text, name, codes, p["gains"],
                     stages=(tran, save, tstop, mine[TIE_LATE] + T_REF / 2 + 0.5e-9, decide))
        err, early = got["r"]
    else:
        w = run_deck(s, text, name, codes, p["gains"])
        err, early = read(w, len(mine))
    tie, half = ms.tie_from_sweep(err, early)
    out = dict(tie=tie, tie_half=half, err=err, early=early, cpu=w["_cpu"],
               d_ref=ref_delay(s, w, rises, s.t_settle - T_REF, name))
    if chain:
        dv = rises_of(s, w, "v(xpll.div)", name)
        dl = [chain_delay(s, w, x, name) for x in dv[dv > s.t_settle][:3]]
        out["div_delay"] = sum(dl) / len(dl)
    return out


# ---------------------------------------------------------------- closed loop

def closed_loop(s, p, sign, name=None, klu=None, by_lock=False):
    """One closed-loop run from a +-20 ps phase error at the detector; per-cycle DIV - REF.
    The deck holds REF's rises for s.n_cycles cycles; by_lock (form ci's closed runs) stops it
    by count: at N_MIN cycles, then each cycle after, the first count n with n >= lock + LAST +
    LOCK_MORE (lock read on those n cycles), at most s.n_cycles. The figures are those of a run of
    n cycles: the points before the stop are the unbroken run's."""
    t_first = p["t_next"] - sign * STEP - p["d_ref"]      # +20 ps: DIV 20 ps after REF
    n_max = s.n_cycles
    tstop = t_first + n_max * T_REF + 0.5e-9
    rises = ref_rises(t_first, T_REF, tstop)
    mine = [r for r in rises if r >= t_first - 1e-15][:n_max]
    name = name or f"closed_{'pos' if sign > 0 else 'neg'}"
    codes_pre = (p["coarse"], p["fine"])
    text = deck(s, codes_pre, p["gains"], rises, tstop, pm_release=t_first - 2e-9, klu=klu,
                staged=by_lock)
    if not by_lock:
        w = run_deck(s, text, name, codes_pre, p["gains"], klu=klu)
        r = closed_figures(s, w, mine, t_first, n_max, name)
        r.update(sign=sign, cpu=w["_cpu"])
        return r
    n_min = min(N_MIN, n_max)
    got = {"n": n_min - 1}

    def decide(w):
        # each count n whose cycles the waveform holds, as an unbroken run of n cycles would
        while t_first + (got["n"] + 1) * T_REF + 0.5e-9 <= w["time"][-1]:
            n = got["n"] = got["n"] + 1
            r = got["r"] = closed_figures(s, w, mine, t_first, n, name)
            if lock_in_hand(r["err"], n_max):
                return None
        return True

    tran = f"tran {s.tmax:g} {tstop:.15g} 0 {s.tmax:g}"
    w = run_deck(s, text, name, codes_pre, p["gains"], klu=klu,
                 stages=(tran, SAVE, tstop, t_first + n_min * T_REF + 0.5e-9, decide))
    r = got["r"]
    r.update(sign=sign, cpu=w["_cpu"], cycles=got["n"])
    return r


def lock_in_hand(err, n_max=N_CYCLES):
    """The stop rule of a closed run by count: True once the run's n = len(err) cycles hold the
    lock cycle and LAST + LOCK_MORE cycles after it (lock read on those n cycles), or n_max."""
    n = len(err)
    return n >= n_max or n >= ms.lock_cycle(err, LOCK_WIN, LAST) + LAST + LOCK_MORE


def closed_figures(s, w, mine, t_first, n, name):
    """The figures of the first n closed-loop cycles (REF's source rises mine[:n]) of a run that
    reaches at least 0.5 ns past the n-th cycle's end."""
    t = w["time"]
    t_end = t_first + n * T_REF
    if t[-1] < t_end + 0.5e-9 - 1e-15:
        raise common.BenchError(f"{name}: the run ends at {t[-1]:.6e} s, before {n} cycles")
    mine = mine[:n]
    det = rises_of(s, w, "v(xpll.ref)", name)
    ref = []
    for r in mine:
        m = det[(det > r) & (det < r + 1e-9)]
        if len(m) != 1:
            raise common.BenchError(f"{name}: REF's source rise at {r:.6e} has {len(m)} rises at "
                                    f"the detector")
        ref.append(float(m[0]))
    err = ms.pair_edges(ref, rises_of(s, w, "v(xpll.div)", name), T_REF / 4)
    code = sum((1 << i) * wave(w, f"v(xpll.code{i})", name) for i in range(6)) / s.vdd
    # the fine code in effect at each REF rise: read 1 ns before it (the logic moves it at the
    # REF fall 4 ns before; the first is the preset)
    codes = [float(x) for x in ms.sample(t, code, [r - 1e-9 for r in mine])]
    t_a = t_end - LAST * T_REF
    power = -(ms.mean_over(t, wave(w, "i(vdco)", name), t_a, t_end)
              + ms.mean_over(t, wave(w, "i(vck)", name), t_a, t_end)) * s.vdd
    fr = ms.crossings(t, wave(w, "v(clk_fabric)", name), 0.5 * s.vdd, "rise")
    ff = ms.crossings(t, wave(w, "v(clk_fabric)", name), 0.5 * s.vdd, "fall")
    fr = fr[(fr >= t_a) & (fr <= t_end)]
    duty = ms.duty(fr, ff)
    lk = ms.lock_cycle(err, LOCK_WIN, LAST)
    tail = err[-LAST:]
    return dict(err=err, codes=codes, power=power, duty=duty, lock=lk, cycles=n,
                final_mean=sum(tail) / LAST, pkpk=max(tail) - min(tail))


def describe(log, what, r):
    log(f"{what} {r['sign']:+d}: {len(r['err'])} cycles, initial error {r['err'][0] * 1e12:+.3f} ps, lock at cycle "
        f"{r['lock']}, final mean {r['final_mean'] * 1e12:+.3f} ps, pk-pk over the last {LAST} "
        f"{r['pkpk'] * 1e12:.3f} ps ({r['cpu'] / 60:.2f} CPU-min)")


# ---------------------------------------------------------------- the settling run (two-run form)

def settle_setup(s, p, tie, c):
    """All blocks behavioural, fitted from this run's transistor measurements."""
    beh = dict(
        # f = f0 + kc (coarse - 64) + kf (fine - 32), through the preset point as measured
        beh_kf=p["kf_raw"], beh_kc=p["kc"],
        beh_f0=p["freq"] - p["kc"] * (p["coarse"] - 64) - p["kf_raw"] * (p["fine"] - 32),
        # (with stand-ins in the measured deck, the chain's delay is the stand-in's own)
        beh_ref_td=p["d_ref"], beh_div_td=tie.get("div_delay", s.beh["beh_div_td"]),
        beh_tie=tie["tie"])
    folder = os.path.join(s.dir, "settle")
    os.makedirs(folder, exist_ok=True)
    pre = (f"* settling run: every block behavioural, fitted at {c['name']} from this run\n"
           f".param vdd={s.vdd:g}\n.temp {c['temp']:g}\n" + behav_includes(BLOCKS, kit=False)
           + f".include {os.path.join(ROOT, 'spice', 'pll_top.spice')}\n")
    # the bench's own step, 5 ps: the stand-ins' edges (20 to 26 ps) span several steps
    return Setup(BLOCKS, pre, s.vdd, folder, t_settle=10e-9, n_meas=1, n_cycles=s.n_cycles,
                 tmax=T_STEP, jobs=s.jobs, beh=beh, klu=s.klu, vvp=s.vvp)


def settling_run(s, p, tie, c, log):
    b = settle_setup(s, p, tie, c)
    o = open_loop(b, (p["coarse"], p["fine"]), p["gains"])
    log(f"settling run: stand-ins at {o['freq'] / 1e9:.6f} GHz at the preset (transistors "
        f"{p['freq'] / 1e9:.6f}), ref_buf stand-in {o['d_ref'] * 1e12:.2f} ps")
    q = dict(p, t_next=o["t_next"], t_div=o["t_div"], d_ref=o["d_ref"], freq=o["freq"])
    # the stand-in detector ties at an offset and a gain of its own in beh_tie (its two inputs'
    # edges differ): two tie runs, beh_tie 0 and then the transistor deck's tie (5 ps if that is
    # under 2 ps) signed towards the sweep's middle from the first run's tie (the stand-in's own
    # offset, +4 ps at typ on the extracted core, would put a +5 ps run's tie at the sweep's end),
    # 1 ps apart from -10 to +10 ps, give both; beh_tie is then set so that the stand-in ties
    # where the transistor deck does, and a third tie run beside the closed runs checks it
    # (settle_tie_ps)
    t_tr = tie["tie"]
    fine = [k * 1e-12 for k in range(-10, 11)]

    def cal(j, x):
        bx = copy.copy(b)
        bx.beh = dict(b.beh, beh_tie=x)
        return tie_run(bx, q, f"tie_beh_cal{j}", fine, by_count=True)

    ra = cal(0, 0.0)
    x1 = abs(t_tr) if abs(t_tr) >= 2e-12 else 5e-12
    x1 = -x1 if ra["tie"] > 0 else x1
    rb = cal(1, x1)
    gain = (rb["tie"] - ra["tie"]) / x1
    if gain < 0.3:
        raise common.BenchError(f"settling run: the stand-in's tie moves {gain:.2f} ps a ps of "
                                f"beh_tie (ties {ra['tie'] * 1e12:+.2f} and {rb['tie'] * 1e12:+.2f} ps)")
    b.beh["beh_tie"] = (t_tr - ra["tie"]) / gain
    log(f"settling run: the stand-in detector ties at {ra['tie'] * 1e12:+.2f} ps with beh_tie 0, "
        f"{rb['tie'] * 1e12:+.2f} ps with {x1 * 1e12:+.2f}; beh_tie set to "
        f"{b.beh['beh_tie'] * 1e12:+.2f} ps")
    jobs = [("tie", None)] + [("closed", sg) for sg in (+1, -1)]
    res = common.parallel(lambda j: tie_run(b, q, "tie_beh", fine, by_count=True) if j[0] == "tie"
                          else closed_loop(b, q, j[1], by_lock=True), jobs, s.jobs)
    bt, pos, neg = res
    for r in (pos, neg):
        describe(log, "settling run (behavioural), sign", r)
    log(f"settling run: the stand-in detector's tie {bt['tie'] * 1e12:+.2f} +- "
        f"{bt['tie_half'] * 1e12:.2f} ps (the transistor deck's {tie['tie'] * 1e12:+.2f})")
    cpu = o["cpu"] + ra["cpu"] + rb["cpu"] + bt["cpu"] + pos["cpu"] + neg["cpu"]
    return dict(pos=pos, neg=neg, tie=bt, cpu=cpu, beh=b.beh)


def worse(pos, neg):
    """The sign whose run locks later; on equal cycles, the one further from its final mean."""
    return ms.worse_sign((pos["lock"], pos["err"]), (neg["lock"], neg["err"]))


# ---------------------------------------------------------------- the model comparison

def model_compare(params, runs, folder, log):
    path = os.path.join(ROOT, "model", "run_model.py")
    if not os.path.isfile(path):
        print("loop: model/run_model.py does not exist yet: step_error_pct and code_match not "
              "printed", file=sys.stderr)
        return {}
    spec = importlib.util.spec_from_file_location("run_model", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    pct, match = [], []
    for r in runs:
        wd = os.path.join(folder, f"model_{'pos' if r['sign'] > 0 else 'neg'}")
        os.makedirs(wd, exist_ok=True)
        q = dict(params, sign=r["sign"], init_err_ps=r["err"][0] * 1e12, step_ps=r["sign"] * 20.0)
        m = mod.run_step(q, wd)
        e = ms.step_error_pct([x * 1e-12 for x in m["err_ps"]], r["err"], 40, STEP)
        k = ms.code_match(m["code"], r["codes"], 16, 1)
        log(f"model, sign {r['sign']:+d}: step error {e:.2f} % of 20 ps over cycles 0..39, "
            f"code match {k}")
        pct.append(e)
        match.append(k)
    return {"step_error_pct": max(pct), "code_match": min(match)}


# ---------------------------------------------------------------- the bench

def cpu_now():
    t = os.times()
    return t.children_user + t.children_system


def run_all(s, c, form, log=print):
    """Every part at this corner; figures, and loop_params.json in the run folder."""
    cpu0 = cpu_now()
    marks = []

    def mark(part):
        marks.append((part, cpu_now()))
        a = marks[-2][1] if len(marks) > 1 else cpu0
        log(f"[cpu] {part}: {(marks[-1][1] - a) / 60:.2f} CPU-min")

    s.vvp = compile_logic(s.dir)
    p = presets(s, log)
    mark("presets")
    full = form == "full"
    figs = {}
    if full:
        jobs = [("tie", None), ("closed", +1), ("closed", -1)]
        tie, pos, neg = common.parallel(lambda j: tie_run(s, p) if j[0] == "tie"
                                        else closed_loop(s, p, j[1]), jobs, s.jobs)
        mark("tie run and the transistor loop, both signs")
        runs = [pos, neg]
        for r in runs:
            describe(log, "transistor loop, sign", r)
        figs.update(lock_cycles=max(pos["lock"], neg["lock"]), lock_cycles_pos=pos["lock"],
                    lock_cycles_neg=neg["lock"], init_err_pos_ps=pos["err"][0] * 1e12,
                    init_err_neg_ps=neg["err"][0] * 1e12)
        log(f"lock_cycles: the transistor loop, worse of both signs ({form} form)")
    else:
        tie = tie_run(s, p, by_count=True)
        mark("tie run")
        st = settling_run(s, p, tie, c, log)
        mark("settling run (behavioural)")
        sg = worse(st["pos"], st["neg"])
        log(f"the settling run finds sign {sg:+d} worse: the transistor loop runs from that step")
        r = closed_loop(s, p, sg, by_lock=True)
        mark("transistor loop, one sign")
        describe(log, "transistor loop, sign", r)
        runs = [r]
        figs.update(lock_cycles=r["lock"], lock_sign=sg, init_err_ps=r["err"][0] * 1e12,
                    closed_cycles=r["cycles"],
                    settle_lock_pos=st["pos"]["lock"], settle_lock_neg=st["neg"]["lock"],
                    settle_init_err_pos_ps=st["pos"]["err"][0] * 1e12,
                    settle_init_err_neg_ps=st["neg"]["err"][0] * 1e12,
                    settle_tie_ps=st["tie"]["tie"] * 1e12)
        log("lock_cycles, init_err_ps, power_mw, duty_pct: the transistor loop from the worse "
            "sign; settle_*: the settling run (behavioural, fitted at this corner in this run)")
    log(f"tie run: DIV - REF at the detector from {tie['err'][0] * 1e12:+.2f} to "
        f"{tie['err'][-1] * 1e12:+.2f} ps; tie {tie['tie'] * 1e12:+.2f} +- "
        f"{tie['tie_half'] * 1e12:.2f} ps; ref_buf {tie['d_ref'] * 1e12:.2f} ps"
        + (f"; tank to DIV {tie['div_delay'] * 1e12:.1f} ps" if "div_delay" in tie else "")
        + f" ({tie['cpu'] / 60:.2f} CPU-min)")
    worst = max(runs, key=lambda r: r["lock"])
    figs.update(
        power_mw=max(r["power"] for r in runs) * 1e3,
        duty_pct=worst["duty"],
        final_mean_ps=worst["final_mean"] * 1e12,
        preset_residual_units=abs(p["residual"]),
        preset_coarse=p["coarse"], preset_fine=p["fine"], preset_runs=p["runs"],
        fine_gain_khz=p["kf"] / 1e3, coarse_step_mhz=p["kc"] / 1e6,
        ref_buf_delay_ps=p["d_ref"] * 1e12,
        ref_logic_delay_ps=p["d_refl"] * 1e12, ref_logic_fall_delay_ps=p["d_refl_fall"] * 1e12,
        tie_ps=tie["tie"] * 1e12, tie_step_ps=2 * tie["tie_half"] * 1e12,
        beta_acq=p["gains"]["beta_acq"], alpha_acq=p["gains"]["alpha_acq"],
        beta_trk=p["gains"]["beta_trk"], alpha_trk=p["gains"]["alpha_trk"],
        gear_rev=p["gains"]["gear_rev"])
    if "div_delay" in tie:
        figs["div_delay_ps"] = tie["div_delay"] * 1e12
    params = dict(
        corner=c["name"], form="full" if full else "two-run", f_ref=F_REF, f_target=F_TARGET,
        vdd=s.vdd, temp=c["temp"], coarse=p["coarse"], fine=p["fine"],
        residual_units=p["residual"], kf_hz=p["kf"], kf_raw_hz=p["kf_raw"], kf_band=p["kf_band"], kc_hz=p["kc"],
        f_preset_hz=p["freq"], open_loop=p["points"], tie_ps=tie["tie"] * 1e12,
        tie_step_ps=2 * tie["tie_half"] * 1e12, ref_buf_delay_ps=p["d_ref"] * 1e12,
        ref_logic_delay_ps=p["d_refl"] * 1e12, ref_logic_fall_delay_ps=p["d_refl_fall"] * 1e12,
        div_delay_ps=tie.get("div_delay", float("nan")) * 1e12, gains=p["gains"],
        fine_slows=fine_slows(), lock_window_ps=LOCK_WIN * 1e12, lock_last=LAST,
        blocks_behavioural=sorted(s.behav), logic="pll_ctrl",     # the deck's logic, for the model
        runs=[dict(sign=r["sign"], init_err_ps=r["err"][0] * 1e12, cycles=len(r["err"]),
                   err_ps=[e * 1e12 for e in r["err"]], code=r["codes"], lock=r["lock"])
              for r in runs])
    with open(os.path.join(s.dir, "loop_params.json"), "w") as fh:
        json.dump(params, fh, indent=1)
    write_transient(s, p, runs)
    figs.update(model_compare(params, runs, s.dir, log))
    mark("model")
    figs["cpu_minutes"] = (cpu_now() - cpu0) / 60
    return figs


def write_transient(s, p, runs):
    by = {r["sign"]: r for r in runs}
    with open(os.path.join(s.dir, "lock_transient.csv"), "w") as fh:
        fh.write("# per-cycle phase error at the detector's inputs (DIV rise - REF rise), ps, and the "
                 "fine code in effect at that REF rise, of the transistor runs; written by "
                 "tb/loop.py\n")
        fh.write("# " + " ".join(f"lock_{'pos' if sg > 0 else 'neg'}={by[sg]['lock']}" for sg in by)
                 + f" coarse={p['coarse']} fine={p['fine']} "
                 f"blocks_behavioural={','.join(sorted(s.behav)) or 'none'}\n")
        cols = [sg for sg in (+1, -1) if sg in by]
        nm = {+1: "pos", -1: "neg"}
        fh.write("cycle," + ",".join(f"err_{nm[sg]}_ps" for sg in cols) + ","
                 + ",".join(f"code_{nm[sg]}" for sg in cols) + "\n")
        n = max(len(by[sg]["err"]) for sg in cols)      # a run stopped by count is shorter

        def cell(sg, key, k, fmt):
            v = by[sg][key]
            return fmt.format(v[k] * (1e12 if key == "err" else 1)) if k < len(v) else ""
        for k in range(n):
            fh.write(f"{k}," + ",".join(cell(sg, "err", k, "{:.4f}") for sg in cols) + ","
                     + ",".join(cell(sg, "codes", k, "{:.2f}") for sg in cols) + "\n")


def klu_compare(s, log):
    """One closed-loop deck (+20 ps, 64 cycles) with and without KLU, at once: CPU and figures."""
    s.vvp = compile_logic(s.dir)
    p = presets(s, log)
    a, b = common.parallel(lambda k: closed_loop(s, p, +1, name=f"klu_{'on' if k else 'off'}",
                                                 klu=k), [True, False], s.jobs)
    for k, r in (("klu", a), ("sparse", b)):
        describe(log, f"{k}: sign", r)
        log(f"{k}: power {r['power'] * 1e3:.4f} mW, duty {r['duty']:.4f} %")
    d = max(abs(x - y) for x, y in zip(a["err"], b["err"]))
    log(f"largest per-cycle error difference {d * 1e12:.4f} ps; codes equal: "
        f"{[round(x) for x in a['codes']] == [round(x) for x in b['codes']]}")
    return {"klu_cpu_minutes": a["cpu"] / 60, "sparse_cpu_minutes": b["cpu"] / 60,
            "klu_lock": a["lock"], "sparse_lock": b["lock"], "klu_err_diff_ps": d * 1e12}


def main():
    args = sys.argv[1:]
    sel = args[args.index("--parts") + 1] if "--parts" in args else "all"
    form = args[args.index("--form") + 1] if "--form" in args else "ci"
    if form not in ("ci", "full"):
        raise common.BenchError(f"--form {form}: ci or full")
    behav = parse_parts(sel)
    c = common.corner()
    if behav:
        print(f"loop: behavioural stand-ins for {','.join(behav)}: not a sign-off figure",
              file=sys.stderr)
    folder = c["dir"]
    pre = behav_includes(behav) + common.includes(c, *real_levels(behav), "pll_top.spice")
    s = Setup(behav, pre, c["vdd"], folder, jobs=common.jobs())
    s.netlist = c["netlist"]
    log = lambda m: print(m, file=sys.stderr)  # noqa: E731
    if "--klu-compare" in args:
        figs = klu_compare(s, log)
    else:
        figs = run_all(s, c, form, log)
    common.emit(figs)


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, ms.MeasureError) as e:
        print(f"loop: {e}", file=sys.stderr)
        sys.exit(1)
