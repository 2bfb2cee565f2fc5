#!/usr/bin/env bash
# quick_sta: pll_ctrl synthesised and timed at the kit's slow library (not the routed flow).
#
#   bash flow/quick_sta.sh [RTL_DIR]      (default rtl/; writes build/quick_sta/)
#
# Yosys (read_slang) maps pll_ctrl onto sg13g2_stdcell at slow (1.08 V, 125 C); OpenSTA times
# it with ideal clocks and no wires: REF 125 MHz, the logic on its fall (positive-edge flops
# behind a clock inverter), a 5 % derate, `early` 518 ps after REF rise (the detector at slow),
# the fine and coarse lines, div_rst and clk_en against REF rise. Outside CI; one thread.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
RTL=$(cd "${1:-$ROOT/rtl}" && pwd)
OUT=$ROOT/build/quick_sta
LIB=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
mkdir -p "$OUT"
FILES=""
for f in pi_filter therm_dec regs sync2 sync2_pos band_counter band_search lock_det seq pll_ctrl; do
    FILES="$FILES $RTL/$f.sv"
done
for f in "$RTL"/*.sv; do                      # a module added beside them
    case " $FILES " in *" $f "*) ;; *) FILES="$FILES $f" ;; esac
done

printf "set_driving_cell sg13g2_buf_4\nset_load 6.0\n" > "$OUT/abc.constr"
cat > "$OUT/synth.ys" <<YS
read_slang $FILES
hierarchy -top pll_ctrl
synth -top pll_ctrl -flatten
rename -wire -suffix _reg t:*DFF*
dfflibmap -liberty $LIB -dont_use sg13g2_dfrbp_2 -dont_use sg13g2_sdf*
abc -script ${FLOW_HOME:-/opt/orfs/flow}/scripts/abc_speed.script -D 4000 -constr $OUT/abc.constr -liberty $LIB -dont_use sg13g2_dfrbp_2 -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
stat -liberty $LIB
write_verilog -noattr $OUT/pll_ctrl.v
YS
yosys -q -l "$OUT/yosys.log" -s "$OUT/synth.ys" >/dev/null

cat > "$OUT/sta.tcl" <<TCL
read_liberty $LIB
read_verilog $OUT/pll_ctrl.v
link_design pll_ctrl
create_clock -name ref -period 8.0 -waveform {0 4} [get_ports ref_clk]
create_clock -name cnt -period 1.0 [get_ports cnt_clk]
set_clock_groups -asynchronous -group ref -group cnt
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_input_transition 0.10 [all_inputs]
set_load 0.02 [all_outputs]
set_input_delay 0.518 -clock ref [get_ports early]
set_input_delay 0.0 -clock ref -clock_fall [get_ports {rst_n reg_we reg_addr* reg_wdata*}]
set_output_delay 0.0 -clock ref [get_ports {fine* coarse* div_rst clk_en}]
puts "== worst setup paths"
report_checks -path_delay max -group_path_count 3 -fields {fanout} -digits 3
puts "== fine and coarse lines (against REF rise)"
report_checks -path_delay max -to [get_ports {fine* coarse*}] -digits 3
puts "== band_search (its REF-fall flops)"
report_checks -path_delay max -to [get_pins -hierarchical u_bs.*/D] -digits 3
puts "== from early"
report_checks -path_delay max -from [get_ports early] -digits 3
puts "== hold"
report_checks -path_delay min -digits 3
puts "== summary"
report_wns -digits 3
report_tns -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
TCL
sta -no_splash -exit "$OUT/sta.tcl" > "$OUT/sta.log" 2>&1
grep -A3 "Chip area" "$OUT/yosys.log" | head -2 || true
grep -E "^(wns|tns|worst slack)" "$OUT/sta.log"
echo "log: build/quick_sta/sta.log"
