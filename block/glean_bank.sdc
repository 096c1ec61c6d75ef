current_design glean_bank

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

set_input_delay 1.5 -clock clk [get_ports {din_hv* rst_n load}]
set_output_delay 1.0 -clock clk [get_ports dout_hv*]

# the 3.3 V inputs are driven from the other domain, so they get a transition rather than a kit driver
set_input_transition 0.5 [get_ports din_hv*]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n load}]
set_load 0.010 [get_ports dout_hv*]
