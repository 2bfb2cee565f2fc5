#!/usr/bin/env bash
# The logic bench (make check's step and signoff's bench `logic`): tb/rtl/run.py, which prints
# "failures = N" and "N passed, N failed" and exits non-zero on a failure or a compile error.
set -euo pipefail
cd "$(dirname "$0")/../.."
exec python3 tb/rtl/run.py "$@"
