virta slice wake, one slice and its bias waking after a standby

.param period=20n standby=200n hold=0
.param wake_low={hold*vdd}

* supplies and slice 1's taps
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias vdd 0 ibias vbp bias
vrefp refp 0 9.375m
vrefn refn 0 290.625m

* input at the slice's threshold
vinp inp 0 9.375m
vinn inn 0 290.625m

* clocks through 50 ohm with 100 ps edges, once the standby is over
vclk clk_source 0 pulse(0 {vdd} {standby} 100p 100p 9.9n {period})
vwake wake_source 0 pulse({wake_low} {vdd} {standby+8n} 100p 100p 8.4n {period})
vlatch latch_source 0 pulse(0 {vdd} {standby+13.5n} 100p 100p 3.9n {period})
rclk clk_source clk 50
rwake wake_source wake 50
rlatch latch_source latch 50

* slice at trim code 8, loaded by the encoder's input wire
xslice vdd 0 inp inn refp refn vbp clk wake latch 0 0 0 vdd out outb comparator
xwire out 0 cparasitic c=20f
.end
