# ==============================================================================
# constraint.sdc  Decimator clock and port budgets
# ==============================================================================
current_design gibis_decimator

set period 151.5
create_clock -name dclk -period $period [get_ports dclk]
set_clock_transition 0.8 [get_clocks dclk]

set_input_transition 0.8 [all_inputs]
set_load 0.01 [all_outputs]

# The comparator's bit latch settles inside the non-overlap gap and dclk rises
# a few ns later inside phi2d, so decision has only the last 4.5 ns of the
# period. The transistor run that recorded the bit stream (tt, gibis_int1
# extracted) gave 5.08 ns at the closest edge. The bit then holds for more
# than half a period after the edge.
set_input_delay -max [expr {$period - 4.5}] -clock dclk [get_ports decision]
set_input_delay -min [expr {0.4 * $period}] -clock dclk [get_ports decision]

# rst_n rises with clk, about half a period after a dclk edge
set_input_delay -max [expr {0.6 * $period}] -clock dclk [get_ports rst_n]
set_input_delay -min [expr {0.4 * $period}] -clock dclk [get_ports rst_n]

# intrst must settle before the next phi1, which starts near half a period
set_output_delay -max [expr {0.55 * $period}] -clock dclk [all_outputs]
set_output_delay -min 0 -clock dclk [all_outputs]

# The rise of rst_n changes no output, because reset_pending holds intrst high
# and result_ready holds valid low until the first dclk edge. Its fall is an
# asynchronous reset, so the path through the output gates is not timed.
set_false_path -from [get_ports rst_n] -to [all_outputs]
