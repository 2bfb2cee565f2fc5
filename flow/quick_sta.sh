#!/usr/bin/env bash
# quick_sta: pll_ctrl synthesised, placed roughly and timed at the kit's slow library.
#
#   bash flow/quick_sta.sh [RTL_DIR]      (default rtl/; writes build/quick_sta/)
#
# Not the routed flow (no clock tree, no routing, no detailed placement), only a quick check:
# Yosys (read_slang; the flow's abc_speed script) maps pll_ctrl onto sg13g2_stdcell at slow
# (1.08 V, 125 C); OpenROAD places it at 40 % and buffers it for fanout 16, slew and
# capacitance (repair_design) and sizes and buffers it for setup (repair_timing), with
# wires estimated from the placement; OpenSTA times it with
# ideal clocks: REF 125 MHz, the logic on its fall (positive-edge flops behind a clock
# inverter), a 5 % derate, `early` 518 ps after REF rise (the detector at slow), the fine and
# coarse lines, div_rst and clk_en against REF rise (half a cycle). Outside CI; one thread.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
RTL=$(cd "${1:-$ROOT/rtl}" && pwd)
OUT=$ROOT/build/quick_sta
FLOW=${FLOW_HOME:-/opt/orfs/flow}
PLAT=$FLOW/platforms/ihp-sg13g2
LIB=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
DONT="-dont_use sg13g2_dfrbp_2 -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold"
mkdir -p "$OUT"
FILES=""
for f in pi_filter therm_dec regs sync2 sync2_pos band_counter band_search lock_det seq pll_ctrl; do
    FILES="$FILES $RTL/$f.sv"
done

# ---- synthesis (ABC aims at 4 ns, the half-cycle paths' budget)
printf "set_driving_cell sg13g2_buf_4\nset_load 6.0\n" > "$OUT/abc.constr"
cat > "$OUT/synth.ys" <<YS
read_slang $FILES
hierarchy -top pll_ctrl
synth -top pll_ctrl -flatten
rename -wire -suffix _reg t:*DFF*
dfflibmap -liberty $LIB $DONT
abc -script $FLOW/scripts/abc_speed.script -D 4000 -constr $OUT/abc.constr -liberty $LIB $DONT
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $LIB
write_verilog -noattr $OUT/pll_ctrl.v
YS
yosys -q -l "$OUT/yosys.log" -s "$OUT/synth.ys" >/dev/null

# ---- constraints
cat > "$OUT/pll_ctrl.sdc" <<SDC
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
SDC

# ---- rough placement, buffering and sizing (the flow's repair steps), estimated wires
cat > "$OUT/place.tcl" <<TCL
read_lef $PLAT/lef/sg13g2_tech.lef
read_lef $PLAT/lef/sg13g2_stdcell.lef
read_liberty $LIB
read_verilog $OUT/pll_ctrl.v
link_design pll_ctrl
read_sdc $OUT/pll_ctrl.sdc
initialize_floorplan -utilization 40 -aspect_ratio 1 -core_space 10 -site CoreSite
source $PLAT/make_tracks.tcl
# the fine and coarse lines leave on the side that faces the DCO, the rest on the others
set lines {}
foreach p [get_ports {fine* coarse*}] { lappend lines [get_full_name \$p] }
set_io_pin_constraint -pin_names \$lines -region bottom:*
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_io -density 0.6
source $PLAT/setRC.tcl
estimate_parasitics -placement
set_max_fanout 16 [current_design]
repair_design
repair_timing -setup -setup_margin 0 -skip_pin_swap -skip_gate_cloning
estimate_parasitics -placement
write_verilog $OUT/pll_ctrl_rd.v
estimate_parasitics -placement -spef_file $OUT/pll_ctrl_rd.spef
TCL
openroad -no_splash -threads 1 -exit "$OUT/place.tcl" > "$OUT/place.log" 2>&1

# ---- timing
cat > "$OUT/sta.tcl" <<TCL
read_liberty $LIB
read_verilog $OUT/pll_ctrl_rd.v
link_design pll_ctrl
read_spef $OUT/pll_ctrl_rd.spef
read_sdc $OUT/pll_ctrl.sdc
puts "== worst setup paths, each group"
report_checks -path_delay max -group_path_count 2 -fields {fanout} -digits 3
puts "== fine and coarse lines (against REF rise)"
report_checks -path_delay max -to [get_ports {fine* coarse*}] -fields {fanout} -digits 3
puts "== into band_search's flops"
report_checks -path_delay max -to [get_pins -hierarchical u_bs.*/D] -fields {fanout} -digits 3
puts "== into pi_filter's flops"
report_checks -path_delay max -to [get_pins -hierarchical u_pi.*/D] -fields {fanout} -digits 3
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
grep -m1 "Chip area" "$OUT/yosys.log" || true
awk '/^== /{sec=$0; n=0} /slack \(/{if (n++ == 0 && sec != "== worst setup paths, each group") print sec ": " $1}' "$OUT/sta.log"
grep -E "^(wns|tns|worst slack)" "$OUT/sta.log"
echo "log: build/quick_sta/sta.log"
