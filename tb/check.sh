#!/usr/bin/env bash
# The project's tests (make check): each step runs, its result is counted, and the last line
# says "N passed, N failed". A step that can't run (a missing tool or file, a crash) fails.
set -u
cd "$(dirname "$0")/.."
passed=0; failed=0; failures=()
mkdir -p build/cpu
rm -f build/cpu/*.txt
# each step's CPU time (user + system, its children included) from GNU time, in build/cpu/NAME.txt
step() {  # step NAME COMMAND...
  local name=$1; shift
  echo "=== $name: $*"
  if /usr/bin/time -f "%U %S" -o "build/cpu/$name.txt" "$@"; then passed=$((passed+1)); echo "=== $name: passed"
  else failed=$((failed+1)); failures+=("$name"); echo "=== $name: FAILED"; fi
  echo "=== $name: $(tail -n 1 "build/cpu/$name.txt" | awk '{printf "%.1f", ($1 + $2) / 60}') CPU-minutes"
}
step tools     bash tb/tools.sh
step netlist   make -s netlist
# the drawn DCO core: layout, LVS and extraction (C only), merged and named; its device and node
# counts printed. Every bench on signoff/pll.toml and signoff/dco_core.toml simulates it.
step extract   make -s extract
# the logic bench (tb/rtl/run.py) runs once, as signoff's bench `logic`; the quick behavioural loop's
# presets and tie sweep (tb/behav_loop.py --tie-only) once, as the own check of the planted fault in
# spice/pll_top.spice: not again here
step tests     python3 tests/run.py
# One ngspice at a time in each command bench: signoff counts a command bench as one core and starts
# as many benches as there are cores, so two ngspice a bench put twice as many processes as cores
# and every deck took more CPU (16 copies of a loop deck on 8 cores: 12.5 % more CPU each than one
# alone; 8 copies: 5 %), the CPU that CI counts against its 200 minutes.
export BENCH_JOBS=1
step signoff   bash -c 'signoff run signoff/pll.toml 2>&1 | tee build/signoff.log; exit ${PIPESTATUS[0]}'
step signoff_dco_core bash -c 'signoff run signoff/dco_core.toml 2>&1 | tee build/signoff_dco_core.log; exit ${PIPESTATUS[0]}'
echo "=== signoff/pending (open items, printed by CI)"
cat signoff/pending
echo "=== CPU-minutes (user + system) of each step and each bench"
python3 tb/cpu_report.py || { failed=$((failed+1)); failures+=("cpu_report"); }
[ ${#failures[@]} -eq 0 ] || echo "failed steps: ${failures[*]}"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
