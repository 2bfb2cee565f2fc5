#!/usr/bin/env python3
"""Command bench `blocks`: the block benches of one corner, each simulating this corner's netlists.

Parts (each a module in tb/ with run(corner) -> {figure: value}), run in this order in one process;
a later part may read what an earlier one measured in this same run: corner["prior"] holds the
figures printed so far, and each part's run folder ($SIGNOFF_DIR/PART) its files:
  dco_tune   band and fine sweeps of the DCO (cover_*, band_overlap, fine_*, ceff, desens)
  band_switch  one 63 to 64 band switch through the core's coarse latch and drivers at fine 32:
             its phase step against an ideal step at the latch edge and its effective delay
             (bsw_phase_step_ps, bsw_delay_ps, for the model), the bits' skew, the settling
  div_bench  highest frequency the divider chain divides (div_fmax_ghz)
  detector   the detector's decision delay (pd_delay_ps) and nominal tie (pd_tie_ps), REF through
             ref_buf and DIV through div_drv
  stress     peak gate, gate-drain, gate-source and drain-source voltages of the DCO core's pair,
             fixed and fine MOS capacitors, and of the coarse bank's switches, shunts, ties and
             bias followers (each bit on and off, with the junctions' forward bias) in the lowest
             and highest band in use (vpk_*, vfwd_*, bank_margin_v; after dco_tune)
  phase_noise  DCO phase noise from the ISF (charge kicks) and .noise at the cycle's bias points,
             the worst of the band nearest 4.0 GHz and the lowest and highest bands in use
             (pn_1mhz_dbc, pn_1mhz_lo/mid/hi_dbc, pn_src_*), and the noise budget (jitter_ps, jit_*;
             after dco_tune)
  dco_temp   the DCO's frequency at -40, 27 and 110 C at this corner's process, one band at fine 32
             (dco_tc_ppm_k; after dco_tune)
  bias_start the DCO's tail current from iref off to on against BIAS_WAIT's default (bias_settle_us,
             bias_wait_margin; fails unless BIAS_WAIT covers the settle time with margin)
  model_part the real-number model (model/) around the real logic, its parameters from the parts
             before it in this run: cold start sweep and assertions (cold_start_us,
             model_assert_failures, model_*; after dco_tune, band_switch, div_bench, detector,
             dco_temp)
  noise_budget  model/noise_budget.py: the model's seeded-noise run (model_part's) against the
             noise budget (jitter_model_ps, jitter_agree_pct; after phase_noise and model_part)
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
sys.path.append(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

PARTS = ["dco_tune", "band_switch", "div_bench", "detector", "stress", "phase_noise", "dco_temp",
         "bias_start", "model_part", "noise_budget"]


def _cpu():
    """CPU seconds so far of this process and its finished children (user + system)."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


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
        t0 = _cpu()
        try:
            mod = importlib.import_module(part)
            figs = mod.run(c)
            c["prior"].update(figs)
            common.emit(figs)
        except Exception as e:  # a part that can't run is a failure, never a skip
            traceback.print_exc()
            print(f"blocks: part {part} failed: {e}", file=sys.stderr)
            failed.append(part)
        print(f"[cpu] {part}: {(_cpu() - t0) / 60.0:.2f} CPU-min", file=sys.stderr)
    # the bench's own CPU time: this process and its ngspice and Icarus children (user + system)
    common.emit({"cpu_minutes": _cpu() / 60.0})
    if failed:
        print(f"blocks: failed parts: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
