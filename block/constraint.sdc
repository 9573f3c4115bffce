# capture16 constraints

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Synchronous inputs and outputs
set sync_inputs [get_ports {sample scan_en scan_in clear[*]}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $sync_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {scan_out level[*] event[*] irq}]

# Noisy pins and the reset pin are asynchronous; their capture flops and the
# reset synchroniser take them
set_false_path -from [get_ports {pin[*] rst_n}]
