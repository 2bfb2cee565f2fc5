"""Known-answer tests of the real-number model's seeded noise (model/pll_analog.sv): white FM
given as L(1 MHz), reference jitter in ps rms.  The DCO sits exactly on 32 f_ref (codes held),
so DIV - REF at the REF rises is the noise alone:
  white FM: a random walk, each REF cycle adds N(0, s) with s^2 = c / f_ref, c = L 1e12 / f0^2
            (L(df) = f0^2 c / df^2): the increments' rms is s;
  reference jitter: each REF edge moves by N(0, r), so the increments' rms is r sqrt(2).
The driver is tests/cases/model/noise_top.sv; the parameter file is made here."""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import run_model as rm  # noqa: E402

N = 4000
F0 = 4.0e9


def _run(extra, seed=3, header=(), more=None):
    d = tempfile.mkdtemp(prefix="model_noise_")
    try:
        p = dict(f_ref_hz=F0 / 32, t_nom_c=27.0, tc1_per_k=0.0, tc2_per_k2=0.0, pd_meta_ps=0.0)
        for c in range(128):
            p[f"f32_{c}"] = F0 - (c - 56) * 3e6
            p[f"kf_{c}"] = 100e3
            p[f"nl_{c}"] = 0.0
        p.update(more or {})
        pf = os.path.join(d, "p.txt")
        rm.write_params(pf, p, header)
        vvp = os.path.join(d, "n.vvp")
        src = [os.path.join(ROOT, "model", "pll_analog.sv"),
               os.path.join(ROOT, "tests", "cases", "model", "noise_top.sv")]
        r = subprocess.run(["iverilog", "-g2012", "-s", "noise_top", "-o", vvp] + src,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        assert r.returncode == 0, r.stdout
        out = rm.run_vvp(vvp, d, [f"params={pf}", f"n={N}", f"seed={seed}"] + extra, "n.log")
        e = [float(m.group(1)) for m in re.finditer(r"^e \d+ (\S+)$", out, re.M)]
        assert len(e) == N, len(e)
        return e
    finally:
        shutil.rmtree(d)


def _inc_rms(e):
    d = [b - a for a, b in zip(e[1:], e[2:])]          # from the second rise on
    m = sum(d) / len(d)
    return math.sqrt(sum((x - m) ** 2 for x in d) / (len(d) - 1))


def case_noise_free_is_still():
    e = _run(["dco_l1m=-300", "ref_jit=0", "pd_jit=0"])
    assert max(e[1:]) - min(e[1:]) < 1e-3, (min(e[1:]), max(e[1:]))


def case_white_fm_random_walk():
    L = -100.0
    c = 10 ** (L / 10) * 1e12 / F0 ** 2
    want = math.sqrt(c / (F0 / 32)) * 1e12                # 0.224 ps a cycle
    got = _inc_rms(_run([f"dco_l1m={L}", "ref_jit=0", "pd_jit=0"]))
    assert abs(got / want - 1) < 0.08, f"white FM: {got:.4f} ps a cycle, want {want:.4f}"
    # 6 dB more noise doubles it
    got6 = _inc_rms(_run([f"dco_l1m={L + 6.0206}", "ref_jit=0", "pd_jit=0"], seed=4))
    assert abs(got6 / (2 * want) - 1) < 0.08, f"white FM +6 dB: {got6:.4f}, want {2 * want:.4f}"


def case_reference_jitter():
    r = 0.5
    got = _inc_rms(_run(["dco_l1m=-300", f"ref_jit={r}", "pd_jit=0"]))
    want = r * math.sqrt(2)
    assert abs(got / want - 1) < 0.08, f"reference jitter: {got:.4f} ps, want {want:.4f}"


def case_parameter_file_lines():
    # a long comment (the run a file came from) is a comment; an unknown name stops the run
    e = _run(["dco_l1m=-300", "ref_jit=0", "pd_jit=0"], header=["x" * 600])
    assert len(e) == N
    try:
        _run(["dco_l1m=-300"], more={"tc3_per_k3": 1.0})
    except (AssertionError, rm.ModelError):
        return
    raise AssertionError("an unknown parameter name was accepted")
