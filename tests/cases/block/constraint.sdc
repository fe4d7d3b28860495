# The flow's SDC of the test block: only the kit counter is timed. The
# phases are clocked power, not clocks, for the flow (views/nrerl.mk keeps
# them out of buffering and clock-tree synthesis); sign-off STA makes them
# clocks (views/nrerl_signoff.sdc, signoff.sdc). Numbers: template.mk.
create_clock -name clk -period $::env(NRERL_CLOCK_PERIOD_NS) [get_ports clk]
set_input_delay $::env(NRERL_IO_DELAY_NS) -clock clk [get_ports rst_n]
set_output_delay $::env(NRERL_IO_DELAY_NS) -clock clk [get_ports count*]
