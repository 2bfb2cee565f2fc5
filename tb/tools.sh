#!/usr/bin/env bash
# The tools the project needs; a missing one fails (never a silent skip).
set -u
ok=1
for t in ngspice xschem magic iverilog vvp verilator signoff python3 make; do
  if command -v "$t" >/dev/null 2>&1; then echo "tool $t: $(command -v "$t")"
  else echo "tool $t: MISSING"; ok=0; fi
done
[ -f /usr/local/lib/ngspice/ivlng.vpi ] || [ -n "$(find / -name ivlng.vpi -path '*ngspice*' 2>/dev/null | head -1)" ] \
  || { echo "ngspice's ivlng.vpi (d_cosim with Icarus): MISSING"; ok=0; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice" ] || { echo "kit ihp-sg13g2: MISSING"; ok=0; }
python3 -c 'import numpy' || { echo "python3 numpy: MISSING"; ok=0; }
# the layout's resistor fix (layout/gdsfix.py, make layout) reads the GDS with KLayout's Python
"${PYTHON_EXE:-python3}" -c 'import klayout.db' || { echo "KLayout's Python module (klayout.db): MISSING"; ok=0; }
[ $ok -eq 1 ]
