virta converter, 64-sample coherent record at 29/64 of fs

.include ../spice/encoder.sp
.include ../spice/comparator_array.sp
.include ../spice/flash_adc.sp

.param fs=50e6 period={1/fs} fin={29/64*fs}
.param amplitude={0.3*pwr(10, -0.5/20)}
.param first_sample={3*period + 10.05n}
.param phase={360*(0.1/(2*3.14159265358979) - fin*first_sample)}
.param stop={68*period + 12n}

* supplies and references
* the reference comes from a decoupled board buffer, so 1 ohm stands for its output
vdd vdd 0 {vdd}
vrefp refp_source 0 0.3
rrefp refp_source refp 1
vrefn refn_source 0 0
rrefn refn_source refn 1
ibias ibias 0 10u

* input through 50 ohm
vinp inp_source 0 sin(0.15 {amplitude/2} {fin} 0 0 {phase})
vinn inn_source 0 sin(0.15 {-amplitude/2} {fin} 0 0 {phase})
rinp inp_source inp 50
rinn inn_source inn 50

* clocks through 50 ohm with 100 ps edges
* CLK starts high, since the operating point failed at slow with the hold nodes floating
vclk clk_source 0 pulse({vdd} 0 10n 100p 100p 9.9n {period})
vwake wake_source 0 pulse(0 {vdd} 6n 100p 100p 9.9n {period})
vlatch latch_source 0 pulse(0 {vdd} 13n 100p 100p 4.9n {period})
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

.save v(xadc.holdp) v(xadc.holdn) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd) i(vrefp)
* trapezoidal steps and a relative tolerance of 1e-3 cut the run by half against gear at 1e-4,
* and 1 ns of largest step lets the quiet part of each period go fast
.options method=trap reltol=1e-3
.tran 1n {stop}
.meas tran supply_current avg i(vdd) from=60n to=1340n
.meas tran reference_current avg i(vrefp) from=60n to=1340n

.control
run
wrdata converter.dat v(xadc.holdp) v(xadc.holdn) v(code0) v(code1) v(code2) v(code3) v(code4)
* batch mode runs the .tran card again after the control block unless it quits here
quit
.endc
.end
