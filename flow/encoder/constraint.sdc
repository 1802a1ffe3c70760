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
# the converter bench measured the latest THERM change 2.07 ns before the CLK rise that registers
# it, at slow (therm_margin_ns, clean-clone CI run of 2026-12-21). THERM therefore arrives 17.93 ns
# after the CLK rise before it, and the registers' setup is judged against that arrival. No decision
# moves THERM before LATCH rises at 13.5 ns.
set_input_delay -max 17.93 -clock clock [get_ports {THERM[*]}]
set_input_delay -min 13.5 -clock clock [get_ports {THERM[*]}]

# reset and code, from and to registers on CLK in the host
set_input_delay -max 4.0 -clock clock [get_ports RST_N]
set_input_delay -min 1.0 -clock clock [get_ports RST_N]

set_output_delay -max 4.0 -clock clock [all_outputs]
set_output_delay -min 0.0 -clock clock [all_outputs]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
