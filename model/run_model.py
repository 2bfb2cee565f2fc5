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
    (the deck's own tie, measured to its step, stands for the detector).
    Per cycle k = 0 .. n-1: err_ps[k] = DIV - REF at the k-th REF rise, code[k] the fine code in
    effect there (the loop bench's codes, read 6 ns after the REF rise before).

run_noise(params_file, workdir, n_cycles, seed, levels) -> dict(err_ps=[...], figures={...})
    The model locked with seeded noise (pll_analog's white FM, flicker FM, reference and detector
    jitter, from the file or overridden), for the noise budget's comparison.

compile_top(workdir, top) and run_vvp(exe, workdir, plusargs) serve tb/model_part.py's
scenarios (model/pll_model.sv around the real rtl/pll_ctrl.sv).  pll_model is built by Verilator
(--binary --timing, its C++ at -O2, never -march=native): the same figures as Icarus, about 50
times less CPU; step_top_ctrl (one short run) by Icarus.  MODEL_SIM=icarus builds pll_model in
Icarus too (the comparison of the two).

    python3 model/run_model.py --selftest      one step from made-up numbers, printed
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
             pd_meta_ps=0.0, dco_l1m_dbc=-300.0, dco_fl_corner_hz=0.0, ref_jit_ps=0.0, pd_jit_ps=0.0)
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


def _selftest():
    import tempfile
    q = dict(coarse=56, fine=31, f_preset_hz=4.0e9 + 0.3 * 105e3, kf_raw_hz=105e3, kc_hz=-3.1e6,
             tie_ps=-1.0, f_ref=125e6, temp=27.0, init_err_ps=20.0, n_cycles=64,
             gains=dict(beta_acq=3, alpha_acq=26, beta_trk=1, alpha_trk=9, gear_rev=8))
    r = run_step(q, tempfile.mkdtemp(prefix="run_model_"))
    for k, (e, c) in enumerate(zip(r["err_ps"], r["code"])):
        print(f"{k:3d} {e:8.3f} {c:3d}")


if __name__ == "__main__":
    if "--selftest" in sys.argv:
        _selftest()
    else:
        sys.exit(__doc__)
