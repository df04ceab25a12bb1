# Front end constraints

current_design dac_frontend

# clock at the CLK pin
create_clock -name clk -period 10.0 [get_ports clk]
set_input_transition 0.10 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# data and reset change 1 ns after the rising edge
set inputs [get_ports {d[*] rst_n}]
set_input_delay -clock clk -max 1.2 $inputs
set_input_delay -clock clk -min 0.9 $inputs
set_input_transition 0.15 $inputs

# rst_n is asynchronous
# Only the paths into the synchroniser's reset pins are cut. The register's reset from the
# synchroniser keeps its recovery and removal checks.
set_false_path -from [get_ports rst_n] -to [get_pins reset_sync*/RESET_B]

# latches take q on the falling edge
set outputs [get_ports {q[*]}]
set_output_delay -clock clk -clock_fall -max 2.0 $outputs

# keep q still while both latch stages are open after the rising edge
# Window end 0.153 ns at ff_cold (benches/clock_window.sp) plus at least 0.10 ns.
set_output_delay -clock clk -min -0.26 -add_delay $outputs

# latch inputs and their wires, up to four latches on one bit
set_load 0.02 $outputs
