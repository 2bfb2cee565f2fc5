"""Shared plumbing of the command benches: corner, run folders, ngspice runs, figures.

Every bench runs under `signoff sim` or `signoff run`, which set SIGNOFF_* (corner, header with
the kit's models at this corner, netlist of the leaf cells, run folder).  Each deck a bench writes
includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so that every figure comes from this corner's
netlists in this run.  Nothing is cached between runs or benches.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
SPICEINIT = os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")
# the DCO's reference current into iref (xschem/bias_mirror.sch: 16 diode fingers, 4:1 to the tail)
IREF_A = 800e-6
IREF = "800u"


class BenchError(RuntimeError):
    """A simulation or measurement that failed: the bench exits non-zero."""


def need_env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        raise BenchError(f"{name} is not set: run this bench through 'signoff sim' or 'signoff run'")
    return v


def corner():
    """The corner of this run, as signoff gives it."""
    c = {
        "name": need_env("SIGNOFF_CORNER"),
        "process": need_env("SIGNOFF_PROCESS"),
        "vdd": float(need_env("SIGNOFF_VDD")),
        "temp": float(need_env("SIGNOFF_TEMP")),
        "coil_q": float(need_env("SIGNOFF_COIL_Q")),
        "coil_lscale": float(need_env("SIGNOFF_COIL_LSCALE")),
        "header": need_env("SIGNOFF_HEADER"),
        "netlist": need_env("SIGNOFF_NETLIST"),
        "dir": need_env("SIGNOFF_DIR"),
    }
    for k in ("header", "netlist"):
        if not os.path.isfile(c[k]):
            raise BenchError(f"{k} file {c[k]} is missing")
    return c


def workdir(c, sub):
    """A fresh run folder below this run's SIGNOFF_DIR, with the kit's .spiceinit beside the deck."""
    d = os.path.join(c["dir"], sub)
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    if not os.path.isfile(SPICEINIT):
        raise BenchError(f"the kit's .spiceinit is missing at {SPICEINIT}")
    shutil.copy(SPICEINIT, os.path.join(d, ".spiceinit"))
    return d


def includes(c, *spice):
    """Deck lines that load this corner's models and cells, and the hand-written levels above."""
    lines = [f".include {c['header']}", f".include {c['netlist']}"]
    for s in spice:
        p = os.path.join(ROOT, "spice", s)
        if not os.path.isfile(p):
            raise BenchError(f"spice/{s} is missing")
        lines.append(f".include {p}")
    return "\n".join(lines) + "\n"


_ERR = re.compile(r"(^Error|error:|Simulation interrupted|IS MISSING|no simulations run|"
                  r"Unable to find definition|timestep too small|could not find a valid modelname|"
                  r"doAnalyses: TRAN: Timestep)", re.I | re.M)


def ngspice(deck, cwd, name="deck.sp", ok_errors=()):
    """Run one ngspice deck in batch mode in cwd; return its output. Any error fails the bench."""
    path = os.path.join(cwd, name)
    with open(path, "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    p = subprocess.run(["ngspice", "-b", name], cwd=cwd, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = p.stdout
    with open(path + ".log", "w") as f:
        f.write(out)
    bad = [m.group(0) for m in _ERR.finditer(out)
           if not any(e in out[max(0, m.start() - 200):m.end() + 200] for e in ok_errors)]
    if p.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {path} (exit {p.returncode}): {bad[:3]}; see {path}.log")
    return out


_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)


def figures(text):
    """'name = number' lines of an ngspice output, as floats (the last value of each name wins)."""
    out = {}
    for m in _FIG.finditer(text):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out


def need(figs, name, where):
    """A figure a measurement must have given; a missing one fails the bench."""
    if name not in figs:
        raise BenchError(f"{where}: no value for {name}")
    return figs[name]


def jobs():
    """Parallel ngspice runs a bench may start: BENCH_JOBS, else 2 (signoff runs corners at once;
    make check sets 1, so that the processes do not outnumber the cores signoff counts)."""
    return max(1, int(os.environ.get("BENCH_JOBS", "2")))


def parallel(fn, items, n=None):
    """Map fn over items with n worker threads (each runs one single-threaded ngspice)."""
    with ThreadPoolExecutor(max_workers=n or jobs()) as ex:
        return list(ex.map(fn, items))


def emit(figs):
    """Print figures as signoff reads them: 'name = number'."""
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    sys.stdout.flush()


def sub_one_line(text, cell, rx, repl, what):
    """The netlist text with the one line of subcircuit `cell` that the compiled regex rx matches
    replaced by repl (a string or a function of the match, as re.sub takes).  A cell missing, or
    other than one such line, raises BenchError naming `what`."""
    m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"{cell} is not in this run's netlist")
    hits = rx.findall(m.group(0))
    if len(hits) != 1:
        raise BenchError(f"{cell}: {len(hits)} lines {what}, not one")
    return text[:m.start()] + rx.sub(repl, m.group(0)) + text[m.end():]
