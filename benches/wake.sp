virta wake, bias and all 31 slices on one VBP line

.param standby=1u hold=0
.param wake_low={hold*vdd}

* supply, bias and taps
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias vdd 0 ibias vbp bias
vtap1 tap1 0 9.375m
vtap2 tap2 0 18.75m
vtap3 tap3 0 28.125m
vtap4 tap4 0 37.5m
vtap5 tap5 0 46.875m
vtap6 tap6 0 56.25m
vtap7 tap7 0 65.625m
vtap8 tap8 0 75m
vtap9 tap9 0 84.375m
vtap10 tap10 0 93.75m
vtap11 tap11 0 103.125m
vtap12 tap12 0 112.5m
vtap13 tap13 0 121.875m
vtap14 tap14 0 131.25m
vtap15 tap15 0 140.625m
vtap16 tap16 0 150m
vtap17 tap17 0 159.375m
vtap18 tap18 0 168.75m
vtap19 tap19 0 178.125m
vtap20 tap20 0 187.5m
vtap21 tap21 0 196.875m
vtap22 tap22 0 206.25m
vtap23 tap23 0 215.625m
vtap24 tap24 0 225m
vtap25 tap25 0 234.375m
vtap26 tap26 0 243.75m
vtap27 tap27 0 253.125m
vtap28 tap28 0 262.5m
vtap29 tap29 0 271.875m
vtap30 tap30 0 281.25m
vtap31 tap31 0 290.625m

* held input at mid-scale
vinp inp_source 0 0.15
vinn inn_source 0 0.15
rinp inp_source inp 50
rinn inn_source inn 50

* clocks through 50 ohm with 100 ps edges, once the standby is over
vclk clk_source 0 pulse(0 {vdd} {standby} 100p 100p 9.9n 20n)
vwake wake_source 0 pulse({wake_low} {vdd} {standby+8n} 100p 100p 8.4n 20n)
vlatch latch_source 0 pulse(0 {vdd} {standby+13.5n} 100p 100p 3.9n 20n)
rclk clk_source clk 50
rwake wake_source wake 50
rlatch latch_source latch 50

* all 31 slices on one VBP line, with a mix of trim codes
.include ../spice/comparator_array.sp
xarray vdd 0 inp inn vbp clk wake latch
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ 0 vdd 0 vdd
+ vdd 0 0 0
+ 0 0 0 vdd
+ vdd vdd vdd vdd
+ 0 vdd vdd 0
+ vdd 0 vdd vdd
+ 0 0 vdd 0
+ vdd vdd 0 vdd
+ 0 vdd 0 0
+ vdd 0 0 vdd
+ 0 0 0 0
+ vdd vdd vdd 0
+ 0 vdd vdd vdd
+ vdd 0 vdd 0
+ 0 0 vdd vdd
+ vdd vdd 0 0
+ 0 vdd 0 vdd
+ vdd 0 0 0
+ 0 0 0 vdd
+ vdd vdd vdd vdd
+ 0 vdd vdd 0
+ vdd 0 vdd vdd
+ 0 0 vdd 0
+ vdd vdd 0 vdd
+ 0 vdd 0 0
+ vdd 0 0 vdd
+ 0 0 0 0
+ vdd vdd vdd 0
+ 0 vdd vdd vdd
+ vdd 0 vdd 0
+ 0 0 vdd vdd
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ comparator_array
.end
