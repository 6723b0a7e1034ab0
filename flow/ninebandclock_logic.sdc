# Constraints of the control logic (ninebandclock_logic) for the stock flow on ASAP7.
# Units are the kit's Liberty units: ps and fF.

current_design ninebandclock_logic

# Reference: 250 MHz.
create_clock -name ref -period 4000 [get_ports ref_clk]
# Divided clock at the top of the counter's range: 5.5 GHz into the divide-by-M counter at M = 10 is 550 MHz
# (1818 ps); 1800 ps is rounded down, to the safe side.
create_clock -name div -period 1800 [get_ports div]

# reference jitter and the tree's spread beyond what the timer sees
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_clock_transition 20 [all_clocks]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register port and the lines to the analog core are synchronous to the reference. The host's registers,
# on the same reference, launch with at least 40 ps and at most 1600 ps (40 % of the period) of delay, and
# the analog core's code inputs are given the same 40 % for their own settling.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set register_outputs [get_ports {reg_rdata[*] locked alarm}]
set core_outputs [get_ports {band[*] dac[*] m[*] cp_en bias_en hold_low hold_mid hold_high dcc[*] chop
    comparator_en}]

set_input_delay -clock ref -max 1600 $register_inputs
set_input_delay -clock ref -min 40 $register_inputs
set_output_delay -clock ref -max 1600 [concat $register_outputs $core_outputs]
set_output_delay -clock ref -min 0 [concat $register_outputs $core_outputs]

# The comparator outputs (duty_high too) and the reset are asynchronous to the reference and enter through
# two-flop synchronisers (reset: asserted at once, released through two flops). They keep a bound of one
# reference period and no hold check.
set async_inputs [get_ports {above_high below_low duty_high rst_n}]
set_max_delay 4000 -from $async_inputs
set_false_path -hold -from $async_inputs

# The Gray count crosses from div to the falling reference edge, the synchronised reset from ref to the
# counter's clear, and the watchdog's toggle and ref_lost between the two clocks. Each bit is bounded by one
# divided period, so that the bits of one count arrive within a period of each other, and has no hold check.
set_max_delay 1800 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref]
set_max_delay 1800 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks div]
set_false_path -hold -from [get_clocks ref] -to [get_clocks div]

# drive of a small buffer at every input, clocks too; loads of a few gate inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 $register_outputs
set_load 5 $core_outputs
