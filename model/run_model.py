#!/usr/bin/env python3
"""Build and run the real-number model (model/pll_analog.sv) in Icarus.

run_step(params, workdir) -> dict(err_ps=[...], code=[...])
    The loop bench's phase step (DR-13): the model in preset mode with the same logic as the
    transistor deck (the product top rtl/pll_ctrl.sv, model/step_top_ctrl.sv), from the same presets, the same initial error and this
    run's detector tie.  params is the loop bench's loop_params.json for one run: coarse, fine
    (the presets), f_preset_hz (the open-loop frequency measured at them), kf_raw_hz (the fine
    gain measured in the same deck, Hz a unit as the code rises), kc_hz (its coarse step), tie_ps,
    gains, f_ref, temp, init_err_ps (or step_ps), n_cycles (default 64) and logic (pll_ctrl, the
    only one: its registers written through its port first).  The DCO is the
    measured frequency at the presets and the measured fine gain, nothing else: the model is never
    fitted to the closed-loop transient it is compared with.  Noise off, no metastable window
    (the deck's own tie, measured to its step, stands for the detector); the fine lines move
    at the logic's change (fine_delay_ps 0: the deck's logic drives them through its bridges).
    Per cycle k = 0 .. n-1: err_ps[k] = DIV - REF at the k-th REF rise, code[k] the fine code in
    effect there (the loop bench's codes, read 6 ns after the REF rise before).

run_noise(params_file, workdir, n_cycles, seed, levels) -> dict(err_ps=[...], figures={...})
    The model locked with seeded noise (pll_analog's white FM, flicker FM, reference and detector
    jitter, from the file or overridden), for the noise budget's comparison.

cold_sweep(params_file, workdir, jobs) -> dict of figures
    The model's cold starts on a committed parameter file (model/params/CORNER.txt) on the
    register defaults, as tb/model_part.py sweeps them in the blocks bench: the target across the
    overlap of the pair of bands in use that overlaps least (here from the file's own band table),
    TARGET_STEP apart, each at its own start and gate phase, then a GRID x GRID phase grid at the
    target that took longest.  Figures: cold_start_us (the worst), the slowest run's parts
    (cold_part_{bias,search,gain,land,acq,learn,track}_us), restart_err_ps (the worst |DIV - REF|
    at the first REF rise after the final restart into ACQUIRE, over every run), restart_over_300ps
    (such restarts beyond 300 ps), assert_failures (every run's).

compile_top(workdir, top) and run_vvp(exe, workdir, plusargs) serve tb/model_part.py's
scenarios (model/pll_model.sv around the real rtl/pll_ctrl.sv).  pll_model is built by Verilator
(--binary --timing, its C++ at -O2, never -march=native): the same figures as Icarus, about 50
times less CPU; step_top_ctrl (one short run) by Icarus.  MODEL_SIM=icarus builds pll_model in
Icarus too (the comparison of the two).

    python3 model/run_model.py --selftest      one step from made-up numbers, printed
    python3 model/run_model.py --cold CORNER [--jobs N] [--out DIR] [PLUSARG ...]
                                               cold_sweep on model/params/CORNER.txt (build/
                                               model_cold/CORNER), its figures and each run's
                                               parts printed; PLUSARGs (name=value) go to every run
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
RTL = os.path.join(ROOT, "rtl")
NB = 128


class ModelError(RuntimeError):
    pass


def sources(top):
    """Source files of a top, step_top_ctrl or pll_model, each around rtl/pll_ctrl.sv."""
    ana = os.path.join(MODEL, "pll_analog.sv")
    if top in ("pll_model", "step_top_ctrl"):
        rtl = sorted(os.path.join(RTL, f) for f in os.listdir(RTL) if f.endswith(".sv"))
    else:
        raise ModelError(f"unknown top {top}")
    files = rtl + [ana, os.path.join(MODEL, f"{top}.sv")]
    for f in files:
        if not os.path.isfile(f):
            raise ModelError(f"{f} is missing")
    return files


VL_FLAGS = ["--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-INITIALDLY",
            "-Wno-ZERODLY", "-Wno-MULTIDRIVEN", "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"]


def simulator(top):
    """verilator for pll_model (unless MODEL_SIM=icarus), icarus for step_top_ctrl."""
    sim = os.environ.get("MODEL_SIM", "verilator") if top == "pll_model" else "icarus"
    if sim not in ("verilator", "icarus"):
        raise ModelError(f"MODEL_SIM={sim}: not verilator or icarus")
    return sim


def compile_top(workdir, top):
    os.makedirs(workdir, exist_ok=True)
    if simulator(top) == "verilator":
        mdir = os.path.join(workdir, f"obj_{top}")
        exe = os.path.join(mdir, top)
        try:
            p = subprocess.run(["verilator"] + VL_FLAGS + ["--Mdir", mdir, "--top-module", top, "-o", top]
                               + sources(top), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise ModelError("verilator is not installed (.ci/run installs it)")
        with open(os.path.join(workdir, f"{top}.verilator.log"), "w") as fh:
            fh.write(p.stdout)
        if p.returncode != 0 or not os.path.isfile(exe) or "-march=native" in p.stdout:
            raise ModelError(f"verilator failed for {top}: {p.stdout[-2000:]}")
        return exe
    vvp = os.path.join(workdir, f"{top}.vvp")
    p = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", vvp] + sources(top),
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    errs = [ln for ln in p.stdout.splitlines() if "error" in ln.lower()]
    if p.returncode != 0 or errs or not os.path.isfile(vvp):
        raise ModelError(f"iverilog failed for {top}: {p.stdout[-2000:]}")
    return vvp


def run_vvp(vvp, workdir, plusargs, log_name):
    """One run of a built model (a .vvp in Icarus' vvp, else Verilator's executable); its output
    (also written to workdir/log_name). A $fatal, an error or a non-zero exit fails."""
    cmd = ["vvp", "-N", vvp] if vvp.endswith(".vvp") else [vvp]
    p = subprocess.run(cmd + [f"+{a}" for a in plusargs], cwd=workdir,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(workdir, log_name), "w") as fh:
        fh.write(p.stdout)
    if p.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP ERROR)|^.*(error|Error)[: ]", p.stdout, re.M):
        raise ModelError(f"vvp {os.path.basename(vvp)} failed (exit {p.returncode}); see "
                         f"{os.path.join(workdir, log_name)}: {p.stdout[-600:]}")
    return p.stdout


def write_params(path, p, header=()):
    with open(path, "w") as fh:
        for line in header:
            fh.write(f"# {line}\n")
        for k, v in p.items():
            if not k.startswith("_"):
                fh.write(f"{k} {float(v):.10g}\n")


def step_params(q):
    """pll_analog's parameters for the loop bench's step: the measured frequency at the presets
    and the measured gains; the other bands one coarse step apart (preset mode never uses them)."""
    for k in ("coarse", "fine", "f_preset_hz", "kf_raw_hz", "kc_hz", "tie_ps"):
        if k not in q:
            raise ModelError(f"loop params: {k} is missing")
    pc, pf = int(q["coarse"]), int(q["fine"])
    kf, kc = float(q["kf_raw_hz"]), float(q["kc_hz"])
    f32p = float(q["f_preset_hz"]) - kf * (pf - 32)
    p = dict(f_ref_hz=float(q.get("f_ref", 125e6)), div_ratio=32, t_nom_c=float(q.get("temp", 27.0)),
             tc1_per_k=0.0, tc2_per_k2=0.0, pd_tie_ps=float(q["tie_ps"]), pd_delay_ps=350.0,
             pd_meta_ps=0.0, dco_l1m_dbc=-300.0, dco_fl_corner_hz=0.0, ref_jit_ps=0.0, pd_jit_ps=0.0,
             fine_delay_ps=0.0)
    for c in range(NB):
        p[f"f32_{c}"] = f32p + (c - pc) * kc
        p[f"kf_{c}"] = kf
        p[f"nl_{c}"] = 0.0
    return p


def run_step(params, workdir):
    q = params
    os.makedirs(workdir, exist_ok=True)
    n = int(q.get("n_cycles", 64))
    init = float(q["init_err_ps"]) if "init_err_ps" in q else float(q["step_ps"])
    g = q.get("gains")
    if not g:
        raise ModelError("loop params: gains are missing")
    pfile = os.path.join(workdir, "step_params.txt")
    write_params(pfile, step_params(q), ["pll_analog parameters of the loop bench's step, "
                                         "written by model/run_model.py run_step()"])
    logic = q.get("logic", "pll_ctrl")
    if logic != "pll_ctrl":
        raise ModelError(f"loop params: logic {logic}: the model runs pll_ctrl only")
    top = "step_top_ctrl"
    vvp = compile_top(workdir, top)
    ref_t0 = 200.0
    args = [f"params={pfile}", f"ncyc={n}", f"ref_t0={ref_t0}", f"div_start={ref_t0 + init * 1e-3:.9f}",
            f"init_err={init}", f"preset_coarse={int(q['coarse'])}", f"preset_fine={int(q['fine'])}",
            f"beta_acq={g['beta_acq']}", f"alpha_acq={g['alpha_acq']}", f"beta_trk={g['beta_trk']}",
            f"alpha_trk={g['alpha_trk']}", f"gear_rev={g['gear_rev']}"]
    out = run_vvp(vvp, workdir, args, "step.log")
    err, code = [], []
    for m in re.finditer(r"^cycle (\d+) (\S+) (\d+)$", out, re.M):
        if int(m.group(1)) != len(err):
            raise ModelError(f"step: cycle {m.group(1)} out of order")
        err.append(float(m.group(2)))
        code.append(int(m.group(3)))
    if len(err) != n:
        raise ModelError(f"step: {len(err)} cycles, not {n}; see {workdir}/step.log")
    return dict(err_ps=err, code=code)


def run_noise(params_file, workdir, n_cycles=100000, seed=1, levels=None, extra=()):
    """The model's phase error with seeded noise, for the noise budget's comparison: a cold start
    (model/pll_model.sv, scenario noise, around rtl/pll_ctrl.sv) on params_file, then n_cycles
    REF cycles locked.  levels overrides the file's noise: dco_l1m (white FM, dBc/Hz at 1 MHz),
    dco_flc (1/f^3 corner, Hz), ref_jit and pd_jit (ps rms).  Returns dict(err_ps=[...] of
    those cycles, figures={name: value} of the run); the run's assertions must hold."""
    os.makedirs(workdir, exist_ok=True)
    vvp = compile_top(workdir, "pll_model")
    dump = os.path.join(workdir, f"noise_{seed}.dump")
    args = [f"params={params_file}", "scen=noise", f"seed={seed}", f"nnoise={n_cycles}", f"dump={dump}"]
    args += [f"{k}={v}" for k, v in (levels or {}).items()] + list(extra)
    out = run_vvp(vvp, workdir, args, f"noise_{seed}.log")
    figs = {m.group(1): float(m.group(2)) for m in re.finditer(r"^([a-z_0-9]+) ([-+0-9.eE]+)$", out, re.M)}
    if figs.get("assert_failures", 1) != 0:
        raise ModelError(f"noise run: assertions failed; see {workdir}/noise_{seed}.log")
    err = []
    with open(dump) as fh:
        for line in fh:
            v = line.split()
            if len(v) != 9:
                raise ModelError(f"{dump}: a line of {len(v)} fields")
            if v[7] == "1":
                err.append(float(v[8]))
    if len(err) != n_cycles:
        raise ModelError(f"noise run: {len(err)} cycles, not {n_cycles}")
    return dict(err_ps=err, figures=figs)


TARGET_STEP = 50e3      # Hz of DCO (tb/model_part.py's)
GRID = 3
TMAX_US = 200.0
PARTS = (("bias", 1), ("search", 2), ("gain", "gain"), ("land", "land"), ("acq", 4), ("learn", 7),
         ("track", 5))


def read_params(path):
    """name -> value of a parameter file."""
    p = {}
    for line in open(path):
        v = line.split()
        if len(v) == 2 and not v[0].startswith("#"):
            p[v[0]] = float(v[1])
    return p


def least_pair(p, lo=3.9e9, hi=4.1e9):
    """(code, overlap lo, overlap hi) of the adjacent pair in use whose fine ranges overlap least,
    from a parameter file's band table (f = f32 + kf S(n), S(n) = m + nl m (m + 1) / 126)."""
    def rng(c):
        a = p[f"f32_{c}"] + p[f"kf_{c}"] * (-32 + p[f"nl_{c}"] * 32 * 31 / 126)
        b = p[f"f32_{c}"] + p[f"kf_{c}"] * (31 + p[f"nl_{c}"] * 31 * 32 / 126)
        return min(a, b), max(a, b)
    r = {c: rng(c) for c in range(NB)}
    inuse = [c for c in range(NB) if r[c][1] >= lo and r[c][0] <= hi]
    pairs = [(c, max(r[c][0], r[c + 1][0]), min(r[c][1], r[c + 1][1])) for c in inuse if c + 1 in inuse]
    return min(pairs, key=lambda t: t[2] - t[1])


def _figs(out):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^([a-z_0-9]+) ([-+0-9.eE]+)$", out, re.M)}


def _parts(f, t_ref_us):
    out = {}
    for name, k in PARTS:
        key = f"cycles_{k}" if isinstance(k, str) else f"cycles_state{k}"
        out[name] = f.get(key, 0.0) * t_ref_us
    return out


def cold_sweep(params_file, workdir, jobs=2, extra=(), log=print):
    from concurrent.futures import ThreadPoolExecutor
    import math
    os.makedirs(workdir, exist_ok=True)
    p = read_params(params_file)
    vvp = compile_top(workdir, "pll_model")
    pc, plo, phi = least_pair(p)
    n = int(math.floor((phi - plo) / TARGET_STEP + 1e-9))
    targets = [plo + k * TARGET_STEP for k in range(n + 1)] + ([phi] if plo + n * TARGET_STEP < phi - 1.0 else [])

    def frac(x):
        return x - math.floor(x)
    runs = []
    for i, ft in enumerate(targets):
        start = math.floor(8 * frac(i * 0.6180339887))
        gate = frac(0.5 + i * 0.4142135624)
        runs.append((f"cold{i:03d}", ft, [f"fref={ft / 32:.6f}", f"div_phase0={4 * (start + gate):.6f}",
                                          f"seed={100 + i}"]))

    def one(r):
        name, ft, args = r
        out = run_vvp(vvp, workdir, [f"params={params_file}", "scen=cold", f"tmax_us={TMAX_US}"]
                      + args + list(extra), f"{name}.log")
        f = _figs(out)
        if "assert_failures" not in f:
            raise ModelError(f"{name}: no assert_failures line")
        return name, ft, f
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        res = list(ex.map(one, runs))
    worst = max(res, key=lambda r: r[2].get("cold_start_us", TMAX_US + 20))
    grid = []
    for a in range(GRID):
        for b in range(GRID):
            st, gt = (8 * a) // GRID, (b + 0.25) / GRID
            grid.append((f"grid{a}{b}", worst[1], [f"fref={worst[1] / 32:.6f}",
                                                  f"div_phase0={4 * (st + gt):.6f}", f"seed={200 + GRID * a + b}"]))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        res += list(ex.map(one, grid))
    for name, ft, f in res:
        pt = _parts(f, 32e6 / ft)
        log(f"{name} target {(ft - 0.5 * (plo + phi)) / 1e6:+.3f} MHz: cold_start "
            f"{f.get('cold_start_us', float('nan')):.2f} us (" + ", ".join(f"{k} {v:.2f}" for k, v in pt.items())
            + f"), landing {f.get('restart_err_ps', float('nan')):+.1f} ps, asserts {f['assert_failures']:.0f}")
    slow = max(res, key=lambda r: r[2].get("cold_start_us", TMAX_US + 20))
    land = [r[2]["restart_err_ps"] for r in res if "restart_err_ps" in r[2]]
    figs = {"cold_start_us": slow[2].get("cold_start_us", TMAX_US + 20),
            "cold_worst_run": float(res.index(slow)),
            "cold_runs": float(len(res)), "pair": float(pc), "pair_overlap_mhz": (phi - plo) / 1e6,
            "restart_err_ps": max(land, key=abs) if land else float("nan"),
            "restart_over_300ps": sum(r[2].get("restart_over", 0.0) for r in res),
            "assert_failures": sum(r[2]["assert_failures"] for r in res)}
    figs.update({f"cold_part_{k}_us": v for k, v in _parts(slow[2], 32e6 / slow[1]).items()})
    return figs


def _selftest():
    import tempfile
    q = dict(coarse=56, fine=31, f_preset_hz=4.0e9 + 0.3 * 105e3, kf_raw_hz=105e3, kc_hz=-3.1e6,
             tie_ps=-1.0, f_ref=125e6, temp=27.0, init_err_ps=20.0, n_cycles=64,
             gains=dict(beta_acq=3, alpha_acq=26, beta_trk=1, alpha_trk=9, gear_rev=8))
    r = run_step(q, tempfile.mkdtemp(prefix="run_model_"))
    for k, (e, c) in enumerate(zip(r["err_ps"], r["code"])):
        print(f"{k:3d} {e:8.3f} {c:3d}")


def _cold_main(argv):
    corner = argv[argv.index("--cold") + 1]
    jobs = int(argv[argv.index("--jobs") + 1]) if "--jobs" in argv else 2
    out = os.path.abspath(argv[argv.index("--out") + 1]) if "--out" in argv else os.path.join(ROOT, "build", "model_cold", corner)
    extra = [a for a in argv if "=" in a and not a.startswith("-")]
    pfile = os.path.join(MODEL, "params", f"{corner}.txt")
    t0 = os.times()
    figs = cold_sweep(pfile, out, jobs, extra)
    t1 = os.times()
    figs["cpu_min"] = ((t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)) / 60
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    if "--selftest" in sys.argv:
        _selftest()
    elif "--cold" in sys.argv:
        _cold_main(sys.argv)
    else:
        sys.exit(__doc__)
