# One Liberty corner a session: with two loaded, generated-clock latency mixes the corners and
# OpenSTA reports misses that neither corner has.
set corner $::env(TIMING_CORNER)
set results $::env(RESULTS_DIR)
set out $::env(TIMING_DIR)
file mkdir $out

read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(TIMING_LIB)
read_db $results/5_route.odb
read_sdc $results/5_route.sdc
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/tx_logic.spef
read_spef $out/tx_logic.spef

# REPORTS
set unit_args {-digits 3}
puts "corner $corner"
report_checks -path_delay max -format full_clock_expanded -group_path_count 1 {*}$unit_args > $out/setup.rpt
report_checks -path_delay min -format full_clock_expanded -group_path_count 1 {*}$unit_args > $out/hold.rpt
report_checks -path_delay max -slack_max 0 -group_path_count 100000 -endpoint_path_count 1 -format end {*}$unit_args > $out/setup_failing.rpt
report_checks -path_delay min -slack_max 0 -group_path_count 100000 -endpoint_path_count 1 -format end {*}$unit_args > $out/hold_failing.rpt
report_checks -path_delay max -to [get_ports {d[*]}] -group_path_count 100 -endpoint_path_count 1 -format end {*}$unit_args > $out/d_max.rpt
report_checks -path_delay min -to [get_ports {d[*]}] -group_path_count 100 -endpoint_path_count 1 -format end {*}$unit_args > $out/d_min.rpt
report_checks -path_delay max -to [get_ports cmp_clk] -format full_clock_expanded {*}$unit_args > $out/cmp_clk.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
check_setup -verbose > $out/check_setup.rpt
# A clean check writes nothing, so the report ends on a line that an empty file lacks.
set report [open $out/check_setup.rpt a]
puts $report "end of check_setup"
close $report
report_tns > $out/tns.rpt

# CELL COUNT
# Fill, decap and antenna cells carry no logic and are left out.
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if { ![$master isFiller] && ![string match sg13g2_decap_* [$master getName]] && ![string match sg13g2_antenna* [$master getName]] } {
    incr cells
  }
}
set report [open $out/counts.rpt w]
puts $report "cells = $cells"
puts $report "flops = [llength [all_registers -edge_triggered]]"
close $report
