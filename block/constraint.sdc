current_design divider_block

set clk_period 1.0
set clk_port [get_ports clk]

create_clock -name clk -period $clk_period $clk_port

# each divider halves the frequency of the one before it
create_generated_clock -name clk_div2 -source $clk_port -divide_by 2 [get_pins u_rzv/Q]
create_generated_clock -name clk_div4 -source [get_pins u_rzv/Q] -divide_by 2 [get_pins u_tspc_div/Q]

set div4_period [expr 4 * $clk_period]
set_input_delay [expr 0.2 * $div4_period] -clock clk_div4 [get_ports rst_n]
set_output_delay [expr 0.2 * $div4_period] -clock clk_div4 [get_ports {count[*] sample}]
set_output_delay [expr 0.2 * $clk_period] -clock clk_div2 [get_ports {div2_b div4}]
