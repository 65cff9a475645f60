set results $::env(FLOW_RESULTS)
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

# one extraction serves both corners
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $::env(HAWDOR_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

check_setup -verbose
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
  puts "corner $corner"
  puts "worst slack max [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "worst slack min [format %.4f [sta::worst_slack -corner $corner -min]]"
}

# stop path through the selector
puts "stop path"
report_checks -corner slow -path_delay max -from [get_ports {full1 full2}] -to [get_ports {fw en_n en_p}] \
  -format full -digits 3

check_antennas -verbose
