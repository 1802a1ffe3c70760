.include ../spice/encoder.sp
.include ../spice/comparator_array.sp
.include ../spice/flash_adc.sp

* supplies and references
* the reference comes from a decoupled board buffer, so 1 ohm stands for its output
vdd vdd 0 {vdd}
vrefp refp_source 0 0.3
rrefp refp_source refp 1
vrefn refn_source 0 0
rrefn refn_source refn 1
ibias ibias 0 10u

* clocks through 50 ohm with 100 ps edges
* CLK starts high, since the operating point failed at slow with the hold nodes floating
vclk clk_source 0 pulse({vdd} 0 10n 100p 100p 9.9n {period})
* WAKE rises at 8 ns, 5.5 ns before LATCH at its default of 13.5 ns, and falls 3 ns after LATCH rises
.param latch_at=13.5n
vwake wake_source 0 pulse(0 {vdd} 8n 100p 100p {latch_at-5.1n} {period})
vlatch latch_source 0 pulse(0 {vdd} {latch_at} 100p 100p 3.9n {period})
vreset reset_source 0 pwl(0 0 15n 0 15.1n {vdd})
rclk clk_source clk 50
rwake wake_source wake 50
rlatch latch_source latch 50
rreset reset_source rst_n 50

* converter with every trim code at 8
* code 8 corrects by one step, so every threshold sits 1 mV low, which is 0.05 LSB
xadc vdd 0 inp inn refp refn ibias clk wake latch rst_n
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ 0 0 0 vdd
+ code0 code1 code2 code3 code4 flash_adc
