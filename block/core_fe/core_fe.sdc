# ---------------------------------------------------------------------------
# core_fe.sdc : line clock and port budgets of the core block
# ---------------------------------------------------------------------------
# The line is timed against a virtual sampling clock. START enters 0.5 ns
# after its edge, and every tap must settle 0.5 ns before the next one.
create_clock -name line_clk -period 4.0

set_input_delay      0.5   -clock line_clk [get_ports start]
set_output_delay     0.5   -clock line_clk [all_outputs]
set_input_transition 0.1   [get_ports start]
set_load             0.005 [all_outputs]
