"""Part phase_noise of the `blocks` bench: the DCO's phase noise from its ISF and each device's
.noise, at this corner (after dco_tune, in the same run), in three bands: the worst of them is the
row's figure (the limits file: "worst of the bands in use").

Circuit: spice/dco.spice (dco_core + coil + bias_mirror) with its tank loaded by the real dco_buf as
dco_tune loads it, at fine code 32, in (band_choice, from dco_tune's bands.csv in this run's
$SIGNOFF_DIR/dco_tune) the band nearest 4.0 GHz (dco_tune's rule), simulated in full (1. to 3.
below), and the lowest and the highest code in use (bands in use: the fine range reaches into
3.9-4.1 GHz; the lowest code is the fastest band, near 4.1 GHz, the highest the slowest, near
3.9 GHz), each by an approximation:
  - a free-running transient of FREE_CYCLES cycles from the same .ic kick, no kicks, at STEPS_FREE
    steps a cycle (the frozen cycle's bias points, amplitude, q_max and frequency; its frequency from
    the last F_CYCLES cycles), its last whole cycle frozen at N_PHASE phases for the .noise decks
    of 2. (free_plan; part stress runs this deck for its peaks, with more nets saved, and leaves
    its vectors in stress/free_BAND.npz, read here in place of running it again: shared_free);
  - the ISF of the middle band in normalised form: Gamma(phase) = h q_max, the same function of
    the phase from the rising crossing of v(outp) - v(outn), over the end band's own q_max
    (set_isf).
  Its cost, measured once at typical against a full ISF run in each end band (tb/
  phase_noise_check.py; "phase_noise: ... attempts", section 3): L(1 MHz) +0.48 dB in band 24
  (the lowest code; -111.03 against -111.51 dBc/Hz) and -0.27 dB in band 91 (the highest; -111.18
  against -110.91), nearly all of it the ISF reuse, in the baseband part: the tail's Gamma_dc is
  0.057, 0.062 and 0.064 in bands 24, 56 and 91, and the end bands take band 56's (with the kick
  plan kept here, 0.063: +0.64 and -0.10 dB).  The 100 steps a cycle cost 0.004 dB against 200,
  40 cycles 0.01 dB against a run as long as the ISF run (30 since: "CPU budget of the blocks
  bench", the phase_noise cut on the extracted core); q_max within 0.13 %.  The end bands'
  figures are so good to about 0.6 dB, either way; the ISF method's own spread between two kick
  plans in one band is about 0.2 dB.
  The bands in use spanned 3.90 to 4.10 GHz (2.5 % of the frequency) and 1.01 to 1.10 V of
  differential amplitude at typical.
1. ISF (impulse sensitivity function; "Systematic Optimization of Phase Noise of Voltage-Controlled
   Oscillators for Millimeter-Wave Radar", section 2.4, after Hajimiri and Lee).  One transient,
   trap, at least STEPS steps a cycle (the tool notes ask 200 for jitter), a fixed length counted
   in cycles: after START the oscillator gets N_KICK kicks of charge at the p tank node, one every
   SPACE_P cycles, then N_KICK at the tail node, one every SPACE_T cycles (12 and 12; the tool
   notes ask 20 to 50 kicks a run.  16 and 16 against 12 and 12: "CPU budget of the blocks
   bench", section "Cuts at 41a7648".  20 and 20 against 16 and 16, 23 % more steps, read L(1 MHz) 0.07 dB higher at
   fast and 0.15 dB at slow, the jitter 0.1 and 0.2 % higher; groups 15 dB or more below the total
   moved up to 0.9 dB at slow, where the tail's Gamma_dc is 0.006 and moved by 0.0007, less than a
   mere shift of the kicks' phases moved it at typical (0.0016, isf_band): "CPU budget of the
   blocks bench").  Each kick is a
   triangle of current KICK_W wide, of charge Q_P (Q_T) times q_max, alternately positive and
   negative in the pattern + - - + (so that a kick's second-order response averages out over the
   fit and no charge builds up), at phases in bit-reversed order (kick_plan); the fit needs them
   within MAX_GAP of a cycle of each other (half a cycle at the tail).  The zero
   crossings of v(outp) - v(outn) (rising and falling, each the root of the cubic through the four
   samples around it, dco_tune's interpolation) are fitted by least squares with one smooth curve
   in the crossing count (a cubic: the slow drift of the bias filter's charge) plus a step at each
   kick; only crossings at least SETTLE_P (SETTLE_T) cycles after a kick enter the fit, when its
   amplitude disturbance has died away (kicks at 7.0 ns of a 14 ns run at typical: the p node's
   shift held within 0.5 fs of 237 fs from 2 cycles on; the tail's settled within 1 fs of 52 fs
   after 10 cycles).  A step d (s, the crossings later) is a phase shift dphi = -2 pi f d, and
   h = dphi / q (rad/C) at the kick's phase (its centre, against the last rising crossing).
   Gamma = h q_max, q_max = C_node A_p (C_node = 2 / ((2 pi f)^2 L_diff), the tank's capacitance a
   node; A_p the p node's peak swing).  h_p is fitted by a Fourier series to the 4th harmonic;
   h_t, whose node moves at 2 f0, by its even harmonics to the 6th; the n node follows by symmetry,
   h_n(phi) = h_p(phi + pi) (DR-14).
2. Noise at the cycle's bias points.  The last whole cycle of the same transient is frozen at
   N_PHASE phases: at each phase the tank nodes p and n and the tail node are held
   by ideal sources at that phase's voltages, and the nodes that only capacitors and gates meet at
   the cycle's rate (HELD: the buffer's AC-coupled input gates xbuf.ga, xbuf.gb, and the gates of
   the fixed tank capacitance's MOS half, cfp and cfn, behind their series cap_cmim and their bias
   resistors) are set to their voltages through 1 kH inductors (their DC state, free at AC); every
   other node takes its .op.  The noise current into a held node is the current through its
   source (the node shorted, as a Norton source: the ISF's "current injected into the node").
   The output of each .noise is x = h_p i_p + h_n i_n + h_t i_t (noiseless controlled sources),
   so that ngspice's noise contribution of each device (print of the noise1 plot; every noise
   source of every device, thermal and flicker apart) is already weighted by the ISF at that
   phase, the correlation of one device's current between two held nodes kept (a pair device
   injects into p and takes out of the tail at once): Gamma_eff = Gamma alpha (cyclostationary).
   The white part is read at f0 and at 2 f0 (the tank node's noise matters near f0, the tail's near
   2 f0), the larger of the two for each device; the baseband part (flicker, and a filtered path's
   white noise, as the bias mirror's through its RC) at offsets of 10 kHz to 100 MHz.  No KLU.
   A band's phases go into common.jobs() decks, each phase after a deck's first set by `alter` of
   the held sources and the weights (noise_deck): the same densities to the last digit as a deck a
   phase, and the deck's loading (0.6 of the 1.1 CPU-seconds of a one-phase deck) paid once.
   Each .noise's operating point goes straight to gmin stepping (`.option noopiter`): the direct
   Newton attempt failed on every phase, and skipping it left every device's density the same
   within 1e-9 (relative, of the total) and took 40 % less CPU (fast, three phases: 2.6 against
   3.8 CPU-seconds).
3. L(f) = sum_d [ <S_x,d>_phi + ( <s_d(phi) sqrt(S_bb,d(phi, f))>_phi )^2 ] / (2 (2 pi f)^2)
   (Hajimiri's L = Gamma_rms^2 i_n^2/df / (2 q_max^2 w^2) with Gamma_eff, and for the flicker
   Gamma_dc: the mean of the ISF through the baseband noise; s_d = the sign of sum_k h_k t_dk,
   t_dk the sign of device d's channel current into held node k, +1 for a drain, -1 for a source
   on node k, and the tail's for the bias mirror, whose noise reaches the tank through the tail
   device).  The coil's series resistance is a device (the ideal network of spice/coil.spice): its
   white noise counts near f0 (4kTR/(w L)^2 = 4kT/R_p into the held node); at baseband the coil
   shorts its node to the supply and its 0.3 nV/rtHz moves the tank's common level by that much,
   which the charge ISF does not describe: it is left out of the baseband part.  The tail's Cfixed
   and the coarse bank's MIM capacitors have no noise; their switches and the fine units' line
   drivers are devices.
   "A High-Resolution Tail-Capacitor Based Tuning Scheme for LC-DCO", section II.B: the tail
   capacitance keeps the tail device's noise from the tank while the pair conducts, and the tail's
   ISF here measures that.

3a. The fixed capacitance's bias FM (tb/cfix_mod.py, group cfix_mod): the MOS half's capacitance
   moves with its gate node's mean, so the noise on cfp and cfn at the offset frequency modulates
   the DCO, L = S_df / (2 f^2) with S_df the density of K_p v(cfp) + K_n v(cfn); K from three
   37 ns transients (both nodes' bias offset by +-DELTA on a copy of the netlist), the
   density from one .noise at the DC point (cfix_mod's docstring says why), in the band nearest
   4.0 GHz, the same curve added to each band simulated (its white part to the white part, its
   flicker to the baseband part).  Figures: pn_src_cfix_mod_dbc, pn_cfmod_kp_mhz_v and
   pn_cfmod_kn_mhz_v (K of each node), pn_cfmod_vdd_khz_mv (the DCO's shift per mV of vdd_dco
   at 1 MHz through cfb and RB), pn_cfmod_SHARE_dbc of each device share (rb, div, mcb, mos, cap)
   and pn_cfmod_rest_dbc (the other devices' noise at cfp, already in their own groups: printed,
   not added).

4. The noise budget (model/noise_budget.py) from this L(f) and this run's fine gain (dco_tune's
   fine_gain_khz): jitter_ps over 10 kHz .. 62.5 MHz and each source's share (jit_*_ps).

Figures: pn_1mhz_dbc (the row's figure: the worst of the bands simulated), pn_1mhz_lo_dbc,
pn_1mhz_mid_dbc, pn_1mhz_hi_dbc (each band's), pn_band_lo, pn_band_mid, pn_band_hi (their codes),
pn_band_worst (the band of the worst; of two as bad, the lower code), pn_monotonic (1 when L(1 MHz)
over the lowest, middle and highest code neither rises then falls nor falls then rises) and
pn_mid_worst (1 when the middle band is worse than both ends: the worst band in use may then lie
between them, unsimulated; summary.txt says so too).  Of the worst band: pn_src_GROUP_dbc for each
group of GROUPS at 1 MHz, pn_flicker_1mhz_dbc (the baseband part at 1 MHz), pn_white_1mhz_dbc and
pn_fl_corner_hz (the white part at 1 MHz, and the offset below which the baseband part is the
larger: the model's white and flicker FM), pn_band (= pn_band_worst), pn_qmax_fc, pn_f_ghz, and the
noise budget's figures (noise_budget.figures; ref_jit_ps and pd_jit_ps, the budget's reference and
detector jitter a cycle, for the model): the budget takes the worst band's L(f) with the fine gain
of the band nearest 4.0 GHz, which is conservative.  Of the ISF run (the middle band, whose Gamma
every band takes): pn_isf_p_rms, pn_isf_p_dc, pn_isf_t_rms, pn_isf_t_dc (Gamma, over q_max),
pn_isf_fit_pct (rms residual of the ISF fits over the rms of the ISF), pn_isf_gap, pn_cross_fit_fs,
pn_kicks, pn_steps_min (fewest steps a cycle in the ISF run).  Of the free-running runs:
pn_free_steps_min, pn_free_amp_drift_pct (the larger change of the p node's amplitude over their
last F_CYCLES cycles).  pn_cpu_min (user + system of this part's ngspice runs) and pn_cpu_py_min
(of this process while the part ran).
Files in $SIGNOFF_DIR/phase_noise: pn_by_source_BAND.csv of each band simulated (offset, total and
each group, dBc/Hz, 10 kHz to 62.5 MHz) and pn_by_source.csv, the worst band's (read by
model/noise_budget.py and tb/plot_phase_noise.py), frozen_BAND.csv (each phase: voltages, Gamma,
white density of each group), isf.csv (each kick of the ISF run), summary.txt.
CPU (user + system; "CPU budget of the blocks bench", the phase_noise cut on the extracted core):
at typical on the schematic core, one ngspice at a time, the ISF run 5.0 CPU-minutes (300 cycles,
61 000 steps, with 16 and 16 kicks; 232 cycles with 12 and 12), each free-running run 0.3 (30 cycles; 0.3 to 0.5 with 40), a band's 10 frozen
phases in one deck 0.15 (20 phases in two decks 0.4), the group cfix_mod's four 37 ns transients (three since)
(at 4.5 ps, 8 200 steps each) and one .noise about 3.2; the part 10.4 CPU-minutes before that cut.
"""
import bisect
import csv
import math
import os
import re
import shutil
import sys

import numpy as np

import cfix_mod
import common
import dco_tune

sys.path.insert(0, os.path.join(common.ROOT, "model"))
import noise_budget  # noqa: E402

STEPS = 200            # steps a cycle at least (tool notes: 200 for jitter)
STEP_MARGIN = 1.015    # the step is set from the band's highest fine-end frequency, with margin
START = 18             # cycles from the .ic kick to the first kick (4.5 ns; its fit window from 14)
N_KICK = 12            # kicks at each node (24 a run: the tool notes ask 20 to 50)
SPACE_P, SETTLE_P = 8, 3      # cycles between p kicks; cycles after a kick before its fit window
SPACE_T, SETTLE_T = 9, 6      # the same at the tail, whose disturbance dies away more slowly
END = 4                # cycles after the last kick's settling, the last of them frozen for .noise
Q_P, Q_T = 0.01, 0.02  # kick charge over q_max: p shifts the phase about 6 mrad, the tail 2 mrad
KICK_W = 6e-12         # triangle base, 2.4 % of a cycle
SIGNS = (1, -1, -1, 1)  # kick signs by i mod 4: each tail phase (u, u + 1/2) and each half cycle
                       # of the p node gets both signs
MAX_GAP = 0.2          # largest gap between the kicks' phases (of a cycle; of half a cycle at the
                       # tail) that the Fourier fits accept
MAX_COND = 10.0        # largest condition number of a Fourier fit's basis at the kicks' phases
HARM_P = 4             # Fourier fit of h_p: dc and harmonics 1..4 (9 terms, 16 kicks)
HARM_T = (2, 4, 6)     # of h_t: dc and the even harmonics (7 terms)
POLY = 3               # the smooth part of the crossing fit
N_PHASE = 10           # frozen phases of the cycle (20 read L(1 MHz) within 0.02 dB)
FINE = 32              # the fine code of every band simulated
STEPS_FREE = 100       # steps a cycle at least in an end band's free-running run (no kicks)
FREE_CYCLES = 30       # that run's length, in cycles from its .ic kick (the last whole one frozen)
F_CYCLES = 8           # its frequency from its last F_CYCLES cycles
F_BB = "dec 5 10k 100meg"   # baseband offsets of the .noise (21 points)
F_LO_CSV, F_HI_CSV = 1e4, 62.5e6
NODES = ("p", "n", "t")
KT = 1.380649e-23
TAIL = "xdco.xcore.tail"
# nodes that only capacitors and gates meet at the cycle's rate, held at each frozen phase's voltage
# through 1 kH in the .noise decks: the buffer's AC-coupled input gates and the gates of the fixed
# tank capacitance's MOS half (dco_core's cfp, cfn)
HELD = (("ga", "xbuf.ga"), ("gb", "xbuf.gb"), ("cp", "xdco.xcore.cfp"), ("cn", "xdco.xcore.cfn"))
HELD_V = " ".join(f"v({node})" for _, node in HELD)

# source groups: first match of the device's instance path (lower case) wins
GROUPS = [("pair", r"^xdco\.xcore\.xm[12](__\d+)?\."),
          ("tail", r"^xdco\.xcore\.xmt(__\d+)?\."),
          ("bias", r"^xdco\.xbias\."),
          ("coil", r"^xdco\.xcoil\."),
          ("fine", r"^xdco\.xcore\.(xmf|xmdn|xmdp)"),
          ("coarse", r"^xdco\.xcore\.((xms|xma|xmb|xmu[ab]|xca|xcb)\d|xmv[fs][pn]\d|xml|xmd[123x]|xmck)"),
          ("cfix", r"^xdco\.xcore\.(xmc[pnb]|xcs[pn]|xrb[pn]|xrd[12]|xcf)(__\d+)?\."),
          ("buf", r"^xbuf\."),
          ("other", r".")]
# groups of the figure: GROUPS, and the fixed capacitance's bias FM (tb/cfix_mod.py), not a device
# group of the frozen phases
GROUP_NAMES = [g for g, _ in GROUPS] + ["cfix_mod"]


# ---------------------------------------------------------------- inputs from dco_tune
def band_choice(path):
    """The bands this part simulates, from dco_tune's bands.csv (rows in any order): (mid, inuse,
    (lo, hi)).  mid: the band nearest 4.0 GHz (dco_tune's rule: the band whose fine range has its
    midpoint nearest; of two as near, the lower code); inuse: the codes of the bands in use (the
    limits file's rule: the fine range reaches into 3.9-4.1 GHz), rising; lo, hi: the lowest and the
    highest code in use.  mid, lo and hi are each (code, f_lo, f_hi, amp_diff); lo and hi may be mid.
    A code listed twice, a value that is not a number, or no band in use fails."""
    if not os.path.isfile(path):
        raise common.BenchError(f"{path} is missing: part dco_tune must run first in this run")
    rows = []
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            try:
                row = (int(r["code"]), float(r["f_fine0_hz"]), float(r["f_fine63_hz"]),
                       float(r["amp_fine0_vpk_diff"]))
            except (KeyError, TypeError, ValueError):
                raise common.BenchError(f"{path}: unreadable row {r}")
            if not all(np.isfinite(row[1:])) or min(row[1:3]) <= 0:
                raise common.BenchError(f"{path}: band {row[0]} has a frequency that is not a number")
            rows.append(row)
    if not rows:
        raise common.BenchError(f"{path}: no bands")
    codes = [r[0] for r in rows]
    if len(set(codes)) != len(codes):
        raise common.BenchError(f"{path}: a band is listed twice")
    use = sorted((r for r in rows if max(r[1:3]) >= dco_tune.F_LO and min(r[1:3]) <= dco_tune.F_HI),
                 key=lambda r: r[0])
    if not use:
        raise common.BenchError(f"{path}: no band reaches into 3.9-4.1 GHz")
    mid = min(rows, key=lambda r: (abs(0.5 * (r[1] + r[2]) - dco_tune.F_MID), r[0]))

    def tup(r):
        return (r[0], min(r[1:3]), max(r[1:3]), r[3])
    return tup(mid), [r[0] for r in use], (tup(use[0]), tup(use[-1]))


# ---------------------------------------------------------------- the kicked transient
def vdc(i):
    """The i-th point of the base-2 van der Corput sequence (bit-reversed i): 0, 1/2, 1/4, 3/4, ..."""
    x, d = 0.0, 0.5
    while i:
        x += d * (i & 1)
        i >>= 1
        d /= 2
    return x


def kick_plan(t_cycle, q_max):
    """Kicks [(node, t_centre, q)] and the run's length, from an estimate t_cycle of the period.

    Kick i lands vdc(i) of a cycle (at the tail, whose ISF has half the period, vdc(i)/2) after a
    whole number of cycles.  The period is an
    estimate (dco_tune's band at fine 0 and 63, another step), so the true phases drift by a few
    thousandths of a cycle a kick; a bit-reversed order keeps them spread for any such drift (an
    additive golden-ratio sequence fell into 8 clusters at the fast corner, where its increment
    plus the drift came to 5/8 of a cycle, and the tail's dc and 8th harmonic became one)."""
    kicks, t = [], START * t_cycle
    for i in range(N_KICK):
        kicks.append(("p", t + vdc(i) * t_cycle, SIGNS[i % 4] * Q_P * q_max))
        t += SPACE_P * t_cycle
    for i in range(N_KICK):
        kicks.append(("t", t + 0.5 * vdc(i) * t_cycle, SIGNS[i % 4] * Q_T * q_max))
        t += SPACE_T * t_cycle
    tstop = t + (SETTLE_T + END) * t_cycle
    return kicks, tstop


def kick_pwl(kicks, node):
    """PWL of the kicks at one node: triangles of base KICK_W and area q."""
    pts = ["0 0"]
    for n, tc, q in kicks:
        if n != node:
            continue
        peak = 2 * q / KICK_W
        pts += [f"{tc - KICK_W / 2:.6e} 0", f"{tc:.6e} {peak:.6e}", f"{tc + KICK_W / 2:.6e} 0"]
    return " ".join(pts)


def isf_deck(c, band, fine, h, tstop, kicks, data="isf.dat", extra=()):
    """The DCO's transient in one band at the fixed step h: with kicks, the ISF run; with none, the
    free-running run of an end band.  Writes the tank, tail and buffer-gate voltages to data, then
    the voltages of the nets extra (part stress's, which reads its peaks from the free runs)."""
    load, _ = dco_tune._load_lines(c)
    segs = [(0.0, band, fine)]
    if kicks:
        what = f"{len(kicks)} charge kicks"
        src = (f"* kicks: current into the p tank node and into the tail node\n"
               f"Ikp 0 outp PWL({kick_pwl(kicks, 'p')})\n"
               f"Ikt 0 {TAIL} PWL({kick_pwl(kicks, 't')})\n")
    else:
        what, src = "free-running, no kicks", ""
    more = "".join(f" v({n})" for n in extra)
    return f"""* phase_noise: {what}, band {band} fine {fine}, step {h*1e12:.4f} ps
{common.includes(c, 'coil.spice', 'dco.spice')}
Vdd vdd_dco 0 {{vdd}}
Iref vdd_dco iref {common.IREF}
Xdco {dco_tune._ports()} dco
{load}{dco_tune._code_sources(segs, c['vdd'])}
{src}.ic v(outp)={c['vdd'] + 0.05} v(outn)={c['vdd'] - 0.05}
.option method=trap
.save v(outp) v(outn) v({TAIL}) {HELD_V}{more}
.control
set num_threads=1
tran {h:.6e} {tstop:.6e} 0 {h:.6e}
wrdata {data} v(outp) v(outn) v({TAIL}) {HELD_V}{more}
.endc
.end
"""


def crossings(t, v):
    """Rising and falling zero crossings of v: (times, +1 rising / -1 falling), in time order, each
    the root of the cubic through the four samples around it (dco_tune's interpolation)."""
    tr = dco_tune._crossings(t, v)
    tf = dco_tune._crossings(t, -v)
    tt = np.concatenate([tr, tf])
    kind = np.concatenate([np.ones(len(tr)), -np.ones(len(tf))])
    o = np.argsort(tt)
    return tt[o], kind[o]


def kick_steps(tc, kind, kicks, period, settle, t_first):
    """Least-squares fit of the crossing times: a cubic in the half-cycle count, an offset of the
    falling crossings, and a step at each kick; crossings within settle[i] cycles after kick i (and
    before t_first - 4 cycles) are left out.  Returns the steps (s, positive: crossings later) and
    the rms residual of the fit (s)."""
    tc = np.asarray(tc, float)
    n = np.arange(len(tc), dtype=float)            # half-cycle count
    use = tc >= t_first - 4 * period
    tk = np.array([k[1] for k in kicks])
    for i, t0 in enumerate(tk):
        use &= ~((tc > t0 - 0.25 * period) & (tc < t0 + settle[i] * period))
    if np.count_nonzero(use) < len(kicks) + POLY + 2 + 2 * len(kicks):
        raise common.BenchError("ISF fit: too few settled crossings between the kicks")
    x = (n - n.mean()) / max(1.0, n.std())
    cols = [x ** p for p in range(POLY + 1)] + [(kind < 0).astype(float)]
    cols += [(tc > t0).astype(float) for t0 in tk]
    A = np.stack(cols, 1)[use]
    y = tc[use]
    sol, *_ = np.linalg.lstsq(A, y - y.mean(), rcond=None)
    res = (y - y.mean()) - A @ sol
    # every kick needs settled crossings on both sides of its step
    for i, t0 in enumerate(tk):
        after = (tc[use] > t0) & (tc[use] < (tk[i + 1] if i + 1 < len(tk) else np.inf))
        if np.count_nonzero(after) < 2:
            raise common.BenchError(f"ISF fit: kick {i} has fewer than 2 settled crossings after it")
    return sol[POLY + 2:], float(np.sqrt(np.mean(res ** 2)))


def kick_phase(t_kick, tc, kind):
    """Phase (rad, 0..2 pi) of the differential voltage at t_kick: from the last rising crossing
    before it to the next rising crossing."""
    tr = tc[kind > 0]
    i = np.searchsorted(tr, t_kick) - 1
    if i < 0 or i + 1 >= len(tr):
        raise common.BenchError("ISF: a kick outside the run's rising crossings")
    return 2 * math.pi * ((t_kick - tr[i]) / (tr[i + 1] - tr[i]))


def phase_gap(phi, period=2 * math.pi):
    """Largest gap between the phases phi (radians, taken modulo period), as a fraction of period."""
    x = np.sort(np.mod(np.asarray(phi, float), period)) / period
    if len(x) < 2:
        return 1.0
    return float(max(np.max(np.diff(x)), 1.0 - x[-1] + x[0]))


def fourier_fit(phi, y, harm):
    """Least-squares Fourier series through (phi, y): returns a function of phase and the rms
    residual."""
    harm = list(harm)

    def basis(p):
        p = np.atleast_1d(np.asarray(p, float))
        cols = [np.ones_like(p)]
        for m in harm:
            cols += [np.cos(m * p), np.sin(m * p)]
        return np.stack(cols, 1)
    phi, y = np.asarray(phi, float), np.asarray(y, float)
    if len(phi) < 2 * len(harm) + 2:
        raise common.BenchError(f"Fourier fit: {len(phi)} points for {2 * len(harm) + 1} terms")
    cond = np.linalg.cond(basis(phi))
    if not cond <= MAX_COND:
        raise common.BenchError(f"Fourier fit: the phases leave the fit ill-conditioned (condition "
                                f"number {cond:.3g}, at most {MAX_COND}): the kicks are clustered")
    coef, *_ = np.linalg.lstsq(basis(phi), y, rcond=None)
    res = y - basis(phi) @ coef
    return (lambda p: basis(p) @ coef), float(np.sqrt(np.mean(res ** 2))), coef


def isf_from_run(t, vd, kicks, f_est):
    """ISF samples of each kick: list of (node, phase, q, dphi, h) and the crossing fit residual."""
    tc, kind = crossings(t, vd)
    period = 1.0 / f_est
    settle = [SETTLE_P if k[0] == "p" else SETTLE_T for k in kicks]
    steps, rms = kick_steps(tc, kind, kicks, period, settle, kicks[0][1])
    tr = tc[kind > 0]
    f = (len(tr) - 1) / (tr[-1] - tr[0])
    out = []
    for (node, tk, q), d in zip(kicks, steps):
        dphi = -2 * math.pi * f * d
        out.append((node, kick_phase(tk, tc, kind), q, dphi, dphi / q))
    return out, rms, f, tc, kind


# ---------------------------------------------------------------- frozen phases and .noise
def noise_deck(c, band, fine, phases, f0):
    """One .noise deck for several frozen phases of one band, phases [(j, p)]: the DCO held at each
    phase's voltages, output x = hp i_p + hn i_n + ht i_t with that phase's ISF p["h"].  The first
    phase is the circuit as written, each later one is set by `alter` of the held sources and the
    weights (the same densities, to the last digit, as a deck a phase: measured on two phases at
    typical, the deck's loading is half the CPU of one phase); writes white_J.raw and bb_J.raw."""
    load, _ = dco_tune._load_lines(c)
    segs = [(0.0, band, fine)]
    vals = phases[0][1]
    hw = vals["h"]
    ctl, k = [], 0
    for i, (j, p) in enumerate(phases):
        if i:
            ctl += [f"alter Vhp dc = {p['p']:.6f}", f"alter Vhn dc = {p['n']:.6f}",
                    f"alter Vht dc = {p['t']:.6f}"]
            ctl += [f"alter V{k} dc = {p[k]:.6f}" for k, _ in HELD]
            ctl += [f"alter Hxp gain = {p['h']['p']:.6e}", f"alter Hxn gain = {p['h']['n']:.6e}",
                    f"alter Hxt gain = {p['h']['t']:.6e}"]
        # each noise analysis makes two plots (densities, then integrals): the k-th's densities are
        # noise(2k+1)
        ctl += [f"noise v(x) Vin lin 2 {f0:.6e} {2 * f0:.6e} 1", f"setplot noise{2 * k + 1}",
                f"write white_{j:02d}.raw",
                f"noise v(x) Vin {F_BB} 1", f"setplot noise{2 * k + 3}", f"write bb_{j:02d}.raw"]
        k += 2
    ctl = "\n".join(ctl)
    held_lines = "".join(f"V{k} f{k} 0 dc {vals[k]:.6f}\nL{k} f{k} {node} 1k\n" for k, node in HELD)
    return f"""* phase_noise frozen phases {', '.join(str(j) for j, _ in phases)} of band {band}
{common.includes(c, 'coil.spice', 'dco.spice')}
Vdd vdd_dco 0 {{vdd}}
Iref vdd_dco iref {common.IREF}
Xdco {dco_tune._ports()} dco
{load}{dco_tune._code_sources(segs, c['vdd'])}
* the tank and tail nodes held: the current through each source is the noise into its node
Vhp outp 0 dc {vals['p']:.6f}
Vhn outn 0 dc {vals['n']:.6f}
Vht {TAIL} 0 dc {vals['t']:.6f}
* the buffer's AC-coupled input gates and the fixed capacitance's MOS gates at this phase's
* voltage (DC only: 1 kH is open at AC)
{held_lines}* x = hp i_p + hn i_n + ht i_t (rad/s per A: noiseless controlled sources)
Hxp x1 0 Vhp {hw['p']:.6e}
Hxn x2 x1 Vhn {hw['n']:.6e}
Hxt x x2 Vht {hw['t']:.6e}
* the input source .noise needs (it reaches nothing)
Vin nin 0 dc 0 ac 1
Rin nin 0 1k
* each .noise solves its operating point afresh; the direct Newton attempt never converged on
* these held decks (every one went on to gmin stepping), so it is skipped: the same densities
* within 1e-9, 40 % less CPU a phase
.option noopiter
.control
set num_threads=1
set filetype=ascii
{ctl}
.endc
.end
"""


def read_raw(path):
    """An ngspice ASCII raw file: (names, values[points, vars]); names as written, duplicates kept."""
    if not os.path.isfile(path):
        raise common.BenchError(f"{path} is missing")
    text = open(path).read()
    m = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not m or "Variables:" not in text or "Values:" not in text:
        raise common.BenchError(f"{path}: not an ngspice ASCII raw file")
    nv, npt = int(m.group(1)), int(m.group(2))
    vpart = text.split("Variables:\n", 1)[1].split("Values:", 1)
    names = []
    for line in vpart[0].strip("\n").splitlines():
        f = line.strip("\n").split("\t")          # index, name (may hold spaces), type
        f = [x for x in f if x != ""]
        if len(f) < 3 or not f[0].strip().isdigit():
            raise common.BenchError(f"{path}: unreadable variable line {line!r}")
        names.append(f[1])
    if len(names) != nv:
        raise common.BenchError(f"{path}: {len(names)} variables listed, {nv} declared")
    nums = []
    for tok in vpart[1].split():
        if "," in tok:                                   # complex: real,imag (noise is real)
            tok = tok.split(",")[0]
        try:
            nums.append(float(tok))
        except ValueError:
            raise common.BenchError(f"{path}: unreadable value {tok!r}")
    # each point: its index, then nv values
    if len(nums) != npt * (nv + 1):
        raise common.BenchError(f"{path}: {len(nums)} numbers for {npt} points of {nv} variables")
    vals = np.array(nums).reshape(npt, nv + 1)[:, 1:]
    if not np.all(np.isfinite(vals)):
        raise common.BenchError(f"{path}: values that are not numbers")
    return names, vals


def split_sources(names, vals):
    """Per device: (white power, flicker power) at each point, from onoise_* amplitude densities.
    A device's total is onoise_DEV; its sources onoise_DEV_SRC (flicker: a SRC with 'flicker',
    '1overf' or '1/f' in it).
    Returns {device: (white[npt], flicker[npt])}, frequencies, and the total output density."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise common.BenchError("noise output without frequency or onoise_spectrum")
    freq = vals[:, names.index("frequency")]
    total = vals[:, names.index("onoise_spectrum")] ** 2
    on = sorted({n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"})
    # a device's total is a name that another extends by "_SRC": in sorted order the names that
    # start with n + "_" follow n + "_" at once (a search, not a scan: 4343 names a deck)
    devs = set()
    for n in on:
        k = bisect.bisect_left(on, n + "_")
        if k < len(on) and on[k].startswith(n + "_"):
            devs.add(n)
    out = {}
    for i, n in enumerate(names):
        if not n.startswith("onoise_") or n == "onoise_spectrum" or n in devs:
            continue
        # the longest device name that n extends by "_SRC"
        dev, pos = None, len(n)
        while dev is None:
            pos = n.rfind("_", 0, pos)
            if pos < 0:
                break
            if n[:pos] in devs:
                dev = n[:pos]
        if dev is None:
            out.setdefault(n, [np.zeros(len(freq)), np.zeros(len(freq))])[0] += vals[:, i] ** 2
            continue
        src = n[len(dev) + 1:]
        k = 1 if ("flicker" in src or "1overf" in src or "1/f" in src) else 0
        out.setdefault(dev, [np.zeros(len(freq)), np.zeros(len(freq))])[k] += vals[:, i] ** 2
    s = sum(w + fl for w, fl in out.values())
    if not np.allclose(s, total, rtol=1e-3, atol=1e-40):
        raise common.BenchError("noise sources do not add up to onoise_spectrum")
    return {inst_path(d): v for d, v in out.items()}, freq, total


def inst_path(name):
    """Instance path of a noise source name (lower case, ngspice's element letter dropped):
    onoise_n.xdco.xcore.xm1.nsg13_lv_nmos -> xdco.xcore.xm1.nsg13_lv_nmos (the kit's device inside
    the cell xm1); onoise_r.xdco.xcoil.r1 -> xdco.xcoil.r1."""
    n = name[len("onoise_"):].lower()
    return n[2:] if re.match(r"^[a-z]\.", n) else n


def group_of(path):
    for g, rx in GROUPS:
        if re.search(rx, path):
            return g
    return "other"


def device_signs(netlist_text):
    """{instance path: {node: sign}} of the DCO's devices with a drain or source on a held node:
    the channel's noise current leaves one of its nodes and enters the other, so drain and source
    take opposite signs (+1 drain, -1 source; only the signs relative to each other matter)."""
    m = re.search(r"^\.subckt\s+dco_core\s(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise common.BenchError("dco_core is not in this run's netlist")
    body = re.sub(r"\n\+", " ", m.group(1))
    held = {"outp": "p", "outn": "n", "tail": "t"}
    out = {}
    for line in body.split("\n")[1:]:
        f = line.split()
        if len(f) >= 6 and f[0].upper().startswith("XM") and re.match(r"sg13_lv_[np]mos", f[5]):
            d, s = f[1], f[3]
            sg = {}
            if d in held:
                sg[held[d]] = sg.get(held[d], 0) + 1
            if s in held:
                sg[held[s]] = sg.get(held[s], 0) - 1
            sg = {k: v for k, v in sg.items() if v}
            if sg:
                out["xdco.xcore." + f[0].lower()] = sg
    for k in ("xdco.xcore.xm1", "xdco.xcore.xm2", "xdco.xcore.xmt"):
        if k not in out:
            raise common.BenchError(f"dco_core: {k} is not on the tank or tail nodes")
    return out


def sign_at(path, signs, h):
    """s_d at one phase: the sign of sum_k h_k t_dk (bias mirror: the tail's; others not on a held
    node: +1, their baseband part being taken as it comes)."""
    key = next((k for k in signs if path.startswith(k + ".")), None)
    if key is not None:
        v = sum(h[k] * t for k, t in signs[key].items())
    elif path.startswith("xdco.xbias."):
        v = h["t"]
    else:
        return 1.0
    return 1.0 if v >= 0 else -1.0


def phase_noise_curve(frz, signs, f_bb, f_out, exclude_bb=("coil",)):
    """L(f) of each group (dBc/Hz is 10 log10 of it) at offsets f_out, from the frozen phases.

    frz: list, one a phase, of dict(h={p,n,t}, white={dev: power (rad/s)^2/Hz... i.e. S_x at f0
    and 2 f0, the larger}, bb={dev: S_x,bb at f_bb}).  Returns {group: array}, and the white and
    baseband parts of the total."""
    f_out = np.asarray(f_out, float)
    devs = sorted(set().union(*[set(p["white"]) | set(p["bb"]) for p in frz]))
    w = 2 * math.pi * f_out
    out, white_tot, bb_tot = {}, np.zeros(len(f_out)), np.zeros(len(f_out))
    lf = np.log(f_bb)
    for d in devs:
        g = group_of(d)
        sw = np.mean([p["white"].get(d, 0.0) for p in frz])
        amp = np.zeros(len(f_bb))
        if g not in exclude_bb:
            for p in frz:
                s = p["bb"].get(d)
                if s is not None:
                    amp += sign_at(d, signs, p["h"]) * np.sqrt(s)
            amp /= len(frz)
        sb = amp ** 2
        # baseband power at f_out: log-log between the .noise points (a floor of 1e-60)
        sbo = np.exp(np.interp(np.log(f_out), lf, np.log(np.maximum(sb, 1e-60)),
                               left=np.nan, right=np.nan))
        lo, hi = f_out < f_bb[0], f_out > f_bb[-1]
        if np.any(lo) or np.any(hi):
            raise common.BenchError("phase noise asked outside the .noise offsets")
        lw = sw / (2 * w ** 2)
        lb = sbo / (2 * w ** 2)
        out[g] = out.get(g, 0.0) + lw + lb
        white_tot += lw
        bb_tot += lb
    return out, white_tot, bb_tot


def lf_formula(gamma_rms, in2, qmax, f):
    """Hajimiri's white-noise phase noise (linear, per Hz) of one source: Gamma_rms^2 in^2/df /
    (2 q_max^2 (2 pi f)^2)."""
    return gamma_rms ** 2 * in2 / (2 * qmax ** 2 * (2 * math.pi * f) ** 2)


def frozen_states(t, data, tc, kind, n_phase=N_PHASE):
    """Voltages of each node at n_phase phases of the last whole cycle (from its rising crossing)."""
    tr = tc[kind > 0]
    if len(tr) < 2:
        raise common.BenchError("frozen states: fewer than two rising crossings")
    t0, t1 = tr[-2], tr[-1]
    out = []
    for j in range(n_phase):
        tj = t0 + (t1 - t0) * j / n_phase
        out.append({k: float(np.interp(tj, t, v)) for k, v in data.items()} |
                   {"phi": 2 * math.pi * j / n_phase})
    return out


def _cpu():
    x = os.times()
    return x.children_user + x.children_system


def _own_cpu():
    x = os.times()
    return x.user + x.system


def f_estimate(row, h):
    """The frequency expected at fine 32 of a band row (code, f_lo, f_hi, amp) in a run at the step
    h: the midpoint of its fine range (dco_tune's figures, the trapezoidal warp taken out), lowered
    by the warp at h, (w h)^2 / 12."""
    f = 0.5 * (row[1] + row[2])
    return f * (1 - (2 * math.pi * f * h) ** 2 / 12)


def free_plan(row):
    """Step and length (h, tstop) of the free-running run of a band row (code, f_lo, f_hi, amp):
    at least STEPS_FREE steps a cycle at the top of its fine range (STEP_MARGIN more), FREE_CYCLES
    cycles of f_estimate."""
    h = 1.0 / (STEPS_FREE * STEP_MARGIN * row[2])
    return h, FREE_CYCLES / f_estimate(row, h)


def shared_free(c, band):
    """Path of the free-running run of band that part stress made in this run (its deck the one
    free_band writes, with more nets saved): the tank, tail and held vectors first."""
    return os.path.join(c["dir"], "stress", f"free_{band}.npz")


def _shared_raw(c, row, h, tstop):
    """The free run of row's band from part stress in this run, when its deck is this part's own
    deck (the same text but for the nets saved); else None."""
    path = shared_free(c, row[0])
    if not os.path.isfile(path):
        return None
    z = np.load(path)
    if str(z["deck"]) != isf_deck(c, row[0], FINE, h, tstop, [], "shared.dat"):
        return None
    return z["raw"]


def _transient(c, wd, row, tag, h, tstop, kicks):
    """Run one transient of a band; returns t, v_p, v_n, v_t and {HELD name: v} (its data file
    removed).  A free run (no kicks) that part stress made in this run with this deck is read from
    its file instead (shared_free), and the file removed."""
    raw = None if kicks else _shared_raw(c, row, h, tstop)
    if raw is not None:
        os.remove(shared_free(c, row[0]))          # waveforms are not kept
        with open(os.path.join(wd, f"{tag}.from_stress"), "w") as fh:
            fh.write(f"{shared_free(c, row[0])}\n")
    else:
        data = f"{tag}.dat"
        common.ngspice(isf_deck(c, row[0], FINE, h, tstop, kicks, data), wd, f"{tag}.sp")
        raw = np.loadtxt(os.path.join(wd, data))
        os.remove(os.path.join(wd, data))          # waveforms are not kept
    if raw.ndim != 2 or raw.shape[1] != 2 * (3 + len(HELD)):
        raise common.BenchError(f"{tag}: wrdata gave {raw.shape}, not {3 + len(HELD)} vectors")
    held = {k: raw[:, 7 + 2 * i] for i, (k, _) in enumerate(HELD)}
    return raw[:, 0], raw[:, 1], raw[:, 3], raw[:, 5], held


def _steps_min(t, tr):
    """Fewest samples between consecutive rising crossings tr in the time points t."""
    idx = np.searchsorted(t, tr)
    return float(np.min(np.diff(idx)))


def isf_band(c, wd, row, tag="isf"):
    """The ISF run of one band (section 1): kicks at p and at the tail, the ISF fitted, the last
    cycle's voltages at N_PHASE phases.  Returns a band dict: band, f, qmax, a_p, gp and gt (Gamma
    of phase: h q_max), frz (the frozen states), and the run's quality figures.  Writes TAG.csv
    (each kick)."""
    L = dco_tune._coil_l(c)
    h = 1.0 / (STEPS * STEP_MARGIN * row[2])
    # the period the kicks are planned on: fine 32 near the middle of the band's fine range, raised
    # by the trapezoidal rule's smaller lowering at this step than at dco_tune's 2.5 ps.  dco_tune
    # now takes the warp out of bands.csv, so this stands 0.03 % above the run's frequency (0.04 %
    # at typical), within the 0.1 % that kick_plan keeps spread; it is kept so that the ISF run is
    # the one of the earlier runs: f_estimate's period moved the kicks' phases and L(1 MHz) of band
    # 56 at typical by 0.17 dB (the tail's Gamma_dc 0.0634 -> 0.0618), the spread of this method
    # between two kick plans (the attempts record "phase_noise", section 3)
    f_est = 0.5 * (row[1] + row[2])
    f_est *= 1 + ((2 * math.pi * f_est * dco_tune.H) ** 2 - (2 * math.pi * f_est * h) ** 2) / 12
    qmax_est = 2.0 / ((2 * math.pi * f_est) ** 2 * L) * row[3] / 2
    kicks, tstop = kick_plan(1.0 / f_est, qmax_est)
    t, vp, vn, vt, held = _transient(c, wd, row, tag, h, tstop, kicks)
    samples, fit_rms, f, tc, kind = isf_from_run(t, vp - vn, kicks, f_est)
    tr = tc[kind > 0]
    steps_min = _steps_min(t, tr)
    if steps_min < STEPS:
        raise common.BenchError(f"ISF run: {steps_min:.0f} steps in a cycle, fewer than {STEPS}")
    last = t >= tr[-2]
    a_p = 0.5 * (vp[last].max() - vp[last].min())
    qmax = 2.0 / ((2 * math.pi * f) ** 2 * L) * a_p
    sp = [s for s in samples if s[0] == "p"]
    st = [s for s in samples if s[0] == "t"]
    gap_p = phase_gap([s[1] for s in sp])
    gap_t = phase_gap([s[1] for s in st], math.pi)
    if max(gap_p, gap_t) > MAX_GAP:
        raise common.BenchError(f"ISF: the kicks' phases leave a gap of {gap_p:.2f} of a cycle at p, "
                                f"{gap_t:.2f} of half a cycle at the tail (at most {MAX_GAP})")
    hp_fn, rp, _ = fourier_fit([s[1] for s in sp], [s[4] for s in sp], range(1, HARM_P + 1))
    ht_fn, rt, _ = fourier_fit([s[1] for s in st], [s[4] for s in st], HARM_T)
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    fit_pct = 100 * max(rp / np.sqrt(np.mean((hp_fn(grid)) ** 2)),
                        rt / np.sqrt(np.mean((ht_fn(grid)) ** 2)))
    with open(os.path.join(wd, f"{tag}.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["node", "phase_rad", "q_c", "dphi_rad", "h_rad_per_c", "gamma"])
        for s in samples:
            w.writerow([s[0], "%.6f" % s[1], "%.6e" % s[2], "%.6e" % s[3], "%.6e" % s[4],
                        "%.6f" % (s[4] * qmax)])
    frz = frozen_states(t, {"p": vp, "n": vn, "t": vt, **held}, tc, kind)
    return dict(band=row[0], row=row, f=f, h=h, qmax=qmax, a_p=a_p, frz=frz,
                gp=lambda phi: hp_fn(phi) * qmax, gt=lambda phi: ht_fn(phi) * qmax,
                figs=dict(fit_pct=fit_pct, gap=max(gap_p, gap_t), fit_rms=fit_rms,
                          kicks=float(len(kicks)), steps_min=steps_min), t_end=float(t[-1]))


def free_band(c, wd, row, tag, cycles=None, steps=None):
    """The free-running run of an end band (no kicks): FREE_CYCLES cycles at STEPS_FREE steps a
    cycle at least, from the same .ic kick; its frequency from the last F_CYCLES cycles, the p
    node's amplitude and q_max from the last whole cycle, frozen at N_PHASE phases.  Returns a band
    dict as isf_band's without the ISF (set_isf gives it the ISF band's Gamma)."""
    cycles = cycles or FREE_CYCLES
    steps = steps or STEPS_FREE
    L = dco_tune._coil_l(c)
    if cycles == FREE_CYCLES and steps == STEPS_FREE:
        h, tstop = free_plan(row)
    else:
        h = 1.0 / (steps * STEP_MARGIN * row[2])
        tstop = cycles / f_estimate(row, h)
    t, vp, vn, vt, held = _transient(c, wd, row, tag, h, tstop, [])
    tc, kind = crossings(t, vp - vn)
    tr = tc[kind > 0]
    if len(tr) < F_CYCLES + 2:
        raise common.BenchError(f"{tag}: {len(tr)} rising crossings, fewer than {F_CYCLES + 2}")
    steps_min = _steps_min(t, tr)
    if steps_min < steps:
        raise common.BenchError(f"{tag}: {steps_min:.0f} steps in a cycle, fewer than {steps}")
    f = F_CYCLES / (tr[-1] - tr[-1 - F_CYCLES])
    last = t >= tr[-2]
    a_p = 0.5 * (vp[last].max() - vp[last].min())
    # the amplitude's drift: the last whole cycle against the one F_CYCLES cycles before it
    def amp(k):
        w = (t >= tr[k - 1]) & (t <= tr[k])
        return 0.5 * (vp[w].max() - vp[w].min())
    drift = (amp(-1) - amp(-1 - F_CYCLES)) / amp(-1)
    qmax = 2.0 / ((2 * math.pi * f) ** 2 * L) * a_p
    frz = frozen_states(t, {"p": vp, "n": vn, "t": vt, **held}, tc, kind)
    return dict(band=row[0], row=row, f=f, h=h, qmax=qmax, a_p=a_p, frz=frz,
                figs=dict(steps_min=steps_min, amp_drift=drift), t_end=float(t[-1]))


def set_isf(b, gp, gt):
    """Give band b the ISF Gamma(phase) of gp and gt (Gamma = h q_max, the same for every band in
    this normalised form): h at each frozen phase is Gamma over b's own q_max; the n node's by
    symmetry, h_n(phi) = h_p(phi + pi)."""
    b["gp"], b["gt"] = gp, gt
    q = b["qmax"]
    for p in b["frz"]:
        p["h"] = {"p": float(gp(p["phi"])[0]) / q, "n": float(gp(p["phi"] + math.pi)[0]) / q,
                  "t": float(gt(p["phi"])[0]) / q}


def noise_stage(c, wd, bands):
    """The .noise decks of the frozen phases of each band in bands (a list of band dicts with frz
    and h set): a band's phases split into common.jobs() decks, run at most common.jobs() at once.
    Sets each phase's white and bb; returns the baseband offsets."""
    tasks = []
    n = common.jobs()
    for b in bands:
        idx = list(range(len(b["frz"])))
        k = math.ceil(len(idx) / n)
        for i in range(0, len(idx), k):
            tasks.append((b, idx[i:i + k]))

    def one(task):
        b, idx = task
        sub = os.path.join(wd, f"noise_{b['tag']}_{idx[0]:02d}")
        os.makedirs(sub, exist_ok=True)
        os.symlink(os.path.join(wd, ".spiceinit"), os.path.join(sub, ".spiceinit"))
        common.ngspice(noise_deck(c, b["band"], FINE, [(j, b["frz"][j]) for j in idx], b["f"]),
                       sub, "noise.sp")
        out = []
        for j in idx:
            wn, wv = read_raw(os.path.join(sub, f"white_{j:02d}.raw"))
            bn, bv = read_raw(os.path.join(sub, f"bb_{j:02d}.raw"))
            white, fw, _ = split_sources(wn, wv)
            bb, fb, _ = split_sources(bn, bv)
            f = b["f"]
            if not (len(fw) == 2 and abs(fw[0] - f) < 1e-6 * f and abs(fw[1] - 2 * f) < 1e-6 * f):
                raise common.BenchError(f"band {b['band']} phase {j}: white noise not at f0 and 2 f0: {fw}")
            # white: each device's white power at f0 and 2 f0, the larger; baseband: its flicker, and
            # its white power beyond what it has at f0 (a filtered path: the bias mirror through its RC)
            p_white = {d: float(np.max(v[0])) for d, v in white.items()}
            p_bb = {}
            for d, (bw, bf) in bb.items():
                p_bb[d] = bf + np.maximum(0.0, bw - white.get(d, (np.zeros(2),))[0][0])
            for fn in (f"white_{j:02d}.raw", f"bb_{j:02d}.raw"):
                os.remove(os.path.join(sub, fn))
            out.append((j, p_white, p_bb, fb))
        return b, out
    res = common.parallel(one, tasks)
    f_bb = res[0][1][0][3]
    for b, out in res:
        for j, pw, pb, fb in out:
            if not np.allclose(fb, f_bb):
                raise common.BenchError("frozen phases: baseband offsets differ between decks")
            b["frz"][j]["white"], b["frz"][j]["bb"] = pw, pb
    for b in bands:
        if not all("white" in p for p in b["frz"]):
            raise common.BenchError(f"band {b['band']}: a frozen phase has no noise")
    return f_bb


F_OUT = np.unique(np.concatenate([np.logspace(4, math.log10(F_HI_CSV), 57), [1e6]]))


def band_curve(b, signs, f_bb, mod=None):
    """L(f) of band b (section 3) at F_OUT: sets b's groups, white and baseband parts, total and
    l1m (dBc/Hz at 1 MHz).  mod: (white, flicker) of the group cfix_mod at F_OUT, added to the
    groups and to the white and baseband parts."""
    groups, lw, lb = phase_noise_curve(b["frz"], signs, f_bb, F_OUT)
    if mod is not None:
        groups["cfix_mod"] = mod[0] + mod[1]
        lw, lb = lw + mod[0], lb + mod[1]
    b["groups"], b["lw"], b["lb"] = groups, lw, lb
    b["total"] = sum(groups.values())
    b["l1m"] = 10 * math.log10(b["total"][I1M])
    return b


I1M = int(np.argmin(np.abs(F_OUT - 1e6)))


def write_band(b, wd):
    """pn_by_source_BAND.csv (offset, total, each group, white and baseband parts, dBc/Hz) and
    frozen_BAND.csv (each phase: voltages, Gamma, white density of each group) of band b."""
    names = [g for g in GROUP_NAMES if g in b["groups"]]
    path = os.path.join(wd, f"pn_by_source_{b['band']}.csv")
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["offset_hz", "total_dbc"] + [f"{g}_dbc" for g in names] + ["white_dbc", "baseband_dbc"])
        for i, fo in enumerate(F_OUT):
            w.writerow(["%.6g" % fo, "%.3f" % (10 * math.log10(b["total"][i]))] +
                       ["%.3f" % (10 * math.log10(max(b["groups"][g][i], 1e-30))) for g in names] +
                       ["%.3f" % (10 * math.log10(b["lw"][i])),
                        "%.3f" % (10 * math.log10(max(b["lb"][i], 1e-30)))])
    names = [g for g, _ in GROUPS if g in b["groups"]]
    with open(os.path.join(wd, f"frozen_{b['band']}.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["phase_rad", "v_p", "v_n", "v_t"] + [f"v_{k}" for k, _ in HELD] +
                   ["gamma_p", "gamma_n", "gamma_t"] +
                   [f"white_{g}" for g in names])
        for p in b["frz"]:
            wg = {g: 0.0 for g in names}
            for d, v in p["white"].items():
                wg[group_of(d)] = wg.get(group_of(d), 0.0) + v
            w.writerow(["%.4f" % p["phi"]] + ["%.5f" % p[k] for k in NODES + tuple(k for k, _ in HELD)] +
                       ["%.4f" % (p["h"][k] * b["qmax"]) for k in NODES] + ["%.4e" % wg[g] for g in names])
    return path


def band_figures(b):
    """The figures of one band at 1 MHz: total, each group, baseband part, white part, the 1/f^3
    corner (the highest offset where the baseband part is the larger; 0 below 10 kHz)."""
    figs = {"pn_1mhz_dbc": b["l1m"]}
    for g in GROUP_NAMES:
        if g in b["groups"]:
            figs[f"pn_src_{g}_dbc"] = 10 * math.log10(max(b["groups"][g][I1M], 1e-30))
    figs["pn_flicker_1mhz_dbc"] = 10 * math.log10(max(b["lb"][I1M], 1e-30))
    figs["pn_white_1mhz_dbc"] = 10 * math.log10(b["lw"][I1M])
    cross = np.nonzero(b["lb"] >= b["lw"])[0]
    figs["pn_fl_corner_hz"] = float(F_OUT[cross[-1]]) if len(cross) else 0.0
    return figs


def worst_of(bands):
    """(worst band dict, monotonic, mid_worst) of the bands {"lo", "mid", "hi"} (each with l1m):
    the largest L(1 MHz), the lowest code of those equal; monotonic: L(1 MHz) over lo, mid, hi in
    code order neither rises then falls nor falls then rises; mid_worst: the middle band worse than
    both ends (the worst of the bands in use may then lie between them, unsimulated)."""
    for k in ("lo", "mid", "hi"):
        if k not in bands or not math.isfinite(bands[k]["l1m"]):
            raise common.BenchError(f"phase noise of the {k} band is missing")
    lo, mid, hi = (bands[k]["l1m"] for k in ("lo", "mid", "hi"))
    worst = max(bands.values(), key=lambda b: (b["l1m"], -b["band"]))
    monotonic = (lo <= mid <= hi) or (lo >= mid >= hi)
    mid_worst = mid > lo and mid > hi
    return worst, monotonic, mid_worst


def run(c):
    wd = common.workdir(c, "phase_noise")
    cpu0, own0 = _cpu(), _own_cpu()
    mid, inuse, (lo, hi) = band_choice(os.path.join(c["dir"], "dco_tune", "bands.csv"))
    signs = device_signs(open(c["netlist"]).read())

    # 1. the transients, at once: the ISF run of the band nearest 4.0 GHz, and a free-running run of
    # the lowest and of the highest band in use when they are other bands
    ends = [(k, r) for k, r in (("lo", lo), ("hi", hi)) if r[0] != mid[0]]
    jobs = [("mid", mid)] + ends
    res = common.parallel(lambda a: isf_band(c, wd, a[1]) if a[0] == "mid" else
                          free_band(c, wd, a[1], f"free_{a[1][0]}"), jobs)
    bands = {}
    for (k, _), b in zip(jobs, res):
        b["tag"] = k
        bands[k] = b
    for k, r in (("lo", lo), ("hi", hi)):      # stress's free run of a band not run free here
        if os.path.isfile(shared_free(c, r[0])):
            os.remove(shared_free(c, r[0]))
    m = bands["mid"]
    for k, b in bands.items():
        set_isf(b, m["gp"], m["gt"])
    for k, r in (("lo", lo), ("hi", hi)):
        bands.setdefault(k, m)

    # 2. frozen phases of each band simulated, .noise
    sim = [m] + [bands[k] for k, _ in ends]
    f_bb = noise_stage(c, wd, sim)
    # the fixed capacitance's bias FM (tb/cfix_mod.py) in the band nearest 4.0 GHz; the end bands
    # take the same curve (the same K and node noise; neither is measured in the end bands)
    mod_w, mod_b, mod_figs = cfix_mod.run_group(c, wd, mid[0], FINE, F_BB, F_OUT)

    # 3. L(f) of each band, the worst
    for b in sim:
        band_curve(b, signs, f_bb, (mod_w, mod_b))
        write_band(b, wd)
    worst, monotonic, mid_worst = worst_of(bands)
    shutil.copy(os.path.join(wd, f"pn_by_source_{worst['band']}.csv"), os.path.join(wd, "pn_by_source.csv"))

    figs = band_figures(worst)
    figs.update(mod_figs)
    gp, gt = m["gp"], m["gt"]
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    figs.update({
        "pn_1mhz_lo_dbc": bands["lo"]["l1m"],
        "pn_1mhz_mid_dbc": m["l1m"],
        "pn_1mhz_hi_dbc": bands["hi"]["l1m"],
        "pn_band_lo": float(lo[0]),
        "pn_band_mid": float(mid[0]),
        "pn_band_hi": float(hi[0]),
        "pn_band_worst": float(worst["band"]),
        "pn_band": float(worst["band"]),
        "pn_monotonic": 1.0 if monotonic else 0.0,
        "pn_mid_worst": 1.0 if mid_worst else 0.0,
        "pn_isf_p_rms": float(np.sqrt(np.mean(gp(grid) ** 2))),
        "pn_isf_p_dc": float(np.mean(gp(grid))),
        "pn_isf_t_rms": float(np.sqrt(np.mean(gt(grid) ** 2))),
        "pn_isf_t_dc": float(np.mean(gt(grid))),
        "pn_isf_fit_pct": m["figs"]["fit_pct"],
        "pn_isf_gap": m["figs"]["gap"],
        "pn_cross_fit_fs": m["figs"]["fit_rms"] * 1e15,
        "pn_qmax_fc": worst["qmax"] * 1e15,
        "pn_f_ghz": worst["f"] / 1e9,
        "pn_kicks": m["figs"]["kicks"],
        "pn_steps_min": m["figs"]["steps_min"],
    })
    if ends:
        figs["pn_free_steps_min"] = min(bands[k]["figs"]["steps_min"] for k, _ in ends)
        figs["pn_free_amp_drift_pct"] = 100 * max(abs(bands[k]["figs"]["amp_drift"]) for k, _ in ends)

    # 4. the noise budget (model/noise_budget.py) from the worst band's L(f) and this run's fine gain
    if "fine_gain_khz" not in c.get("prior", {}):
        raise common.BenchError("noise budget: no fine_gain_khz: part dco_tune must run first")
    kf = abs(c["prior"]["fine_gain_khz"]) * 1e3
    res = noise_budget.from_run(os.path.join(wd, "pn_by_source.csv"), kf, c["vdd"], c["temp"])
    figs.update(noise_budget.figures(res))
    figs["ref_jit_ps"] = noise_budget.ref_jitter() * 1e12
    figs["pd_jit_ps"] = res["sigma_pd"] * 1e12
    noise_budget.write_terms(res, os.path.join(wd, "budget.csv"))
    figs["pn_cpu_min"] = (_cpu() - cpu0) / 60.0
    figs["pn_cpu_py_min"] = (_own_cpu() - own0) / 60.0
    with open(os.path.join(wd, "summary.txt"), "w") as fh:
        fh.write(f"corner {c['name']} fine {FINE}; bands in use {inuse[0]}..{inuse[-1]}; simulated: "
                 + "; ".join(f"{k} band {bands[k]['band']} f {bands[k]['f']/1e9:.5f} GHz step "
                             f"{bands[k]['h']*1e12:.4f} ps L(1 MHz) {bands[k]['l1m']:.2f} dBc/Hz"
                             for k in ("lo", "mid", "hi"))
                 + f"; worst band {worst['band']}"
                 + ("" if monotonic else "; NOT MONOTONIC over the bands"
                    + (" (the middle band worse than both ends)" if mid_worst else "")) + "\n")
        for k, v in figs.items():
            fh.write(f"{k} = {v:.6g}\n")
    return figs
