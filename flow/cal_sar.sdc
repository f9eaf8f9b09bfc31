# ============================================================================
# cal_sar.sdc
# Timing constraints of the calibration logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# 52 MHz. clk_dig comes from a clkbuf_2 beside the clkbuf_4 that clocks the
# calibrator's release and strobe flops, both behind the same clock gate.
# The uncertainty holds the difference of the two buffers.
create_clock -name clk -period 19.231 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]

# Port delays count from the clk port, where the calibrator's flops are
# clocked, and not from the mean arrival at this block's registers.

# ----------------------------------------------------------------------------
# Comparator decision
# ----------------------------------------------------------------------------
# cmp comes from the comparator's set-reset latch, which the strobe flop
# fires on the same clock. The strobe flop's clock to Q is 0.21 ns at the
# fast corner and 0.77 ns at the slow one, and the StrongARM and latch add
# up to 2 ns. A late decision near the threshold still has the rest of the
# period, since the search reads cmp one edge after the strobe.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports cmp]
set_input_delay -clock clk -max 3.0  [get_ports cmp]
set_input_delay -clock clk -min 0.25 [get_ports cmp]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# rst_n is asynchronous and only clears the two synchroniser stages, whose
# release is timed as a normal path. Assertion keeps a bound of a quarter
# period from the pin, and has no hold check.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports rst_n]
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Replica flops
# ----------------------------------------------------------------------------
# charge and strobe_en go to the D pins of two dfxbp_1 on the same clock:
# setup 0.45 ns at the slow corner plus wire, and a hold check against a
# capture clock up to 0.2 ns late.
set_output_delay -clock clk -max 0.8  [get_ports {charge strobe_en}]
set_output_delay -clock clk -min -0.2 [get_ports {charge strobe_en}]
set_load 0.01 [get_ports {charge strobe_en}]

# ----------------------------------------------------------------------------
# Code lines and done
# ----------------------------------------------------------------------------
# Each code line drives an inv_4 pair into the banks and the replica, and
# must settle before the next release, two edges later; one period with
# 2 ns for the drivers is kept. done passes an inv_1 to the clock gate's
# latch, whose clock leads clk_dig by the gate and the clkbuf_2.
set_output_delay -clock clk -max 2.0 [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]
set_output_delay -clock clk -max 1.5 [get_ports done]
set_output_delay -clock clk -min 0.0 [get_ports done]
set_load 0.02 [get_ports {code[*]}]
set_load 0.01 [get_ports done]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
