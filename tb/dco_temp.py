"""Part dco_temp of the `blocks` bench: the DCO's temperature slope at this corner's process (DR-5).

The DCO level of tb/dco_tune.py (spice/dco.spice with the coil's pi model and bias_mirror, its
tank loaded by the real dco_buf), one band at fine 32, at -40, 27 and 110 C, each in its own
transient (in parallel): this corner's header with its `.temp` line replaced, the same supply,
coil Q and L (the coil's own temperature dependence is not in its model).  The band is dco_tune's
band nearest 4.0 GHz in this run (its bands.csv), so dco_tune must run first.  Frequency by
dco_tune's own transient and crossing functions at its step H_TUNE (4 ps), unwarped as dco_tune's
(_unwarp): two MEAS windows after SETTLE_START + HOLD;
the second is the figure, the first the check that it has settled (within DRIFT_MAX).

Figures: dco_tc_ppm_k (the mean slope, (f(110) - f(-40)) / 150 K over f(27), ppm a kelvin),
dco_f_m40_ghz, dco_f_27_ghz, dco_f_110_ghz, dco_temp_band, dco_temp_cpu_min.
Writes dco_temp/temp.csv (temp_c, f_hz), read by tb/model_part.py (model/fit_params.py's
temp_fit: the quadratic through the three points).
"""
import csv
import os
import re

import common
import dco_tune

TEMPS = (-40.0, 27.0, 110.0)
HOLD = 24.0e-9         # more than dco_tune's SETTLE_START before the first window: the fixed
                       # capacitance's bias settles from the start-up with tau 20 to 28 ns
DRIFT_MAX = 20e3       # Hz between the two windows: a run that has not settled fails the part


def _header_at(c, wd, temp):
    text = open(c["header"]).read()
    if not re.search(r"^\.temp\s", text, re.M):
        raise common.BenchError(f"{c['header']}: no .temp line to replace")
    path = os.path.join(wd, f"header_{temp:+.0f}.spice")
    with open(path, "w") as fh:
        fh.write(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M))
    return path


def _mid_band(c):
    path = os.path.join(c["dir"], "dco_tune", "bands.csv")
    if not os.path.isfile(path):
        raise common.BenchError("dco_temp: dco_tune's bands.csv is missing (dco_tune runs first)")
    with open(path) as fh:
        rows = list(csv.DictReader(fh))
    if not rows:
        raise common.BenchError("dco_temp: dco_tune's bands.csv is empty")
    best = min(rows, key=lambda r: abs(0.5 * (float(r["f_fine0_hz"]) + float(r["f_fine63_hz"])) - 4.0e9))
    return int(best["code"])


def run(c):
    t0 = os.times()
    wd = common.workdir(c, "dco_temp")
    band = _mid_band(c)

    def one(temp):
        cc = dict(c, header=_header_at(c, wd, temp))
        h = dco_tune.H_TUNE
        segs = dco_tune._tran(cc, wd, f"temp{temp:+.0f}", [(band, 32, HOLD), (band, 32, 0.0)], h)
        f1, f2 = (dco_tune._unwarp(sg["f"], h) for sg in segs)
        if abs(f2 - f1) > DRIFT_MAX:
            raise common.BenchError(f"dco_temp {temp:g} C: {abs(f2 - f1) / 1e3:.1f} kHz between "
                                    f"its two windows: not settled")
        return f2
    freqs = common.parallel(one, list(TEMPS))
    with open(os.path.join(wd, "temp.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["temp_c", "f_hz", "band", "fine"])
        for t, f in zip(TEMPS, freqs):
            w.writerow([f"{t:g}", f"{f:.1f}", band, 32])
    fm, f27, fp = freqs
    t1 = os.times()
    cpu = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    return {"dco_tc_ppm_k": (fp - fm) / (TEMPS[2] - TEMPS[0]) / f27 * 1e6,
            "dco_f_m40_ghz": fm / 1e9, "dco_f_27_ghz": f27 / 1e9, "dco_f_110_ghz": fp / 1e9,
            "dco_temp_band": float(band), "dco_temp_cpu_min": cpu / 60.0}
