"""Measurements of the band-switch part (tb/band_switch.py), each on crossings with a known answer:
the phase step and effective delay of a frequency step at a known delay after the latch edge, of a
short frequency pulse of known area on top, the window frequencies and settle time of a known
exponential, the vdd/2 crossing of a ramp, the band search's wait read from a register file, and
the failures on too few crossings, windows that do not bracket the edge, or one frequency."""
import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import band_switch  # noqa: E402
import common  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import raises, close  # noqa: E402

FA, FB = 3.9863e9, 3.9836e9     # bands 63 and 64 (typ, fine 63)
T_L = 13.0e-9


def crossings_of(phase, t_end=T_L + 22e-9):
    """Times at which a phase (cycles, a rising function of time) passes each whole number."""
    t = np.linspace(0.0, t_end, 2_000_001)
    ph = phase(t)
    k = np.arange(math.ceil(ph[0]), math.floor(ph[-1]) + 1)
    return np.interp(k, ph, t)


def step_phase(d, extra=None):
    """FA up to T_L + d, FB after; extra(t): cycles added (a pulse's integral)."""
    def ph(t):
        ts = T_L + d
        p = np.where(t < ts, FA * t, FA * ts + FB * (t - ts)) + 0.137
        return p + (extra(t) if extra else 0.0)
    return ph


def case_delayed_step():
    for d in (0.0, 150e-12, 730e-12, -80e-12):
        r = band_switch.phase_step(crossings_of(step_phase(d)), T_L)
        close(r["f_before"], FA, 1e-7 * FA, f"f_before, delay {d}")
        close(r["f_after"], FB, 1e-7 * FB, f"f_after, delay {d}")
        close(r["delay_s"], d, 2e-12, f"effective delay {d}")
        close(r["dphi"], (FA - FB) * d, 1e-5, f"phase gained, delay {d}")
        close(r["step_s"], (FA - FB) * d / FB, 1e-15, f"step, delay {d}")
        assert r["rms_s"] < 1e-14, r["rms_s"]


def case_pulse_of_known_area():
    # a 63-LSB swing for 20 ps (the bits' skew): 145 MHz x 20 ps = 2.9e-3 cycles gained, a
    # 0.73 ps step; smooth (a raised cosine) so that no crossing sees a corner
    area, w, t0 = 145e6 * 20e-12, 200e-12, T_L + 100e-12

    def extra(t):
        x = np.clip((t - t0) / w, 0.0, 1.0)
        return area * (x - np.sin(2 * math.pi * x) / (2 * math.pi))
    r = band_switch.phase_step(crossings_of(step_phase(0.0, extra)), T_L)
    close(r["dphi"], area, 1e-5, "phase of the pulse")
    close(r["step_s"] * 1e12, area / FB * 1e12, 2e-3, "step in ps")
    close(r["delay_s"], area / (FA - FB), 3e-12, "its effective delay")


def case_common_drift_removed():
    # both bands drifting alike (a phase curvature of 5 kHz a ns, the fixed capacitance's bias
    # settling): the step and the two frequencies at T_L come out as without it
    d, r0 = 150e-12, 5e3 * 1e9
    base = step_phase(d)
    r = band_switch.phase_step(crossings_of(lambda t: base(t) + 0.5 * r0 * (t - T_L) ** 2), T_L)
    close(r["delay_s"], d, 2e-12, "effective delay under a common drift")
    close(r["f_before"], FA, 1e-7 * FA, "f_before at T_L under a common drift")
    close(r["f_after"], FB, 1e-7 * FB, "f_after at T_L under a common drift")


def case_bad_inputs():
    tc = crossings_of(step_phase(0.0))
    raises(common.BenchError, band_switch.phase_step, tc[:3], T_L)
    raises(common.BenchError, band_switch.phase_step, tc[::-1], T_L)
    raises(common.BenchError, band_switch.phase_step, tc, T_L, (1e-9, 14e-9), (15e-9, 30e-9))
    raises(common.BenchError, band_switch.phase_step, tc, T_L, (5e-9, 6e-9), (30e-9, 31e-9))
    same = crossings_of(lambda t: FA * t)
    raises(common.BenchError, band_switch.phase_step, same, T_L)
    bad = tc.copy()
    bad[100] = float("nan")
    raises(common.BenchError, band_switch.phase_step, bad, T_L)


def case_window_freqs_and_settle():
    # frequency FB + 1 MHz exp(-t/2 ns) after T_L: within 3 kHz from 2 ns ln(1e6/3e3) = 11.6 ns
    # (a window's mean lags its start by about half its length)
    tau, a = 2e-9, 1e6

    def ph(t):
        x = np.maximum(t - T_L, 0.0)
        return FB * t + a * tau * (1 - np.exp(-x / tau))
    tc = crossings_of(ph, T_L + 30e-9)
    pts = band_switch.window_freqs(tc, T_L, T_L + 30e-9, win=1.2e-9, hop=0.25e-9)
    # each window's frequency is its crossings' mean rate: FB + the mean of the exponential
    for t0, f in pts[::10]:
        x = tc[(tc >= t0) & (tc <= t0 + 1.2e-9)]
        want = FB + a * tau * (np.exp(-(x[0] - T_L) / tau) - np.exp(-(x[-1] - T_L) / tau)) / (x[-1] - x[0])
        close(f, want, 5.0, f"window at {t0}")
    ts = band_switch.settle_from(pts, FB, 3e3)
    want = T_L + tau * math.log(a / 3e3) - 0.6e-9
    assert abs(ts - want) < 0.5e-9, (ts - T_L, want - T_L)
    assert band_switch.settle_from([(0, 1.0), (1, 5.0)], 1.0, 0.5) is None
    assert band_switch.settle_from([(0, 1.0), (1, 1.2)], 1.0, 0.5) == 0


def case_crossing_of_ramp():
    t = np.linspace(0, 1e-9, 101)
    v = np.clip((t - 0.3e-9) / 0.2e-9, 0, 1) * 1.2
    close(band_switch.crossing(t, v, 0.6, True, 0.0), 0.4e-9, 1e-15, "rising ramp at vdd/2")
    close(band_switch.crossing(t, 1.2 - v, 0.6, False, 0.0), 0.4e-9, 1e-15, "falling ramp at vdd/2")
    raises(common.BenchError, band_switch.crossing, t, v, 0.6, False, 0.0)


def case_settle_wait_from_registers():
    # rtl/regs.sv's reset value (8 REF cycles); a file without it fails
    assert band_switch.settle_wait_default() == 8
    with tempfile.TemporaryDirectory() as d:
        os.makedirs(os.path.join(d, "rtl"))
        open(os.path.join(d, "rtl", "regs.sv"), "w").write("module regs; endmodule\n")
        root = common.ROOT
        try:
            common.ROOT = d
            raises(common.BenchError, band_switch.settle_wait_default)
            open(os.path.join(d, "rtl", "regs.sv"), "w").write("            r_chk    <= {2'b11, 6'd12, 8'd6};\n")
            assert band_switch.settle_wait_default() == 12
        finally:
            common.ROOT = root


def case_node_means_and_line():
    # a switch node: 0.65 V + 2 mV/ns drift + 0.3 exp(-t/1 ns) under a 0.26 V swing at FB: the
    # whole-cycle means carry no swing; against the fitted line it is within 1 mV from ln(300) ns
    t = np.arange(0.0, 30e-9, 4e-12)
    tc = np.arange(0.5, FB * 30e-9 - 1) / FB
    x = np.maximum(t - 5e-9, 0.0)
    v = 0.65 + 2e6 * t - 0.3 * np.exp(-x / 1e-9) + 0.26 * np.sin(2 * math.pi * FB * t)
    pts = band_switch.node_means(t, v, tc, 5e-9, 30e-9)
    for a, m in pts[::20]:
        b = a + 5 / FB
        want = 0.65 + 1e6 * (a + b) - 0.3 * 1e-9 * (np.exp(-(a - 5e-9) / 1e-9) - np.exp(-(b - 5e-9) / 1e-9)) / (b - a)
        close(m, want, 2e-4, f"whole-cycle mean at {a}")
    ts, k = band_switch.settle_to_line(pts, 15e-9, 1e-3)
    close(k, 2e6, 2e4, "the final level's drift")
    want = 5e-9 + 1e-9 * math.log(0.3 / 1e-3) - 0.6e-9
    assert abs(ts - want) < 0.4e-9, (ts, want)
    raises(common.BenchError, band_switch.node_means, t, v, tc, 29.9e-9, 30e-9)
