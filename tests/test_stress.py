"""Measurements of the stress part (tb/stress.py), each on a signal or a table with a known answer:
the refined peak of a sampled sine, the peak voltages of each kind of device from waveforms of
known amplitude (the worst device picked in both orders), the bands in use from a band table,
the devices and their terminals read from a netlist, and the kit's rating read from a model file;
the coarse bank's peaks and junction bias, each bit on or off by the band, from waveforms of known
amplitude (switch nodes of an off bit at a bias with the tank's divided swing, an on bit's at 0).
Inputs: tests/cases/stress/ (bands.csv with bands.expect, dco_core_min.spice)."""
import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import common  # noqa: E402
import stress  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import raises, close  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "stress")
F0 = 4.0e9
H = 2.5e-12


def netlist():
    return open(os.path.join(CASES, "dco_core_min.spice")).read()


VB, X = 0.9, 0.75   # the fixed MOS capacitors' gate bias and their share of the tank node's swing


def waves(vdd, a, vt, at, phase=0.3, ncyc=12, a2=None):
    """Tank nodes vdd +- a sin (outn's amplitude a2 if given), the fixed MOS capacitors' gate nodes
    VB +- X times their tank node's swing, cfb at VB, tail vt + at cos(2 w t), fine unit 0's gate at 0 and
    unit 63's at vdd, sampled at the bench's step."""
    t = np.arange(0, ncyc / F0, H)
    s = np.sin(2 * math.pi * F0 * t + phase)
    an = a if a2 is None else a2
    return {"outp": vdd + a * s, "outn": vdd - an * s,
            "xdco.xcore.cfp": VB + X * a * s, "xdco.xcore.cfn": VB - X * an * s,
            "xdco.xcore.cfb": np.full_like(t, VB),
            "xdco.xcore.tail": vt + at * np.cos(4 * math.pi * F0 * t + 2 * phase),
            "xdco.xcore.fg0": np.zeros_like(t), "xdco.xcore.fg63": np.full_like(t, vdd)}


def case_peak_of_sampled_sine():
    # 100 samples a cycle at an awkward phase: the sample peak is low by up to 0.05 %; the
    # parabola brings it within 1e-5 of the true amplitude
    t = np.arange(0, 3 / F0, H)
    for ph in (0.0123, 1.0, 2.7):
        v = 0.8 * np.sin(2 * math.pi * F0 * t + ph) + 0.1
        close(stress.peak(v), 0.9, 1e-5, f"peak at phase {ph}")
    # the parabola through (0, 0), (1, 2), (2, 1) is -1.5 x^2 + 3.5 x: vertex at x = 7/6, 2 + 1/24
    close(stress.peak(np.array([0.0, 2.0, 1.0])), 2.0 + 1.0 / 24.0, 1e-12, "parabola vertex")
    close(stress.peak(np.array([3.0, 1.0])), 3.0, 0, "peak at the first sample")
    raises(common.BenchError, stress.peak, np.array([]))
    raises(common.BenchError, stress.peak, np.array([1.0, float("nan"), 0.5]))


def case_stress_known_amplitudes():
    devs, ports = stress.devices(netlist())
    vdd, a, vt, at = 1.2, 0.55, 0.5, 0.1
    st = stress.stress(waves(vdd, a, vt, at), devs, ports)
    # the tail is vt + at cos(2 x): its max is vt + at, its min vt - at
    tol = 2e-4
    close(st["vpk_pair_g_v"], vdd + a, tol, "pair gate")                 # gate on the other tank node
    close(st["vpk_pair_gd_v"], 2 * a, tol, "pair gate-drain")            # the differential peak
    # gate-source: vdd + a sin(x) - vt - at cos(2x), largest where sin x = 1 (cos 2x = -1)
    close(st["vpk_pair_gs_v"], vdd + a - vt + at, tol, "pair gate-source")
    close(st["vpk_pair_ds_v"], vdd + a - vt + at, tol, "pair drain-source")
    close(st["vpk_cfix_g_v"], VB + X * a, tol, "cfix gate (its own node)")
    close(st["vpk_cfix_gd_v"], VB + X * a, tol, "cfix gate-drain (drain at vss)")
    close(st["vmin_cfix_gs_v"], VB - X * a, tol, "cfix lowest gate-source (signed)")
    close(st["vpk_fine_g_v"], vdd, tol, "fine gate")
    # unit 63 (gate at vdd) sees vdd - (vt - at); unit 0 (gate at 0) sees vt + at: the larger
    close(st["vpk_fine_gd_v"], vdd - vt + at, tol, "fine gate-drain")
    assert abs(st["vpk_pair_gd_v"] - a) > 0.3, "gate-drain must be the differential, not single-ended"
    assert set(st) == {"vpk_pair_g_v", "vpk_pair_gd_v", "vpk_pair_gs_v", "vpk_pair_ds_v", "vpk_cfix_g_v",
                       "vpk_cfix_gd_v", "vmin_cfix_gs_v", "vpk_fine_g_v", "vpk_fine_gd_v"}, sorted(st)


def case_stress_picks_worse_device_either_order():
    devs, ports = stress.devices(netlist())
    vdd, vt = 1.2, 0.5
    # outp larger than outn, then the other way round: the gate peak follows the larger node,
    # through XM2 (gate outp) in the first and XM1 (gate outn) in the second
    for ap, an in ((0.6, 0.4), (0.4, 0.6)):
        st = stress.stress(waves(vdd, ap, vt, 0.0, a2=an), devs, ports)
        close(st["vpk_pair_g_v"], vdd + max(ap, an), 2e-4, f"pair gate, amplitudes {ap}, {an}")
        close(st["vpk_cfix_g_v"], VB + X * max(ap, an), 2e-4, f"cfix gate, amplitudes {ap}, {an}")
        close(st["vmin_cfix_gs_v"], VB - X * max(ap, an), 2e-4, f"cfix trough, amplitudes {ap}, {an}")
        close(st["vpk_pair_gd_v"], ap + an, 2e-4, f"pair gate-drain, amplitudes {ap}, {an}")
    # fine units: unit 0 (gate 0) worse when the tail rides high, unit 63 (gate vdd) when low
    for vt, want in ((0.9, 0.9 + 0.05), (0.3, 1.2 - 0.3 + 0.05)):
        st = stress.stress(waves(vdd, 0.5, vt, 0.05), devs, ports)
        close(st["vpk_fine_gd_v"], want, 2e-4, f"fine gate-drain, tail at {vt}")


def case_bands_in_use_table():
    path = os.path.join(CASES, "bands.csv")
    want = None
    for line in open(os.path.join(CASES, "bands.expect")):
        if line.startswith("in_use"):
            want = [int(x) for x in line.split("=")[1].split()]
    assert want, "bands.expect has no in_use line"
    assert stress.bands_in_use(path) == want, stress.bands_in_use(path)


def case_bands_in_use_bad_inputs():
    raises(common.BenchError, stress.bands_in_use, os.path.join(CASES, "no_such.csv"))
    rows = open(os.path.join(CASES, "bands.csv")).read().splitlines()
    with tempfile.TemporaryDirectory() as d:
        for name, text in (("garbled", rows[0] + "\n" + rows[1].replace("4", "x", 1) + "\n"),
                           ("nan", rows[0] + "\n12,nan,4101000000.0,1,1,1\n"),
                           ("empty", rows[0] + "\n"),
                           ("none_in_range", rows[0] + "\n1,4500000000.0,4510000000.0,1,1,1\n")):
            p = os.path.join(d, name + ".csv")
            open(p, "w").write(text)
            raises(common.BenchError, stress.bands_in_use, p)


def case_devices_and_nets():
    devs, ports = stress.devices(netlist())
    assert devs["XM1"] == ("outp", "outn", "tail", "vss"), devs["XM1"]
    assert devs["XMCP"] == ("vss", "cfp", "vss", "vss"), devs["XMCP"]
    assert stress.net("cfp", ports) == "xdco.xcore.cfp"
    assert devs["XMF[63]"] == ("tail", "fg63", "tail", "vss"), devs["XMF[63]"]
    assert stress.net("outp", ports) == "outp"
    assert stress.net("vss", ports) == "0"
    assert stress.net("tail", ports) == "xdco.xcore.tail"
    assert stress.net("vbias", ports) == "xdco.vbias"
    # a device missing, a port unknown, no dco_core at all
    raises(common.BenchError, stress.devices, netlist().replace("XMCN ", "XMCQ "))
    raises(common.BenchError, stress.devices, netlist().replace(" vbias ", " vbias iref "))
    assert stress.net("cclk", ports) == "cclk"
    raises(common.BenchError, stress.devices, "* nothing here\n")


def case_kit_rating():
    # the kit on this machine states 1.5 V; a kit whose file says 1.32 reads 1.32; none fails
    close(stress.kit_vds_max(), 1.5, 0, "the kit's maximum drain-source voltage")
    with tempfile.TemporaryDirectory() as d:
        raises(common.BenchError, stress.kit_vds_max, d)
        p = os.path.join(d, stress.KIT_MODEL)
        os.makedirs(os.path.dirname(p))
        open(p, "w").write("* Low Voltage (lv) MOS Transistors\n* Model: PSP\n"
                           "* Maximum drain-source voltage:         1.32\n")
        close(stress.kit_vds_max(d), 1.32, 0, "a kit file that says 1.32")
        open(p, "w").write("* Low Voltage (lv) MOS Transistors\n* no rating here\n")
        raises(common.BenchError, stress.kit_vds_max, d)


def case_settled_check():
    # a steady sine passes; one whose amplitude grows 1 % over the window fails; 0.1 % passes
    t = np.arange(0, 8 / F0, H)
    s = np.sin(2 * math.pi * F0 * t + 0.4)
    a, b = stress.settled(1.1 * s, "steady")
    close(a, 1.1, 1e-5, "first half's peak")
    close(b, 1.1, 1e-5, "second half's peak")
    stress.settled(1.1 * (1 + 0.001 * t / t[-1]) * s, "0.1 % growth")
    raises(common.BenchError, stress.settled, 1.1 * (1 + 0.01 * t / t[-1]) * s, "1 % growth")
    raises(common.BenchError, stress.settled, 1.1 * (1 - 0.01 * t / t[-1]) * s, "1 % decay")


def bank_waves(band, vdd=1.2, amp=0.6, vb=0.7, a=0.3, vg=0.6, ncyc=12):
    """The coarse bank's nodes: tank vdd +- amp sin, followers' nodes tppk/tpnk vb +- a sin, an off
    bit's switch nodes with them and its line at 0, an on bit's nodes at 0 and its line at vdd;
    the bias line at vg."""
    t = np.arange(0, ncyc / F0, H)
    s = np.sin(2 * math.pi * F0 * t + 0.3)
    w = {"outp": vdd + amp * s, "outn": vdd - amp * s, "vdd_dco": np.full_like(t, vdd),
         "xdco.vbias": np.full_like(t, vg)}
    for k in range(7):
        w[f"xdco.xcore.tpp{k}"] = vb + a * s
        w[f"xdco.xcore.tpn{k}"] = vb - a * s
        on = (band >> k) & 1
        w[f"xdco.xcore.sa{k}"] = np.zeros_like(t) if on else vb + a * s
        w[f"xdco.xcore.sb{k}"] = np.zeros_like(t) if on else vb - a * s
        w[f"xdco.xcore.cg{k}"] = np.full_like(t, vdd if on else 0.0)
    return w


def case_bank_known_amplitudes():
    text = netlist()
    devs = stress.bank_devices(text)
    _, ports = stress.devices(text)
    pmos = stress.pmos_names(text)
    assert pmos == {f"XMU{s}{k}" for s in "AB" for k in range(7)}, sorted(pmos)
    vdd, vb, a = 1.2, 0.7, 0.3
    st = stress.bank_stress(bank_waves(0b0100101), devs, ports, 0b0100101, pmos)
    tol = 2e-4
    want = {
        # an off bit: its switch nodes at vb +- a, gate at 0
        "vpk_sw_off_gd_v": vb + a, "vpk_sw_off_gs_v": vb + a, "vpk_sw_off_ds_v": 2 * a,
        "vpk_shunt_off_gd_v": vb + a, "vpk_shunt_off_gs_v": 0.0, "vpk_shunt_off_ds_v": vb + a,
        "vpk_tie_off_gd_v": vb + a, "vpk_tie_off_gs_v": vb + a, "vpk_tie_off_ds_v": 0.0,
        # an on bit: switch nodes at 0, gate at vdd; the tie from the follower's node to 0
        "vpk_sw_on_gd_v": vdd, "vpk_sw_on_gs_v": vdd, "vpk_sw_on_ds_v": 0.0,
        "vpk_shunt_on_gd_v": vdd, "vpk_shunt_on_gs_v": vdd, "vpk_shunt_on_ds_v": 0.0,
        "vpk_tie_on_gd_v": vdd, "vpk_tie_on_gs_v": vdd - (vb - a), "vpk_tie_on_ds_v": vb + a,
        # followers (gate on the tank, source on tpp) and sinks (gate 0.6 V)
        "vpk_vbias_gd_v": 0.6, "vpk_vbias_gs_v": 0.8, "vpk_vbias_ds_v": 1.0,
        # junctions: an off switch's nodes sit vb - a above the bulk at their lowest; the ties'
        # bulk is their source; the on switch's nodes at the bulk's 0
        "vfwd_sw_off_v": -(vb - a), "vfwd_shunt_off_v": 0.0, "vfwd_tie_off_v": 0.0,
        "vfwd_sw_on_v": 0.0, "vfwd_shunt_on_v": 0.0, "vfwd_tie_on_v": 0.0, "vfwd_vbias_v": 0.0,
    }
    assert set(st) == set(want), sorted(set(st) ^ set(want))
    for k, v in want.items():
        close(st[k], v, tol, k)


def case_bank_forward_bias_and_states():
    text = netlist()
    devs = stress.bank_devices(text)
    _, ports = stress.devices(text)
    pmos = stress.pmos_names(text)
    # the bias too low for the swing: an off bit's nodes dip 0.2 V under the bulk
    st = stress.bank_stress(bank_waves(0, vb=0.3, a=0.5), devs, ports, 0, pmos)
    close(st["vfwd_sw_off_v"], 0.2, 2e-4, "forward bias of an off switch's nodes")
    assert not any(k.endswith(("_on_gd_v", "_on_v")) for k in st), "band 0 has no bit on"
    # band 127: every bit on, so no off kinds
    st = stress.bank_stress(bank_waves(127), devs, ports, 127, pmos)
    assert not any("_off_" in k for k in st), sorted(st)
    # a missing tie fails
    raises(common.BenchError, stress.bank_devices, text.replace("XMUB3 ", "XMUQ3 "))
