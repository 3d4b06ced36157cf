# band_search: timing constraints for the stock OpenROAD flow (flow/config.mk) and the flow bench.
# Two unrelated clocks (Jinvo - design review of the plan, DR-7). Times in ns, loads in pF (the kit's
# Liberty units).

# clk_ref: 25 MHz from the bench; all search logic.
create_clock -name clk_ref -period 40.0 [get_ports clk_ref]
# div8: the ring divided by eight, up to about 280 MHz at fast; the counter and its synchronisers.
create_clock -name div8 -period 3.0 [get_ports div8]

# The two clocks are asynchronous. That is written as exceptions, not as set_clock_groups
# -asynchronous: OpenSTA ranks clock groups above set_max_delay, so groups would drop the bounds below
# and leave the crossings untimed (tried on this netlist: no path between the clocks was reported).
#
# div8 -> clk_ref: the only paths are the registered Gray count bus (cnt_gray into snap), read while it
# stands still. Bounded to one div8 period with clock latency ignored (other tools' -datapath_only), so
# that the bits' skew stays under one count step: a read that meets a moving counter is off by one
# count, never by a power of two.
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks div8] -to [get_clocks clk_ref]
# clk_ref -> div8: the window enable win into its two-flop synchroniser. Bounded alike: its delay moves
# both edges of the window and keeps its length, and a short wire leaves the first flop its settling
# time.
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div8]
# No hold relation between unrelated clocks.
set_false_path -hold -from [get_clocks div8] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div8]
# rst_n into the div8 reset synchroniser: it asserts asynchronously and is released through two div8
# flops; its timing against div8 means nothing.
set_false_path -from [get_ports rst_n] -to [get_clocks div8]

# Jitter and margin: 0.1 ns of setup and 0.05 ns of hold uncertainty on each clock, on top of the
# derate below.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation at both Liberty corners: 5%, early and late (signoff help closing).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads. clk_ref and the pins come from the outside through a strong buffer; div8 is the
# prescaler's last kit flip-flop. Outputs drive the bank's gate inverters or the controller: 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_ref rst_n en target[*]}]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [get_ports div8]
set_load 0.010 [all_outputs]

# I/O on clk_ref. rst_n, en and target come from a controller registered on clk_ref (en and rst_n are
# synchronised here anyway, target is static during a search): 8 ns (20% of the period) for its
# clock-to-output and wiring at most, 1 ns at least (a flop's clock-to-output). code, done and fail
# go to that controller and, through inverters, to the asynchronous bank: 8 ns of the period for the
# receiver's setup and wiring, 0 ns hold.
set inputs [get_ports {rst_n en target[*]}]
set_input_delay -clock clk_ref -max 8.0 $inputs
set_input_delay -clock clk_ref -min 1.0 $inputs
set_output_delay -clock clk_ref -max 8.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]
