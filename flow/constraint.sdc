current_design rail_ctrl

set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# en_req is asynchronous: only the synchroniser's first flop sees it.
set_false_path -from [get_ports en_req]

set_input_delay $io_delay -clock clk [get_ports {rst_n trim_d[*] trim_we trim_lock}]
set_output_delay $io_delay -clock clk [get_ports {ldo_en trim_q[*] ready}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
