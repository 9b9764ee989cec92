read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design rail_ctrl
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5 % DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# FIGURES
puts "library = $::env(LIBERTY)"
foreach pin [concat [all_registers -data_pins] [all_registers -async_pins] [all_outputs]] {
  if {[llength [find_timing_paths -to $pin -path_delay max]] == 0} {
    puts "unconstrained_pin = [get_full_name $pin]"
  }
}
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
