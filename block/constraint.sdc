# avstore_block timing
set clock_period 2.0
create_clock -name clk -period $clock_period [get_ports clk]
set_input_delay 0.2 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.2 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# the C-element pipeline hands off without the clock
set handshake_in [get_ports -quiet {req_in_* ack_in_*}]
set handshake_out [get_ports -quiet {req_out_* ack_out_*}]
if {[llength $handshake_in]} {
  set_false_path -from $handshake_in
}
if {[llength $handshake_out]} {
  set_false_path -to $handshake_out
}
