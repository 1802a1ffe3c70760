virta staircase through every code

.include ../spice/encoder.sp
.include ../spice/comparator_array.sp
.include ../spice/flash_adc.sp

.param period=20n lsb=18.75m
.param stop={37*period + 12n}

* supplies and references
* the reference comes from a decoupled board buffer, so 1 ohm stands for its output
vdd vdd 0 {vdd}
vrefp refp_source 0 0.3
rrefp refp_source refp 1
vrefn refn_source 0 0
rrefn refn_source refn 1
ibias ibias 0 10u

* staircase through 50 ohm
* two settling periods at mid-scale, then one level below code 0, the 32 code centres and one level above code 31
* each level steps 0.5 ns into track with a 100 ps edge
vinp inp_source 0 pwl(0 {0.15 + 0.25*lsb/2}
+ 40.5n {0.15 + (0.25)*lsb/2} 40.6n {0.15 + (-16.5)*lsb/2}
+ 60.5n {0.15 + (-16.5)*lsb/2} 60.6n {0.15 + (-15.5)*lsb/2}
+ 80.5n {0.15 + (-15.5)*lsb/2} 80.6n {0.15 + (-14.5)*lsb/2}
+ 100.5n {0.15 + (-14.5)*lsb/2} 100.6n {0.15 + (-13.5)*lsb/2}
+ 120.5n {0.15 + (-13.5)*lsb/2} 120.6n {0.15 + (-12.5)*lsb/2}
+ 140.5n {0.15 + (-12.5)*lsb/2} 140.6n {0.15 + (-11.5)*lsb/2}
+ 160.5n {0.15 + (-11.5)*lsb/2} 160.6n {0.15 + (-10.5)*lsb/2}
+ 180.5n {0.15 + (-10.5)*lsb/2} 180.6n {0.15 + (-9.5)*lsb/2}
+ 200.5n {0.15 + (-9.5)*lsb/2} 200.6n {0.15 + (-8.5)*lsb/2}
+ 220.5n {0.15 + (-8.5)*lsb/2} 220.6n {0.15 + (-7.5)*lsb/2}
+ 240.5n {0.15 + (-7.5)*lsb/2} 240.6n {0.15 + (-6.5)*lsb/2}
+ 260.5n {0.15 + (-6.5)*lsb/2} 260.6n {0.15 + (-5.5)*lsb/2}
+ 280.5n {0.15 + (-5.5)*lsb/2} 280.6n {0.15 + (-4.5)*lsb/2}
+ 300.5n {0.15 + (-4.5)*lsb/2} 300.6n {0.15 + (-3.5)*lsb/2}
+ 320.5n {0.15 + (-3.5)*lsb/2} 320.6n {0.15 + (-2.5)*lsb/2}
+ 340.5n {0.15 + (-2.5)*lsb/2} 340.6n {0.15 + (-1.5)*lsb/2}
+ 360.5n {0.15 + (-1.5)*lsb/2} 360.6n {0.15 + (-0.5)*lsb/2}
+ 380.5n {0.15 + (-0.5)*lsb/2} 380.6n {0.15 + (0.5)*lsb/2}
+ 400.5n {0.15 + (0.5)*lsb/2} 400.6n {0.15 + (1.5)*lsb/2}
+ 420.5n {0.15 + (1.5)*lsb/2} 420.6n {0.15 + (2.5)*lsb/2}
+ 440.5n {0.15 + (2.5)*lsb/2} 440.6n {0.15 + (3.5)*lsb/2}
+ 460.5n {0.15 + (3.5)*lsb/2} 460.6n {0.15 + (4.5)*lsb/2}
+ 480.5n {0.15 + (4.5)*lsb/2} 480.6n {0.15 + (5.5)*lsb/2}
+ 500.5n {0.15 + (5.5)*lsb/2} 500.6n {0.15 + (6.5)*lsb/2}
+ 520.5n {0.15 + (6.5)*lsb/2} 520.6n {0.15 + (7.5)*lsb/2}
+ 540.5n {0.15 + (7.5)*lsb/2} 540.6n {0.15 + (8.5)*lsb/2}
+ 560.5n {0.15 + (8.5)*lsb/2} 560.6n {0.15 + (9.5)*lsb/2}
+ 580.5n {0.15 + (9.5)*lsb/2} 580.6n {0.15 + (10.5)*lsb/2}
+ 600.5n {0.15 + (10.5)*lsb/2} 600.6n {0.15 + (11.5)*lsb/2}
+ 620.5n {0.15 + (11.5)*lsb/2} 620.6n {0.15 + (12.5)*lsb/2}
+ 640.5n {0.15 + (12.5)*lsb/2} 640.6n {0.15 + (13.5)*lsb/2}
+ 660.5n {0.15 + (13.5)*lsb/2} 660.6n {0.15 + (14.5)*lsb/2}
+ 680.5n {0.15 + (14.5)*lsb/2} 680.6n {0.15 + (15.5)*lsb/2}
+ 700.5n {0.15 + (15.5)*lsb/2} 700.6n {0.15 + (16.5)*lsb/2})
vinn inn_source 0 pwl(0 {0.15 - 0.25*lsb/2}
+ 40.5n {0.15 - (0.25)*lsb/2} 40.6n {0.15 - (-16.5)*lsb/2}
+ 60.5n {0.15 - (-16.5)*lsb/2} 60.6n {0.15 - (-15.5)*lsb/2}
+ 80.5n {0.15 - (-15.5)*lsb/2} 80.6n {0.15 - (-14.5)*lsb/2}
+ 100.5n {0.15 - (-14.5)*lsb/2} 100.6n {0.15 - (-13.5)*lsb/2}
+ 120.5n {0.15 - (-13.5)*lsb/2} 120.6n {0.15 - (-12.5)*lsb/2}
+ 140.5n {0.15 - (-12.5)*lsb/2} 140.6n {0.15 - (-11.5)*lsb/2}
+ 160.5n {0.15 - (-11.5)*lsb/2} 160.6n {0.15 - (-10.5)*lsb/2}
+ 180.5n {0.15 - (-10.5)*lsb/2} 180.6n {0.15 - (-9.5)*lsb/2}
+ 200.5n {0.15 - (-9.5)*lsb/2} 200.6n {0.15 - (-8.5)*lsb/2}
+ 220.5n {0.15 - (-8.5)*lsb/2} 220.6n {0.15 - (-7.5)*lsb/2}
+ 240.5n {0.15 - (-7.5)*lsb/2} 240.6n {0.15 - (-6.5)*lsb/2}
+ 260.5n {0.15 - (-6.5)*lsb/2} 260.6n {0.15 - (-5.5)*lsb/2}
+ 280.5n {0.15 - (-5.5)*lsb/2} 280.6n {0.15 - (-4.5)*lsb/2}
+ 300.5n {0.15 - (-4.5)*lsb/2} 300.6n {0.15 - (-3.5)*lsb/2}
+ 320.5n {0.15 - (-3.5)*lsb/2} 320.6n {0.15 - (-2.5)*lsb/2}
+ 340.5n {0.15 - (-2.5)*lsb/2} 340.6n {0.15 - (-1.5)*lsb/2}
+ 360.5n {0.15 - (-1.5)*lsb/2} 360.6n {0.15 - (-0.5)*lsb/2}
+ 380.5n {0.15 - (-0.5)*lsb/2} 380.6n {0.15 - (0.5)*lsb/2}
+ 400.5n {0.15 - (0.5)*lsb/2} 400.6n {0.15 - (1.5)*lsb/2}
+ 420.5n {0.15 - (1.5)*lsb/2} 420.6n {0.15 - (2.5)*lsb/2}
+ 440.5n {0.15 - (2.5)*lsb/2} 440.6n {0.15 - (3.5)*lsb/2}
+ 460.5n {0.15 - (3.5)*lsb/2} 460.6n {0.15 - (4.5)*lsb/2}
+ 480.5n {0.15 - (4.5)*lsb/2} 480.6n {0.15 - (5.5)*lsb/2}
+ 500.5n {0.15 - (5.5)*lsb/2} 500.6n {0.15 - (6.5)*lsb/2}
+ 520.5n {0.15 - (6.5)*lsb/2} 520.6n {0.15 - (7.5)*lsb/2}
+ 540.5n {0.15 - (7.5)*lsb/2} 540.6n {0.15 - (8.5)*lsb/2}
+ 560.5n {0.15 - (8.5)*lsb/2} 560.6n {0.15 - (9.5)*lsb/2}
+ 580.5n {0.15 - (9.5)*lsb/2} 580.6n {0.15 - (10.5)*lsb/2}
+ 600.5n {0.15 - (10.5)*lsb/2} 600.6n {0.15 - (11.5)*lsb/2}
+ 620.5n {0.15 - (11.5)*lsb/2} 620.6n {0.15 - (12.5)*lsb/2}
+ 640.5n {0.15 - (12.5)*lsb/2} 640.6n {0.15 - (13.5)*lsb/2}
+ 660.5n {0.15 - (13.5)*lsb/2} 660.6n {0.15 - (14.5)*lsb/2}
+ 680.5n {0.15 - (14.5)*lsb/2} 680.6n {0.15 - (15.5)*lsb/2}
+ 700.5n {0.15 - (15.5)*lsb/2} 700.6n {0.15 - (16.5)*lsb/2})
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

.save v(code0) v(code1) v(code2) v(code3) v(code4)
* trapezoidal steps and a relative tolerance of 1e-3 cut the run by half against gear at 1e-4,
* and 1 ns of largest step lets the quiet part of each period go fast
.options method=trap reltol=1e-3
.tran 1n {stop}

.control
run
wrdata staircase.dat v(code0) v(code1) v(code2) v(code3) v(code4)
* batch mode runs the .tran card again after the control block unless it quits here
quit
.endc
.end
