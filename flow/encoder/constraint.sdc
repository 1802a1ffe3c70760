current_design encoder

# clock
# the platform takes ABC's target period from the line that sets clk_period.
set clk_period 20.0
create_clock -name clock -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clock]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# thermometer
# the gray register takes THERM on the CLK fall after the one that sampled it, so its delays are given
# against the falling edge. The latest THERM change that the converter bench measured at slow came
# 17.93 ns after the period's start (2.07 ns before the CLK rise, clean-clone CI run of 2026-12-21),
# 7.93 ns after the fall before it. No decision moves THERM before LATCH rises at 13.5 ns, 3.5 ns after
# that fall, which bounds the hold check against the fall that takes the previous decision.
set_input_delay -clock_fall -max 7.93 -clock clock [get_ports {THERM[*]}]
set_input_delay -clock_fall -min 3.5 -clock clock [get_ports {THERM[*]}]

# reset and code, from and to registers on CLK in the host
set_input_delay -max 4.0 -clock clock [get_ports RST_N]
set_input_delay -min 1.0 -clock clock [get_ports RST_N]

set_output_delay -max 4.0 -clock clock [all_outputs]
set_output_delay -min 0.0 -clock clock [all_outputs]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
