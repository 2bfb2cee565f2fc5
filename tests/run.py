#!/usr/bin/env python3
"""Runner of the tests of the project's own measurements.

    python3 tests/run.py [tests/test_TOPIC.py ...]

Finds tests/test_*.py (or runs the files given), imports each afresh in a child process of its own
(so no module state passes between files), and calls every function named case_*() in it, in
sorted order of name; a case passes when it returns, and fails when it raises anything.  A case
listed in tests/known_misses.txt that fails is a listed miss: reported, counted as neither passed
nor failed.  A listed case that passes is reported with a request to take it off the list.
The last line is exactly "N passed, N failed", the line before it "listed misses: N".
Exit status 1 on an unlisted failure, a file that cannot be imported or has no case, a malformed
list, or when no case ran.

tests/known_misses.txt: one case a line, "test_file.py::case_name  reason of three words or more";
blank lines and lines starting with # are ignored.
"""
import importlib.util
import inspect
import json
import os
import re
import subprocess
import sys
import tempfile
import time
import traceback

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
MISSES = os.path.join(HERE, "known_misses.txt")
_LINE = re.compile(r"^(test_[A-Za-z0-9_]+\.py)::(case_[A-Za-z0-9_]+)\s+(\S.*\S)\s*$")


def read_misses(path=MISSES):
    """{"file::case": reason} from the list; a malformed line or a short reason raises ValueError."""
    out = {}
    if not os.path.isfile(path):
        return out
    for n, raw in enumerate(open(path), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        m = _LINE.match(line)
        if not m:
            raise ValueError(f"{path}:{n}: not 'test_file.py::case_name  reason': {line!r}")
        key, reason = f"{m.group(1)}::{m.group(2)}", m.group(3)
        if len(reason.split()) < 3:
            raise ValueError(f"{path}:{n}: the reason of {key} needs three words or more")
        if key in out:
            raise ValueError(f"{path}:{n}: {key} listed twice")
        out[key] = reason
    return out


def child(path, out):
    """In a fresh process: import one test file, run its cases, write one JSON line a case."""
    sys.path.insert(0, HERE)
    os.chdir(ROOT)
    base = os.path.basename(path)
    res = []
    try:
        spec = importlib.util.spec_from_file_location(base[:-3], path)
        mod = importlib.util.module_from_spec(spec)
        sys.modules[base[:-3]] = mod
        spec.loader.exec_module(mod)
    except BaseException:  # an import that fails is a failure of the whole file
        res.append(dict(case="<import>", ok=False, error=traceback.format_exc(limit=4), cpu=0.0))
        mod = None
    if mod is not None:
        names = sorted(n for n, f in vars(mod).items()
                       if n.startswith("case_") and inspect.isfunction(f) and f.__module__ == mod.__name__)
        if not names:
            res.append(dict(case="<no case>", ok=False, error="no function named case_*() in the file", cpu=0.0))
        for n in names:
            f = getattr(mod, n)
            t0 = time.process_time()
            try:
                if any(p.default is p.empty and p.kind in (p.POSITIONAL_ONLY, p.POSITIONAL_OR_KEYWORD)
                       for p in inspect.signature(f).parameters.values()):
                    raise TypeError(f"{n} takes an argument; a case takes none")
                f()
                res.append(dict(case=n, ok=True, error="", cpu=time.process_time() - t0))
            except BaseException:  # any exception, SystemExit included, is a failure of the case
                res.append(dict(case=n, ok=False, error=traceback.format_exc(limit=-3),
                                cpu=time.process_time() - t0))
            print(f"  ran {base}::{n}", flush=True)
    with open(out, "w") as fh:
        for r in res:
            fh.write(json.dumps(r) + "\n")


def main(argv):
    if len(argv) >= 3 and argv[0] == "--child":
        child(argv[1], argv[2])
        return 0
    try:
        misses = read_misses()
    except ValueError as e:
        print(f"tests: {e}")
        print("listed misses: 0")
        print("0 passed, 1 failed")
        return 1
    files = [os.path.abspath(a) for a in argv] if argv else sorted(
        os.path.join(HERE, f) for f in os.listdir(HERE) if re.match(r"^test_.*\.py$", f))
    passed = failed = missed = 0
    unlisted, now_pass, seen = [], [], set()
    cpu0 = os.times()
    for path in files:
        base = os.path.basename(path)
        print(f"--- {base}", flush=True)
        if not os.path.isfile(path):
            print(f"FAIL {base}: no such file")
            failed += 1
            unlisted.append(base)
            continue
        with tempfile.NamedTemporaryFile("r", suffix=".jsonl", delete=False) as tmp:
            out = tmp.name
        try:
            p = subprocess.run([sys.executable, os.path.abspath(__file__), "--child", path, out], cwd=ROOT)
            rows = [json.loads(l) for l in open(out) if l.strip()]
        finally:
            os.remove(out)
        if p.returncode != 0 or not rows:
            print(f"FAIL {base}: its process ended with status {p.returncode} before reporting its cases")
            failed += 1
            unlisted.append(base)
            continue
        for r in rows:
            key = f"{base}::{r['case']}"
            seen.add(key)
            if r["ok"]:
                passed += 1
                print(f"PASS {key}  ({r['cpu']:.2f} CPU-s)")
                if key in misses:
                    now_pass.append(key)
                    print(f"  {key} is listed in tests/known_misses.txt but passes: "
                          f"remove it from the list")
            elif key in misses:
                missed += 1
                print(f"MISS {key}  (listed: {misses[key]})")
                print("    " + r["error"].strip().splitlines()[-1])
            else:
                failed += 1
                unlisted.append(key)
                print(f"FAIL {key}")
                print("\n".join("    " + l for l in r["error"].rstrip().splitlines()))
    ran = {os.path.basename(f) for f in files}
    for key in sorted(misses):
        if key.split("::")[0] in ran and key not in seen:
            print(f"  {key} is listed in tests/known_misses.txt but no such case ran: "
                  f"remove it from the list")
    cpu1 = os.times()
    cpu = (cpu1.children_user - cpu0.children_user) + (cpu1.children_system - cpu0.children_system)
    print(f"tests: {len(files)} files, {cpu / 60:.2f} CPU-minutes")
    if unlisted:
        print("failed: " + ", ".join(unlisted))
    if now_pass:
        print("listed but passing (take them off tests/known_misses.txt): " + ", ".join(now_pass))
    if passed + failed + missed == 0:
        print("tests: no case ran")
    print(f"listed misses: {missed}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or passed + missed == 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
