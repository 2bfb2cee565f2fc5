"""Tests of tb/cpu_report.py: step times from GNU time's files and bench times from command logs."""
import os
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import cpu_report  # noqa: E402


def _write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def case_step_minutes_user_plus_system():
    with tempfile.TemporaryDirectory() as d:
        _write(os.path.join(d, "a.txt"), "600.0 60.0\n")            # 11 minutes
        _write(os.path.join(d, "b.txt"), "Command exited with non-zero status 1\n30 0\n")
        m = cpu_report.step_minutes(d)
        assert abs(m["a"] - 11.0) < 1e-9, m
        assert abs(m["b"] - 0.5) < 1e-9, m       # the exit line before the times is passed over


def case_step_minutes_garbled_fails():
    with tempfile.TemporaryDirectory() as d:
        _write(os.path.join(d, "a.txt"), "\n")
        try:
            cpu_report.step_minutes(d)
        except ValueError:
            return
        raise AssertionError("an empty time file was read as a time")


def case_bench_minutes_by_corner():
    with tempfile.TemporaryDirectory() as d:
        _write(os.path.join(d, "pll", "spec", "loop", "slow", "command.log"),
               "lock_cycles = 30\ncpu_minutes = 1.5\ncpu_minutes = 17.25\n")
        _write(os.path.join(d, "pll", "spec", "blocks", "typ", "command.log"), "cpu_minutes = 20\n")
        _write(os.path.join(d, "pll", "spec", "blocks", "fast", "command.log"), "no figure here\n")
        m = cpu_report.bench_minutes(d)
        assert m[("pll", "loop", "slow")] == 17.25, m          # the last value printed wins
        assert m[("pll", "blocks", "typ")] == 20.0, m
        assert ("pll", "blocks", "fast") not in m, m
