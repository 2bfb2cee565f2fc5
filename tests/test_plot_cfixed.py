"""The Cfixed sweep's collector (tb/plot_cfixed.py) on run folders it writes itself: the rows and
the bench's CPU-minutes read back, and a failed part, a missing point, a garbled value, a missing
CPU line or a missing folder each failing."""
import csv
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import cfixed_sweep as cs  # noqa: E402
import plot_cfixed as pc  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import raises, close  # noqa: E402


def make_run(root, corner, values, log="cpu_minutes = 12.5\n", garble=None):
    d = os.path.join(root, corner, "cfixed_sweep")
    os.makedirs(d)
    with open(os.path.join(root, corner, "command.log"), "w") as fh:
        fh.write(log)
    with open(os.path.join(d, "sweep.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(cs.FIELDS)
        for i, v in enumerate(values):
            row = [corner if k == "corner" else (v if k == "cfixed_pf" else -110.0 - i) for k in cs.FIELDS]
            if garble is not None and i == garble:
                row[cs.FIELDS.index("pn_1mhz_dbc")] = "nan?"
            w.writerow(row)


def case_rows_and_cpu_read_back():
    with tempfile.TemporaryDirectory() as t:
        make_run(t, "typ", [0.0, 0.1, 0.2])
        rows, cpu = pc.read_corner(t, "typ", [0.0, 0.1, 0.2])
        close(cpu, 12.5, 1e-12, "cpu_minutes")
        assert [r["cfixed_pf"] for r in rows] == [0.0, 0.1, 0.2]
        close(rows[2]["pn_1mhz_dbc"], -112.0, 1e-12, "third row's phase noise")
        assert rows[0]["corner"] == "typ"


def case_incomplete_runs_fail():
    with tempfile.TemporaryDirectory() as t:
        make_run(t, "typ", [0.0, 0.1])
        raises(SystemExit, pc.read_corner, t, "typ", [0.0, 0.1, 0.2])      # a point missing
        raises(SystemExit, pc.read_corner, t, "slow", [0.0, 0.1])          # no folder
    with tempfile.TemporaryDirectory() as t:
        make_run(t, "typ", [0.0, 0.1], log="blocks: failed parts: cfixed_sweep\ncpu_minutes = 3\n")
        raises(SystemExit, pc.read_corner, t, "typ", [0.0, 0.1])
    with tempfile.TemporaryDirectory() as t:
        make_run(t, "typ", [0.0, 0.1], log="no cpu line\n")
        raises(SystemExit, pc.read_corner, t, "typ", [0.0, 0.1])
    with tempfile.TemporaryDirectory() as t:
        make_run(t, "typ", [0.0, 0.1], garble=1)
        raises(SystemExit, pc.read_corner, t, "typ", [0.0, 0.1])
