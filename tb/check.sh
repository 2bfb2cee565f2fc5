#!/usr/bin/env bash
# The project's tests (make check): each step runs, its result is counted, and the last line
# says "N passed, N failed". A step that can't run (a missing tool or file, a crash) fails.
set -u
cd "$(dirname "$0")/.."
passed=0; failed=0; failures=()
step() {  # step NAME COMMAND...
  local name=$1; shift
  echo "=== $name: $*"
  if "$@"; then passed=$((passed+1)); echo "=== $name: passed"
  else failed=$((failed+1)); failures+=("$name"); echo "=== $name: FAILED"; fi
}
step tools     bash tb/tools.sh
step netlist   make -s netlist
step rtl       bash tb/rtl/run.sh
step behav     python3 tb/behav_loop.py
step signoff   bash -c 'signoff run signoff/pll.toml 2>&1 | tee build/signoff.log; exit ${PIPESTATUS[0]}'
echo "=== signoff/pending (open items, printed by CI)"
cat signoff/pending
[ ${#failures[@]} -eq 0 ] || echo "failed steps: ${failures[*]}"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
