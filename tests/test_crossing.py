"""Measurements of the crossing bench (tb/crossing.py): the header with the other passives, from a
header in signoff's form with its known answer, a header that cannot be crossed failing; and the
margin of 4.0 GHz inside the reach, both signs."""
import os
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import common  # noqa: E402
import crossing  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import raises, close  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "xing", "header_fast.spice")


def _crossed(text, passives):
    d = tempfile.mkdtemp()
    try:
        h = os.path.join(d, "header.spice")
        with open(h, "w") as fh:
            fh.write(text)
        out = crossing.crossed_header({"header": h, "dir": d}, passives)
        return open(out).read()
    finally:
        shutil.rmtree(d)


def case_header_wcs():
    got = _crossed(open(CASE).read(), "wcs").splitlines()
    libs = [l.split()[-1] for l in got if l.startswith(".lib")]
    assert libs == ["mos_ff", "mos_ff", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ff"], libs
    assert ".temp 110" in got and ".param coil_q=10" in got and ".param vdd=1.26" in got, got
    assert not [l for l in got if "passives" in l and l.startswith(".param")], got


def case_header_bcs_from_wcs():
    text = open(CASE).read().replace("_bcs", "_wcs")
    libs = [l.split()[-1] for l in _crossed(text, "bcs").splitlines() if l.startswith(".lib")]
    assert libs[2:5] == ["res_bcs", "cap_bcs", "hbt_bcs"], libs


def case_header_garbled():
    text = open(CASE).read()
    raises(common.BenchError, _crossed, text, "fast")                    # not a passive corner
    raises(common.BenchError, _crossed, text.replace("cornerCAP.lib cap_bcs\n", "cornerCAP.lib cap_bcs\n.lib x/cornerCAP.lib cap_bcs\n"), "wcs")
    raises(common.BenchError, _crossed, "\n".join(l for l in text.splitlines() if "cornerHBT" not in l), "wcs")


def case_margin():
    close(crossing.margin(4.0355e9, 3.7345e9), 35.5e6, 1.0, "the top nearer")
    close(crossing.margin(4.2683e9, 3.9707e9), 29.3e6, 1.0, "the bottom nearer")
    close(crossing.margin(3.9865e9, 3.7385e9), -13.5e6, 1.0, "4.0 GHz above the top: negative")
    close(crossing.margin(4.3e9, 4.05e9), -50e6, 1.0, "4.0 GHz below the bottom: negative")
