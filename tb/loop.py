#!/usr/bin/env python3
"""Command bench `loop`: the whole loop at one corner, the logic in d_cosim (Icarus).

    python3 tb/loop.py --parts all              (run by signoff: every block the real cell)
    python3 tb/loop.py --parts dco,div32        (those blocks as behavioural stand-ins, tb/behav)
    python3 tb/loop.py --parts behav            (every block behavioural: proves the bench)

The deck is spice/pll_top.spice: dco, dco_buf, div32, sa_latch, sr_latch, clk_buf, and
rtl/ctrl_cosim.sv compiled into the run folder. Supplies vdd_dco, vdd_ck, vdd_d all {vdd};
50 uA into iref; REF a pulse with 40 ps ramps. Trap, max step T_DCO/50 = 5 ps, num_threads=1.

1. Presets (DR-6): open-loop runs of this same deck, codes held (preset mode), no REF; the DCO
   frequency from interpolated DIV rise times over 3 DIV periods after 20 ns of settling. The
   middle band places the corner, the predicted band and its neighbours give the fine gain and
   the coarse step, and the fine code is corrected (then the neighbouring bands are tried) until
   the residual is <= 0.5 unit, in a bounded number of runs; presets() says how.
2. The closed loop, both signs in parallel: the deck is the final preset run's deck up to the
   REF start, so the first DIV edge after the settling time is known; REF's first rise is put
   20 ps before it (error +20 ps: DIV late) or after it (-20 ps), and the preset mode is
   released 2 ns before. At least 80 reference cycles.
3. Per cycle, the phase error at the detector's inputs: DIV rise minus REF rise (vdd/2
   crossings, interpolated). Lock is the first cycle after which the error stays within
   +-2.5 ps of its mean over the last 16 cycles, to the end of the run; lock_cycles is the worse
   sign. power_mw: vdd_dco + vdd_ck over the last 16 cycles (logic excluded), the worse sign;
   duty_pct: clk_fabric (0.5 pF) over the last 16 cycles.
Writes lock_transient.csv (per-cycle errors of both signs) into the run folder for
tb/plot_lock.py. Gains: model/loop_gains.py's gains_for(), from the fine gain measured here.
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import common  # noqa: E402
import loop_gains  # noqa: E402

ROOT = common.ROOT
BLOCKS = ["dco", "dco_buf", "div32", "sa_latch", "sr_latch", "clk_buf"]
LEVELS = {"dco": ["coil.spice", "dco.spice"], "div32": ["div32.spice"]}   # hand-written levels
F_TARGET = 4.0e9
T_REF = 8e-9
T_STEP = 5e-12             # T_DCO / 50: the tool notes' least for frequency (trap lowers an LC
                           # frequency by (w h)^2/12 = 0.13 %, the same in every run of this deck,
                           # presets and closed loop alike); 200 a cycle is for jitter, not run here
REF_EDGE = 40e-12           # REF rise and fall, 0 to 100 %: as a reference buffer gives it, and as the
                            # detector's own benches drive it (tb/detector.py, tb/pd_offset.sp)
LOCK_WIN = 2.5e-12
LAST = 16

# the behavioural DCO's own numbers (read only when the dco is a stand-in)
BEH_DCO = dict(beh_f0=4.0013e9, beh_kc=4.1e6, beh_kf=115e3)


class Setup:
    """What a run needs besides the codes: includes, supply, options, lengths, folder."""

    def __init__(self, behav, pre, vdd, folder, t_settle=20e-9, n_meas=3, n_cycles=80,
                 tmax=T_STEP, jobs=2, beh_dco=None):
        self.behav = set(behav)
        self.pre = pre                  # deck lines: models, cells, levels
        self.vdd = vdd
        self.dir = folder
        self.t_settle = t_settle        # open-loop settling before DIV edges are timed
        self.n_meas = n_meas            # DIV periods timed in the open-loop segment
        self.n_cycles = n_cycles        # closed-loop reference cycles
        self.tmax = tmax
        self.jobs = jobs
        self.beh_dco = dict(BEH_DCO, **(beh_dco or {}))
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


def behav_includes(behav):
    """Stand-ins first: ngspice keeps the first definition of a subcircuit name, so a stand-in
    shadows a real cell of the same name in the netlist (the log says 'redefinition ... ignored')."""
    return "".join(f".include {os.path.join(ROOT, 'tb', 'behav', b + '.spice')}\n"
                   for b in BLOCKS if b in behav)


def real_levels(behav):
    return [f for b in ("dco", "div32") if b not in behav for f in LEVELS[b]]


def compile_logic(folder):
    src = [os.path.join(ROOT, "rtl", f) for f in ("pi_filter.sv", "therm_dec.sv", "ctrl_cosim.sv")]
    p = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "ctrl_cosim.vvp")] + src,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0:
        raise common.BenchError(f"iverilog failed: {p.stdout}")


def deck(s, codes, gains, ref_t0=None, tstop=None, measures=""):
    """The one deck: identical text up to the REF start for every run with the same codes."""
    c, n = codes
    vh = 0.5 * s.vdd
    lines = [f"* pll_top loop deck: coarse {c}, fine {n}, ref {'off' if ref_t0 is None else 'on'}",
             s.pre.rstrip("\n")]
    if "dco" in s.behav:
        lines.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in s.beh_dco.items()))
    lines += [
        "vdco vdd_dco 0 {vdd}",
        # vdd_ck through 1 ohm and 20 pF of on-chip decoupling: an ideal source straight on the
        # buffer's switching inverters stalled a slow-corner transient (tb/dco_tune.py, failures)
        "vck vck_s 0 {vdd}",
        "rck vck_s vdd_ck 1",
        "cck vdd_ck 0 20p",
        "vdd_d vdd_d 0 {vdd}",
        "iiref vdd_dco iref 50u",
        # asynchronous reset of the logic at 0.1 ns (div_rst high with it) until 1 ns
        "vrst rst_n 0 pwl(0 {vdd} 0.1n {vdd} 0.11n 0 1n 0 1.01n {vdd})",
    ]
    if ref_t0 is None:
        lines += ["vref ref 0 0", "vpm pmode 0 {vdd}"]
    else:
        t0 = ref_t0 - REF_EDGE / 2
        lines += [f"vref ref 0 pulse(0 {{vdd}} {t0:.15g} {REF_EDGE:g} {REF_EDGE:g} "
                  f"{T_REF / 2 - REF_EDGE:.15g} {T_REF:g})",
                  f"vpm pmode 0 pwl(0 {{vdd}} {ref_t0 - 2e-9:.15g} {{vdd}} {ref_t0 - 2e-9 + 10e-12:.15g} 0)"]
    g = gains
    lines += [
        f"xpll ref rst_n pmode clk_fabric vdd_dco vdd_ck vdd_d 0 iref pll_top pcoarse={c} pfine={n}"
        f" beta_acq={g['beta_acq']} alpha_acq={g['alpha_acq']} beta_trk={g['beta_trk']}"
        f" alpha_trk={g['alpha_trk']} gear_rev={g['gear_rev']} clk_en=1",
        ".option method=trap",
        # only what the measures read: the whole deck's vectors over 700,000 steps take about
        # 7 GB a run, and six runs at once (three corners, two signs) exhausted the machine
        ".save v(ref) v(xpll.div) v(clk_fabric) i(vdco) i(vck) "
        + " ".join(f"v(xpll.code{i})" for i in range(6)),
        ".control",
        "set num_threads=1",
        # XSPICE devices otherwise cut trtol from 7 to 1 for the whole circuit (tool notes); the
        # step is held to T_DCO/200 by the max step in any case
        "set xtrtol=7",
        f"tran {s.tmax:g} {tstop:.15g} 0 {s.tmax:g}",
        f"let vh = {vh:g}",
        measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(s, text, name):
    d = os.path.join(s.dir, name)
    os.makedirs(d, exist_ok=True)
    common.shutil.copy(common.SPICEINIT, os.path.join(d, ".spiceinit"))
    common.shutil.copy(os.path.join(s.dir, "ctrl_cosim.vvp"), os.path.join(d, "ctrl_cosim.vvp"))
    out = common.ngspice(text, d)
    if s.netlist:       # a stand-in must shadow a real cell of its name, never the other way
        net = open(s.netlist).read().lower()
        for b in s.behav:
            if f".subckt {b} " in net and f"redefinition of .subckt {b}," not in out.lower():
                raise common.BenchError(f"{name}: the stand-in {b} did not shadow the netlist's cell")
    return out


# ---------------------------------------------------------------- presets (open loop)

def fine_slows():
    """The fine-code polarity that the logic is built for (FINE_SLOWS of rtl/ctrl_cosim.sv)."""
    txt = open(os.path.join(ROOT, "rtl", "ctrl_cosim.sv")).read()
    m = re.search(r"\.FINE_SLOWS\(1'b([01])\)", txt)
    if not m:
        raise common.BenchError("rtl/ctrl_cosim.sv: no FINE_SLOWS(1'bX) in the pi_filter instance")
    return m.group(1) == "1"


def open_loop(s, codes, gains):
    """DCO frequency at held codes from the first n_meas + 1 DIV rises after t_settle; the first
    of them is where the closed loop's REF starts (t_next)."""
    n_rise = s.n_meas + 1
    meas = "\n".join(f"meas tran dv{k} when v(xpll.div)=vh rise={k} td={s.t_settle:.15g}"
                     for k in range(1, n_rise + 1))
    tstop = s.t_settle + (n_rise + 0.5) * T_REF * 1.01
    name = f"open_c{codes[0]}_f{codes[1]}"
    out = run_deck(s, deck(s, codes, gains, None, tstop, meas), name)
    f = common.figures(out)
    t = [common.need(f, f"dv{k}", name) for k in range(1, n_rise + 1)]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise common.BenchError(f"{name}: DIV rise times not increasing: {t}")
    per = [b - a for a, b in zip(t, t[1:])]
    freq = 32.0 * s.n_meas / (t[-1] - t[0])
    drift = (per[-1] - per[0]) / per[0]
    return dict(freq=freq, t_next=t[0], drift=drift, rises=t)


def presets(s, log):
    """Band and fine code for 4.0 GHz, from open-loop runs of this deck (DR-6).

    1. Bands 48 and 64 at fine 32 (in parallel): the mean coarse step between them places the band
       for 4.0 GHz at this corner.
    2. That band at fine 16 and 48 (in parallel): its own fine gain kf and its centre; the bands
       beside it are predicted from the mean coarse step.
    3. The band whose fine code for 4.0 GHz lies nearest 32, at the rounded code; then the code
       one unit toward the target while the residual is over 0.5 unit and that code is new; then,
       if still over, the next bands in order at their own codes. The code with the smallest
       measured residual is kept (at most 6 such runs; a code is never measured twice).
    The residual is in units of kf, the fine gain measured in step 2."""
    g0 = loop_gains.gains_for(loop_gains.KF_BASE)
    meas = {}

    def measure(codes_list, gains):
        todo = [cd for cd in dict.fromkeys(codes_list) if cd not in meas]
        res = common.parallel(lambda cd: open_loop(s, cd, gains), todo, s.jobs)
        for cd, r in zip(todo, res):
            meas[cd] = r
            log(f"open loop: coarse {cd[0]:3d} fine {cd[1]:2d}: {r['freq'] / 1e9:.6f} GHz "
                f"(period drift {r['drift'] * 1e6:+.1f} ppm)")

    def f_of(c, n):
        return meas[(c, n)]["freq"]

    # 1. two bands far apart place this corner's bands: the mean coarse step between them
    ca, cb = 48, 64
    measure([(ca, 32), (cb, 32)], g0)
    kc = (f_of(cb, 32) - f_of(ca, 32)) / (cb - ca)
    if kc == 0:
        raise common.BenchError(f"bands {ca} and {cb} give the same frequency")
    cand = int(min(127, max(0, round(cb + (F_TARGET - f_of(cb, 32)) / kc))))
    # 2. the predicted band at fine 16 and 48: its fine gain and its centre (a second band, once,
    #    if 4.0 GHz lies outside the first one's fine range)
    for _ in range(2):
        measure([(cand, 16), (cand, 48)], g0)
        # fine gain in Hz a unit, signed as the RTL expects: FINE_SLOWS = 1 asks f to fall with
        # the code, 0 to rise; a DCO of the other polarity stops the bench (the loop would run away)
        kf_raw = (f_of(cand, 48) - f_of(cand, 16)) / 32.0
        slows = fine_slows()
        kf = -kf_raw if slows else kf_raw
        if kf <= 0:
            raise common.BenchError(f"fine gain {kf_raw:.4g} Hz/unit, but rtl/ctrl_cosim.sv has "
                                    f"FINE_SLOWS = {int(slows)}: the DCO's polarity and the "
                                    f"logic's differ")
        f_mid = 0.5 * (f_of(cand, 16) + f_of(cand, 48))
        if 0 <= 32 + (F_TARGET - f_mid) / kf_raw <= 63:
            break
        cand = int(min(127, max(0, cand + round((F_TARGET - f_mid) / kc))))
    # band centres: measured for cand, predicted from the mean step for the bands beside it
    f32 = {c: f_mid + (c - cand) * kc for c in (cand - 1, cand, cand + 1) if 0 <= c <= 127}
    log(f"band {cand}: fine gain {kf / 1e3:.2f} kHz/unit; mean coarse step {kc / 1e6:+.3f} MHz/LSB "
        f"(bands {ca}..{cb})")

    def fine_for(c):
        return 32 + (F_TARGET - f32[c]) / kf_raw

    gains = loop_gains.gains_for(kf)
    order = sorted((c for c in f32 if 0 <= fine_for(c) <= 63), key=lambda c: abs(fine_for(c) - 32))
    if not order:
        raise common.BenchError(f"no measured band reaches 4.0 GHz: {sorted(f32)}")
    log(f"fine code at 4.0 GHz: " + ", ".join(f"band {c} {fine_for(c):.2f}" for c in order)
        + f"; gains {gains}")

    def residual(cd):
        return (f_of(*cd) - F_TARGET) / kf_raw

    tried = []
    for band in order:
        fine = int(min(63, max(0, round(fine_for(band)))))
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
    return dict(coarse=best[0], fine=best[1], kf=kf, kc=kc, residual=residual(best), gains=gains,
                t_next=r["t_next"], freq=r["freq"], runs=len(meas))


# ---------------------------------------------------------------- closed loop

def closed_loop(s, p, sign):
    """One closed-loop run from a +-20 ps phase error; per-cycle DIV - REF."""
    t_div = p["t_next"]
    ref_t0 = t_div - sign * 20e-12          # +20 ps: DIV 20 ps after REF
    n = s.n_cycles
    t_end = ref_t0 + n * T_REF
    tstop = t_end + 4e-9
    td = ref_t0 - T_REF / 2
    m = []
    for k in range(1, n + 1):
        m.append(f"meas tran rf{k} when v(ref)=vh rise={k}")
        m.append(f"meas tran dv{k} when v(xpll.div)=vh rise={k} td={td:.15g}")
    code = " + ".join(f"{1 << i} * v(xpll.code{i})" for i in range(6))
    m.append(f"let code = ({code}) / {s.vdd:g}")
    for k in range(1, n + 1):
        m.append(f"meas tran cd{k} find code at={ref_t0 + (k - 1) * T_REF + 6e-9:.15g}")
    t_a, t_b = t_end - LAST * T_REF, t_end
    m += [f"meas tran idco avg i(vdco) from={t_a:.15g} to={t_b:.15g}",
          f"meas tran ick avg i(vck) from={t_a:.15g} to={t_b:.15g}"]
    nf = 4 * LAST
    for k in range(1, nf + 2):
        m.append(f"meas tran fr{k} when v(clk_fabric)=vh rise={k} td={t_a:.15g}")
    for k in range(1, nf + 1):
        m.append(f"meas tran ff{k} when v(clk_fabric)=vh fall={k} td={t_a:.15g}")
    name = f"closed_{'pos' if sign > 0 else 'neg'}"
    out = run_deck(s, deck(s, (p["coarse"], p["fine"]), p["gains"], ref_t0, tstop, "\n".join(m)),
                   name)
    f = common.figures(out)
    err, codes = [], []
    for k in range(1, n + 1):
        r = common.need(f, f"rf{k}", name)
        d = common.need(f, f"dv{k}", name)
        if abs(d - r) > T_REF / 4:
            raise common.BenchError(f"{name}: cycle {k}: DIV {d:.6g} and REF {r:.6g} not paired")
        err.append(d - r)
        codes.append(common.need(f, f"cd{k}", name))
    power = -(common.need(f, "idco", name) + common.need(f, "ick", name)) * s.vdd
    fr = [common.need(f, f"fr{k}", name) for k in range(1, nf + 2)]
    ff = [common.need(f, f"ff{k}", name) for k in range(1, nf + 1)]
    if ff[0] < fr[0]:            # a fall before the first timed rise: take the next one
        ff = ff[1:]
    highs = [b - a for a, b in zip(fr[:len(ff)], ff)]
    duty = 100.0 * sum(highs) / (fr[len(highs)] - fr[0])
    return dict(err=err, codes=codes, power=power, duty=duty)


def lock_cycle(err):
    tail = err[-LAST:]
    mean = sum(tail) / len(tail)
    bad = [i for i, e in enumerate(err) if abs(e - mean) > LOCK_WIN]
    return 0 if not bad else bad[-1] + 1


def run_all(s, log=print):
    compile_logic(s.dir)
    p = presets(s, log)
    res = common.parallel(lambda sg: closed_loop(s, p, sg), [+1, -1], s.jobs)
    pos, neg = res
    lk = {+1: lock_cycle(pos["err"]), -1: lock_cycle(neg["err"])}
    with open(os.path.join(s.dir, "lock_transient.csv"), "w") as fh:
        fh.write("# per-cycle phase error at the detector's inputs (DIV rise - REF rise), ps, and the "
                 "fine code; written by tb/loop.py\n")
        fh.write(f"# lock_pos={lk[+1]} lock_neg={lk[-1]} coarse={p['coarse']} fine={p['fine']} "
                 f"blocks_behavioural={','.join(sorted(s.behav)) or 'none'}\n")
        fh.write("cycle,err_pos_ps,err_neg_ps,code_pos,code_neg\n")
        for k in range(s.n_cycles):
            fh.write(f"{k},{pos['err'][k] * 1e12:.4f},{neg['err'][k] * 1e12:.4f},"
                     f"{pos['codes'][k]:.2f},{neg['codes'][k]:.2f}\n")
    for sg, r in ((+1, pos), (-1, neg)):
        tail = r["err"][-LAST:]
        log(f"sign {sg:+d}: initial error {r['err'][0] * 1e12:+.3f} ps, lock at cycle {lk[sg]}, "
            f"final mean {sum(tail) / LAST * 1e12:+.3f} ps, pk-pk over the last {LAST} "
            f"{(max(tail) - min(tail)) * 1e12:.3f} ps")
    return {
        "lock_cycles": max(lk.values()),
        "lock_cycles_pos": lk[+1],
        "lock_cycles_neg": lk[-1],
        "init_err_pos_ps": pos["err"][0] * 1e12,
        "init_err_neg_ps": neg["err"][0] * 1e12,
        "power_mw": max(pos["power"], neg["power"]) * 1e3,
        "duty_pct": pos["duty"],
        "preset_residual_units": abs(p["residual"]),
        "preset_coarse": p["coarse"],
        "preset_fine": p["fine"],
        "preset_runs": p["runs"],
        "fine_gain_khz": p["kf"] / 1e3,
        "coarse_step_mhz": p["kc"] / 1e6,
        "beta_acq": p["gains"]["beta_acq"],
        "alpha_acq": p["gains"]["alpha_acq"],
    }


def main():
    args = sys.argv[1:]
    sel = args[args.index("--parts") + 1] if "--parts" in args else "all"
    behav = parse_parts(sel)
    c = common.corner()
    # --corners typ,slow,...: the corners at which the bench runs ('all' for every one); at any
    # other it fails with this message and prints no figure, so that its rows stand as not
    # measured (signoff/pll.toml says why CI narrows it; signoff/pending lists those rows)
    want = args[args.index("--corners") + 1] if "--corners" in args else "all"
    if want != "all" and c["name"] not in want.split(","):
        raise common.BenchError(f"not run at corner {c['name']}: this configuration runs the loop "
                                f"bench at {want} only (vars.loop_corners in signoff/pll.toml)")
    if behav:
        print(f"loop: behavioural stand-ins for {','.join(behav)}: not a sign-off figure",
              file=sys.stderr)
    folder = c["dir"]
    pre = behav_includes(behav) + common.includes(c, *real_levels(behav), "pll_top.spice")
    s = Setup(behav, pre, c["vdd"], folder, jobs=common.jobs())
    s.netlist = c["netlist"]
    figs = run_all(s, log=lambda m: print(m, file=sys.stderr))
    common.emit(figs)


if __name__ == "__main__":
    try:
        main()
    except common.BenchError as e:
        print(f"loop: {e}", file=sys.stderr)
        sys.exit(1)
