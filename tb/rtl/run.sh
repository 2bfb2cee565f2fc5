#!/usr/bin/env bash
# The self-checking RTL bench of pi_filter and therm_dec (through the d_cosim wrapper), Icarus.
# Prints "N passed, N failed" and exits non-zero on a failure or a compile error.
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/rtl
iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array \
  -o build/rtl/tb_logic.vvp rtl/pi_filter.sv rtl/therm_dec.sv rtl/ctrl_cosim.sv tb/rtl/tb_logic.sv \
  2> >(grep -v 'sorry: constant selects' >&2)
vvp -N build/rtl/tb_logic.vvp | tee build/rtl/tb_logic.log
grep -Eq '^[0-9]+ passed, 0 failed$' build/rtl/tb_logic.log
