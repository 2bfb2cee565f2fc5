"""Part model of the `blocks` bench: the real-number model around the real logic at this corner.

Runs after dco_tune, div_bench, detector, band_switch and dco_temp (and phase_noise, when it is in the run) of
the same bench run: model/fit_params.py turns their figures (corner["prior"]) and files
($SIGNOFF_DIR/dco_tune/{bands,locate,ends}.csv, dco_temp/temp.csv) into pll_analog's parameter
file, model/params.txt in this part's run folder, and Verilator (model/run_model.py) runs
model/pll_model.sv (rtl/pll_ctrl and model/pll_analog.sv) on it, one scenario a run, at most
common.jobs() at once, every run from the same compiled model with its own seed, every run on the
register defaults (the logic measures its fine gain after the search and scales its gains and
KF_INV itself, DR-28; nothing is programmed from this corner's measured fine gain):

  cold    the target (32 f_ref) swept in TARGET_STEP steps across the overlap of the band pair
          in use that overlaps least (bands.csv), each run at its own start phase (the divider's
          state, 0..7 /4-tap periods) and gate phase (0..1 of a /4-tap period) from two
          low-discrepancy sequences; then a GRID x GRID grid of both phases at the target that
          took longest.  With the noise of the parameter file (seeded).
  acq     a cold start with GEAR = 31, noise-free: the acquisition limit cycle (<= 4 ps pk-pk)
  ramp    a cold start at -40 C, then -40 to 110 C in TRACK (DR-5, DR-12), over as many REF
          cycles that the DCO moves at most RAMP_UNITS in a lock window of 256 cycles where the
          measured slope is steepest (model_ramp_cycles, model_ramp_k_per_us)
  noise   a cold start, then NNOISE (10^5) REF cycles with seeded noise (DR-15: no false drop)
  step5   a cold start, lock, then the DCO forced 5 fine units fast: lock drops <= 150 cycles
  fail_hi, fail_lo   the target FAIL_MARGIN above the top band's fine-63 frequency and below
          the lowest band's fine-0 frequency: FAIL with codes 1 and 2
Every run's assertions (model/pll_model.sv's header) count into model_assert_failures; a run that
does not lock or ends without its figures counts as a failure and, in the sweep, puts its time
limit into cold_start_us.

Figures: cold_start_us (the worst of the sweep and the grid, reset release to lock),
model_worst_{bias,search,gain,land,acq,learn,track}_us (where the slowest run of the sweep and
the grid spent its time before lock: by the sequencer's state, FINE split into the gain count with
its arithmetic and the landing's restarts; also printed as one line, cold start's parts, with each
corner's figures in the log), model_cold_worst_seed and
model_cold_worst_grid (that run's seed, and 1 when it is a grid run, at the sweep's worst target),
model_assert_failures, and of its own: model_cold_runs, model_cold_best_us, model_cold_worst_target_mhz
(the worst run's 32 f_ref offset from the pair's overlap centre), model_pair (the pair's lower
code), model_pair_overlap_mhz, model_restart_err_ps (DIV - REF at the first REF rise after the
divider's final restart into ACQUIRE, the largest |error| of every cold start of the part: sweep,
grid and the other scenarios), model_restart_over_300ps (such restarts beyond 300 ps: DR-3 and
DR-25, also asserted in each run), model_restarts (their number), model_lc_pkpk_ps, model_handovers, model_handover_hit_ps,
model_step_drop_cycles, model_noise_err_rms_ps, model_noise_src (1: the phase_noise part's levels,
0: the budget's limits), model_tc1_ppm_k (the slope the model used at this corner's
temperature), model_nonmono_bands (bands of the table not below the band before: a coarse
bank that is not monotonic, which the search must live with), model_coarse_delay_ps (the
effective delay after REF rise at which the model's DCO takes a coarse change, band_switch's
bsw_delay_ps), model_cpu_min.
"""
import csv
import math
import os
import re
import sys

import common

sys.path.insert(0, os.path.join(common.ROOT, "model"))
import fit_params  # noqa: E402
import run_model  # noqa: E402

TARGET_STEP = 50e3      # Hz of DCO: the cold-start sweep's step across the overlap (DR-11)
GRID = 3                # start x gate phases at the worst target
TMAX_US = 200.0         # a cold start's time limit (twice the row's)
RAMP_UNITS = 0.5        # fine units the ramp moves the DCO in 256 REF cycles at its steepest:
                        # a quarter of lock_det's spread limit (2 units in 256 cycles), which a
                        # faster ramp meets by itself (0.47 K/us dropped lock at slow)
RAMP_MIN = 20000        # REF cycles, at least
NNOISE = 100000         # REF cycles of the noise run (DR-15)
FAIL_MARGIN = 0.01      # the target 1 % outside the bank's reach
F_LO, F_HI = 3.9e9, 4.1e9


def _frac(x):
    return x - math.floor(x)


def worst_pair(dco_dir):
    """The pair of bands in use adjacent in code whose fine ranges overlap least: (code, lo, hi)
    with lo..hi the overlap (Hz)."""
    rows = fit_params._read_csv(os.path.join(dco_dir, "bands.csv"), ["code", "f_fine0_hz", "f_fine63_hz"])
    rng = {int(r["code"]): (min(r["f_fine0_hz"], r["f_fine63_hz"]), max(r["f_fine0_hz"], r["f_fine63_hz"]))
           for r in rows}
    inuse = sorted(c for c, (lo, hi) in rng.items() if hi >= F_LO and lo <= F_HI)
    pairs = [(c, max(rng[c][0], rng[c + 1][0]), min(rng[c][1], rng[c + 1][1]))
             for c in inuse if c + 1 in inuse]
    if not pairs:
        raise common.BenchError("model: no two adjacent bands in use")
    return min(pairs, key=lambda p: p[2] - p[1])


def sweep_targets(lo, hi, step=TARGET_STEP):
    """Targets from lo to hi (the overlap) in steps of `step`, both ends included."""
    if not hi > lo:
        raise common.BenchError(f"model: the worst pair does not overlap ({(hi - lo) / 1e3:.1f} kHz)")
    n = int(math.floor((hi - lo) / step + 1e-9))
    return [lo + k * step for k in range(n + 1)] + ([hi] if lo + n * step < hi - 1.0 else [])


S_ACQ, S_TRACK = 4, 5
LC_LAST = 32            # cycles of the limit cycle's peak to peak (model/pll_model.sv's LC_LAST)
HO_BEFORE, HO_AFTER = 64, 256


def read_dump(path):
    """Rows of a scenario's +dump file: dicts of n, state, tracking, running, coarse, code, lock,
    phase2 (ints) and err (ps).  A missing, empty or garbled file fails."""
    if not os.path.isfile(path):
        raise common.BenchError(f"model: {path} is missing")
    keys = ("n", "state", "tracking", "running", "coarse", "code", "lock", "phase2")
    rows = []
    with open(path) as fh:
        for ln, line in enumerate(fh, 1):
            v = line.split()
            if len(v) != 9:
                raise common.BenchError(f"model: {path}:{ln}: {len(v)} fields, not 9")
            try:
                r = {k: int(x) for k, x in zip(keys, v[:8])}
                r["err"] = float(v[8])
            except ValueError:
                raise common.BenchError(f"model: {path}:{ln}: not numbers: {line.strip()}")
            if not math.isfinite(r["err"]):
                raise common.BenchError(f"model: {path}:{ln}: the error is not a number")
            rows.append(r)
    if not rows:
        raise common.BenchError(f"model: {path} is empty")
    return rows


def lc_pkpk(rows, last=LC_LAST):
    """The acquisition limit cycle: peak to peak (ps) of DIV - REF over the last `last` cycles in
    ACQUIRE's gains (state ACQUIRE, filter running, not tracking) before they end, of the last
    such stretch; and the count of cycles it covers (0: none)."""
    cur, done = [], None
    for r in rows:
        if r["state"] == S_ACQ and r["running"] and not r["tracking"]:
            cur.append(r["err"])
        elif cur:
            done, cur = cur[-last:], []
    if cur:
        done = cur[-last:]
    if not done:
        return 0.0, 0
    return max(done) - min(done), len(done)


def handover_hits(rows, before=HO_BEFORE, after=HO_AFTER):
    """Each band handover in TRACK (the coarse code at a REF rise differs from the one before, with
    `before` cycles behind it): the largest |DIV - REF - mean of the `before` cycles before| over
    the `after` cycles after it (ps)."""
    hits = []
    for i in range(before, len(rows)):
        if rows[i]["state"] == S_TRACK and rows[i]["coarse"] != rows[i - 1]["coarse"]:
            ref = sum(r["err"] for r in rows[i - before:i]) / before
            nxt = rows[i + 1:i + 1 + after]
            hits.append(max(abs(r["err"] - ref) for r in nxt) if nxt else 0.0)
    return hits


def cold_time(f):
    """A cold run's time to lock (us); a run that never locked counts as beyond its limit."""
    return f.get("cold_start_us", TMAX_US + 20.0)


def parse(out, where):
    """'name value' lines of a scenario's output; assert_failures must be there."""
    f = {}
    for m in re.finditer(r"^([a-z_0-9]+) ([-+0-9.eE]+)$", out, re.M):
        f[m.group(1)] = float(m.group(2))
    if "assert_failures" not in f:
        raise common.BenchError(f"model {where}: no assert_failures line")
    return f


def run(c):
    t0 = os.times()
    wd = common.workdir(c, "model")
    prior = c.get("prior", {})
    dco_dir = os.path.join(c["dir"], "dco_tune")
    temp_dir = os.path.join(c["dir"], "dco_temp")
    try:
        p = fit_params.params_from(dco_dir, prior, fit_params.temp_points_from(temp_dir), c["temp"])
    except fit_params.ParamError as e:
        raise common.BenchError(f"model: {e} (dco_tune, div_bench, detector, band_switch and dco_temp run first)")
    pfile = os.path.join(wd, "params.txt")
    fit_params.write(pfile, p, [f"pll_analog parameters, corner {c['name']}, from this blocks run's "
                                f"dco_tune, div_bench, detector, dco_temp (tb/model_part.py)"])
    vvp = run_model.compile_top(wd, "pll_model")

    # the register defaults: the logic measures its own fine gain (DR-28); this run's fine gain
    # only sets the ramp's length below
    kf = prior.get("fine_gain_khz")
    if kf is None or not kf > 0:
        raise common.BenchError("model: no positive fine_gain_khz from dco_tune")
    common_args = [f"params={pfile}"]

    pc, plo, phi = worst_pair(dco_dir)
    targets = sweep_targets(plo, phi)
    runs = []
    for i, ft in enumerate(targets):
        start = math.floor(8 * _frac(i * 0.6180339887))
        gate = _frac(0.5 + i * 0.4142135624)
        runs.append((f"cold{i:03d}", ["scen=cold", f"fref={ft / 32:.6f}", f"div_phase0={4 * (start + gate):.6f}",
                                      f"seed={100 + i}", f"tmax_us={TMAX_US}"], ft))
    # the ramp's length: at most RAMP_UNITS a lock window where the slope is steepest
    slope = max(abs(p["tc1_per_k"] + 2 * p["tc2_per_k2"] * (t - c["temp"])) for t in (-40.0, 110.0))
    units_per_k = slope * 4.0e9 / (kf * 1e3)
    nramp = max(RAMP_MIN, math.ceil(150.0 * units_per_k * 256 / RAMP_UNITS))
    f_top = max(p["f32_0"] + p["kf_0"] * 31.5, p["f32_0"] - p["kf_0"] * 32)
    f_bot = min(p["f32_127"] - p["kf_127"] * 32, p["f32_127"] + p["kf_127"] * 31.5)
    others = [
        ("acq", ["scen=acq", "seed=11", "ref_jit=0", "pd_jit=0", "dco_l1m=-300", "dco_flc=0",
                 f"tmax_us={TMAX_US}", f"dump={os.path.join(wd, 'acq.dump')}"]),
        ("ramp", ["scen=ramp", "seed=12", "temp=-40", "temp_end=110", f"nramp={nramp}",
                  f"tmax_us={TMAX_US}", f"dump={os.path.join(wd, 'ramp.dump')}"]),
        ("noise", ["scen=noise", "seed=13", f"nnoise={NNOISE}", f"tmax_us={TMAX_US}",
                   f"dump={os.path.join(wd, 'noise.dump')}"]),
        ("step5", ["scen=step5", "seed=14", "step_units=5", f"tmax_us={TMAX_US}"]),
        ("fail_hi", ["scen=fail", "seed=15", "fail_want=1", f"fref={f_top * (1 + FAIL_MARGIN) / 32:.6f}",
                     f"tmax_us={TMAX_US}"]),
        ("fail_lo", ["scen=fail", "seed=16", "fail_want=2", f"fref={f_bot * (1 - FAIL_MARGIN) / 32:.6f}",
                     f"tmax_us={TMAX_US}"]),
    ]

    def one(item):
        name, args = item[0], item[1]
        try:
            out = run_model.run_vvp(vvp, wd, common_args + args, f"{name}.log")
        except run_model.ModelError as e:
            raise common.BenchError(f"model {name}: {e}")
        return parse(out, name)

    # the long runs first, so that the short ones fill in beside them
    res = dict(zip([o[0] for o in others] + [r[0] for r in runs],
                   common.parallel(one, others + runs)))
    fails = 0
    cold = []
    for name, args, ft in runs:
        f = res[name]
        fails += int(f["assert_failures"])
        cold.append((cold_time(f), ft, args, f, 100 + len(cold), 0))
    worst = max(cold, key=lambda x: x[0])

    # the phase grid at the worst target
    grid = []
    for a in range(GRID):
        for b in range(GRID):
            start, gate = (8 * a) // GRID, (b + 0.25) / GRID
            grid.append((f"grid{a}{b}", ["scen=cold", f"fref={worst[1] / 32:.6f}",
                                         f"div_phase0={4 * (start + gate):.6f}", f"seed={200 + GRID * a + b}",
                                         f"tmax_us={TMAX_US}"]))
    gres = dict(zip([g_[0] for g_ in grid], common.parallel(one, grid)))
    for k, (name, _) in enumerate(grid):
        f = gres[name]
        fails += int(f["assert_failures"])
        cold.append((cold_time(f), worst[1], None, f, 200 + k, 1))
    for name, _ in others:
        fails += int(res[name]["assert_failures"])
    figs_of = {name: res[name] for name, _ in others}

    def fig(run_name, key):
        f = figs_of[run_name]
        if key not in f:
            raise common.BenchError(f"model {run_name}: no {key} in its output")
        return f[key]
    worst_us = max(x[0] for x in cold)
    slowest = max(cold, key=lambda x: x[0])      # sweep and grid: where its time went
    t_ref_us = 32e6 / slowest[1]                 # a REF cycle of that run, us
    breakdown = {f"model_worst_{nm}_us": slowest[3].get(k, 0.0) * t_ref_us
                 for k, nm in (("cycles_state1", "bias"), ("cycles_state2", "search"),
                               ("cycles_gain", "gain"), ("cycles_land", "land"),
                               ("cycles_state4", "acq"), ("cycles_state7", "learn"),
                               ("cycles_state5", "track"))}
    print(f"model: cold start's parts at {c['name']}, the slowest run ({slowest[0]:.2f} us): "
          + ", ".join(f"{k[12:-3]} {v:.2f} us" for k, v in breakdown.items()))
    every = [x[3] for x in cold] + [res[n] for n, _ in others]
    landing = [f["restart_err_ps"] for f in every if "restart_err_ps" in f]
    if not landing:
        raise common.BenchError("model: no cold run printed its restart landing (restart_err_ps)")
    # the limit cycle and the handovers measured again from the dumps: the two must agree
    lc, lc_n = lc_pkpk(read_dump(os.path.join(wd, "acq.dump")))
    hits = handover_hits(read_dump(os.path.join(wd, "ramp.dump")))
    if lc_n != LC_LAST or abs(lc - fig("acq", "lc_pkpk_ps")) > 1e-3:
        raise common.BenchError(f"model acq: the dump gives {lc:.4f} ps over {lc_n} cycles, the run "
                                f"{fig('acq', 'lc_pkpk_ps'):.4f} ps")
    if len(hits) != int(fig("ramp", "handovers")) or (hits and abs(max(hits) - fig("ramp", "handover_hit_ps")) > 1e-3):
        raise common.BenchError(f"model ramp: the dump gives {len(hits)} handovers, worst "
                                f"{max(hits) if hits else 0:.4f} ps; the run {fig('ramp', 'handovers'):.0f}, "
                                f"{fig('ramp', 'handover_hit_ps'):.4f} ps")
    with open(os.path.join(wd, "cold_start.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["target_hz", "cold_start_us", "plusargs"])
        for us, ft, args, _, _, _ in cold:
            w.writerow([f"{ft:.1f}", f"{us:.4f}", " ".join(args) if args else "grid"])
    t1 = os.times()
    cpu = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    return {
        "cold_start_us": worst_us,
        **breakdown,
        "model_assert_failures": float(fails),
        "model_cold_runs": float(len(cold)),
        "model_cold_best_us": min(x[0] for x in cold),
        "model_cold_worst_target_mhz": (worst[1] - 0.5 * (plo + phi)) / 1e6,
        "model_cold_worst_seed": float(slowest[4]),
        "model_cold_worst_grid": float(slowest[5]),
        "model_pair": float(pc),
        "model_pair_overlap_mhz": (phi - plo) / 1e6,
        "model_restart_err_ps": max(landing, key=abs),
        "model_restart_over_300ps": float(sum(f.get("restart_over", 0) for f in every)),
        "model_restarts": float(sum(f.get("restart_n", 0) for f in every)),
        "model_lc_pkpk_ps": fig("acq", "lc_pkpk_ps"),
        "model_ramp_cycles": float(nramp),
        "model_ramp_k_per_us": 150.0 / (nramp * 8e-3),
        "model_handovers": fig("ramp", "handovers"),
        "model_handover_hit_ps": fig("ramp", "handover_hit_ps"),
        "model_step_drop_cycles": fig("step5", "step_drop_cycles"),
        "model_noise_err_rms_ps": fig("noise", "err_rms_ps"),
        "model_noise_src": p["noise_src"],
        "model_tc1_ppm_k": p["tc1_per_k"] * 1e6,
        "model_nonmono_bands": float(p["_nonmono"]),
        "model_coarse_delay_ps": p["coarse_delay_ps"],
        "model_cpu_min": cpu / 60.0,
    }
