# ---------------------------------------------------------------------------
# constraint.sdc  -  March controller at the 50 MHz macro clock
# ---------------------------------------------------------------------------

current_design march_ctrl

set clk_period 20.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

# Every register is clocked on the fall at 10 ns. Port delays below count
# from the rise at the clk port, which is where the core sees its clock.
create_clock -name clk -period $clk_period -waveform {0 10} [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# derates of sign-off
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Drive and load
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# q comes from the core's output latch. It is valid at most 5 ns after the
# rise (the access limit) and changes no earlier than 0.2 ns after it (0.24
# ns at ff_hot in the access bench), and is compared at the fall 10 ns after
# the rise.
set_input_delay -clock clk -max 5.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.2 [get_ports {q[*]}]

# start and test_en come from the tester, driven on the rise and settled
# within 4 ns. test_en is also the asynchronous reset. It keeps this delay,
# so that its release is timed by the recovery and removal checks of the
# registers' reset pins at the fall. Its assertion needs no timing.
set_input_delay -clock clk -max 4.0 [get_ports {start test_en}]
set_input_delay -clock clk -min 0.0 [get_ports {start test_en}]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

# ta, twe and td are launched at the fall and must reach the core's input
# latches, which close at the next rise, through the test multiplexer and
# latch set-up (1 ns at the slow corner). The latches need them held 1 ns
# after the rise, with no credit taken for the multiplexer.
set_output_delay -clock clk -max  1.0 [get_ports {ta[*] twe td}]
set_output_delay -clock clk -min -1.0 [get_ports {ta[*] twe td}]

# done and fail go to the tester, which strobes them at the rise with 1 ns
# of set-up and 1 ns of hold.
set_output_delay -clock clk -max  1.0 [get_ports {done fail}]
set_output_delay -clock clk -min -1.0 [get_ports {done fail}]
