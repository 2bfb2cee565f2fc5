"""Part bias_start of the `blocks` bench: the DCO's bias start-up against the sequencer's BIAS_WAIT.

Circuit: spice/dco.spice (dco_core + coil + bias_mirror) at this corner, band 64, fine code 32, its
tank damped by DAMP ohm across outp-outn so that it does not oscillate (the tail's start-up is the
bias filter's, some microseconds; a transient of the oscillating DCO that long costs hours at the
steps a cycle it needs).  vdd_dco is on from the start; iref is off (0 A) until T_ON and ramps to
I_REF in T_RISE.  One transient, trap, at a fixed step H to T_STOP (a count of steps, never a time
limit), and one operating point with iref on for the final value.  The tail current is the current
into vdd_dco (the pair's, which the tail sinks; iref comes from a supply of its own); the settle
time is the last time after T_ON at which it lies more than TOL of the final value away; the
transient's last microsecond must agree with the operating point within TOL_END (else the run was
too short or the circuit has a slower part, and the part fails).

The sequencer waits BIAS_WAIT REF cycles (rtl/regs.sv's reset value of register 0x05) after reset
before the band search counts the DCO; the part reads that default and fails unless it covers the
settle time with MARGIN.

Figures: bias_settle_us (to 0.1 % of the final tail current), bias_settle_1pct_us (to 1 %),
bias_tail_ma (the final tail current, tank damped: the oscillating DCO's tail sits lower, about
0.53 V against 0.6 V here), bias_vbias_v (the tail gate's final voltage), bias_wait_cycles,
bias_wait_us, bias_wait_margin (BIAS_WAIT over the settle time), bias_cpu_min.
"""
import os
import re
import resource

import numpy as np

import common

I_REF = common.IREF_A   # A, the DCO's reference current (as the other benches source it)
T_ON = 20e-9        # iref off until here
T_RISE = 10e-9      # then a ramp to I_REF
H = 5e-9            # fixed step (the filter's tau is some 0.65 us)
T_STOP = 16e-6      # 3200 steps
TOL = 1e-3          # 0.1 % of the final tail current
TOL_END = 1e-4      # the transient's end against the operating point
DAMP = 20.0         # ohm across the tank (the tank's own parallel loss is about 550 ohm)
BAND, FINE = 64, 32
T_REF = 8e-9        # 125 MHz
MARGIN = 1.2        # BIAS_WAIT at least this many times the settle time


def bias_wait_default():
    """BIAS_WAIT's reset value in REF cycles, from rtl/regs.sv."""
    path = os.path.join(common.ROOT, "rtl", "regs.sv")
    with open(path) as f:
        m = re.search(r"^\s*r_bias\s*<=\s*16'd(\d+)\s*;", f.read(), re.M)
    if not m:
        raise common.BenchError(f"{path}: no reset value of r_bias (BIAS_WAIT)")
    return int(m.group(1))


def _deck(c, analysis):
    cores = " ".join("coarse%d" % k for k in range(6, -1, -1))
    fines = " ".join("fine%d" % k for k in range(63, -1, -1))
    codes = "\n".join(["Vc%d coarse%d 0 %g" % (k, k, c["vdd"] if (BAND >> k) & 1 else 0.0)
                       for k in range(7)]
                      + ["Vf%d fine%d 0 %g" % (k, k, c["vdd"] if FINE > k else 0.0)
                         for k in range(64)])
    if analysis == "tran":
        src = f"Iref vref iref PWL(0 0 {T_ON:g} 0 {T_ON + T_RISE:g} {I_REF:g})"
        ctl = (f"tran {H:g} {T_STOP:g} 0 {H:g}\n"
               "let itail = -i(vdd)\n"
               "wrdata bias_start.dat itail v(xdco.vbias)")
    else:
        src = f"Iref vref iref {I_REF:g}"
        ctl = "op\nprint -i(vdd) v(xdco.vbias)"
    return f"""* bias_start {analysis}: the DCO's tail current from iref off to on, tank damped
{common.includes(c, 'coil.spice', 'dco.spice')}
Vdd vdd_dco 0 {{vdd}}
Vref vref 0 {{vdd}}
{src}
Xdco outp outn {cores} cclk {fines} iref vdd_dco 0 dco
Vcclk cclk 0 {{vdd}}
Rdamp outp outn {DAMP:g}
{codes}
.option method=trap
.control
set num_threads=1
{ctl}
.endc
.end
"""


def settle_time(t, i, final, tol, t0):
    """Last time (from t0) at which |i - final| > tol |final|; 0 if never."""
    bad = np.nonzero(np.abs(i - final) > tol * abs(final))[0]
    if len(bad) == 0:
        return 0.0
    if bad[-1] + 1 >= len(t):
        raise common.BenchError("bias_start: the tail current had not settled by the run's end")
    return t[bad[-1] + 1] - t0


def run(c):
    wd = common.workdir(c, "bias_start")
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = common.ngspice(_deck(c, "op"), wd, "op.sp")
    m_i = re.search(r"^-i\(vdd\)\s*=\s*([-+0-9.eE]+)", out, re.M)
    m_v = re.search(r"^v\(xdco\.vbias\)\s*=\s*([-+0-9.eE]+)", out, re.M)
    if not (m_i and m_v):
        raise common.BenchError(f"bias_start: the operating point printed no tail current; see {wd}/op.sp.log")
    i_fin, v_fin = float(m_i.group(1)), float(m_v.group(1))
    if not 1e-3 < i_fin < 10e-3:
        raise common.BenchError(f"bias_start: final tail current {i_fin * 1e3:.3f} mA is not a DCO's")
    common.ngspice(_deck(c, "tran"), wd, "tran.sp")
    data = os.path.join(wd, "bias_start.dat")
    raw = np.loadtxt(data)
    t, i = raw[:, 0], raw[:, 1]
    n_exp = int(round(T_STOP / H))
    if len(t) < n_exp or t[-1] < T_STOP * (1 - 1e-6):
        raise common.BenchError(f"bias_start: the transient stopped at {t[-1] * 1e6:.3f} us "
                                f"({len(t)} points, {n_exp} asked)")
    end = t >= T_STOP - 1e-6
    dev_end = float(np.max(np.abs(i[end] - i_fin)) / i_fin)
    if dev_end > TOL_END:
        raise common.BenchError(f"bias_start: the last us of the transient lies {dev_end * 100:.4f} % "
                                f"from the operating point (at most {TOL_END * 100:.3f} %)")
    ts = settle_time(t, i, i_fin, TOL, T_ON)
    ts1 = settle_time(t, i, i_fin, 1e-2, T_ON)
    if ts <= 0.0:
        raise common.BenchError("bias_start: the tail current never left its final value (iref did not act)")
    bw = bias_wait_default()
    bw_us = bw * T_REF * 1e6
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    figs = {"bias_settle_us": ts * 1e6, "bias_settle_1pct_us": ts1 * 1e6,
            "bias_tail_ma": i_fin * 1e3, "bias_vbias_v": v_fin,
            "bias_wait_cycles": float(bw), "bias_wait_us": bw_us,
            "bias_wait_margin": bw_us / (ts * 1e6),
            "bias_cpu_min": (r1.ru_utime + r1.ru_stime - r0.ru_utime - r0.ru_stime) / 60.0}
    with open(os.path.join(wd, "summary.txt"), "w") as f:
        f.write(f"corner {c['name']}: iref 0 -> {I_REF * 1e6:.0f} uA at {T_ON * 1e9:.0f} ns, band {BAND} "
                f"fine {FINE}, tank damped by {DAMP:g} ohm, trap at {H * 1e9:g} ns to {T_STOP * 1e6:g} us\n")
        for k, v in figs.items():
            f.write(f"{k} = {v:.6g}\n")
    if bw_us < MARGIN * ts * 1e6:
        common.emit(figs)
        raise common.BenchError(f"bias_start: BIAS_WAIT {bw} cycles ({bw_us:.2f} us) does not cover the "
                                f"settle time {ts * 1e6:.2f} us with a margin of {MARGIN}")
    return figs
