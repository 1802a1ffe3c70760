virta trim, one slice at its own taps

.param period=20n latch_at=13.5n wake_fall={latch_at+3n}
.param delta=0 trim0=0 trim1=0 trim2=0 trim3=1
.param tap_low=9.375m tap_high=290.625m

* supplies
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias vdd 0 ibias vbp bias

* taps, slice 1 unless the bench sets others
* 25 ohm is the ladder's own resistance seen from taps 1 and 31
vrefp refp_source 0 {tap_low}
vrefn refn_source 0 {tap_high}
rrefp refp_source refp 25
rrefn refn_source refn 25

* test input through 50 ohm
* delta is the differential input above the slice's ideal threshold
vinp inp_source 0 {tap_low + delta/2}
vinn inn_source 0 {tap_high - delta/2}
rinp inp_source inp 50
rinn inn_source inn 50

* clocks through 50 ohm with 100 ps edges
* WAKE rises 7 ns before LATCH and falls 3 ns after it, unless the bench moves its fall
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 9.9n {period})
vwake wake_source 0 pulse(0 {vdd} 8n 100p 100p {wake_fall-8.1n} {period})
vlatch latch_source 0 pulse(0 {vdd} {latch_at} 100p 100p 3.9n {period})
rclk clk_source clk 50
rwake wake_source wake 50
rlatch latch_source latch 50

* trim pins
vtrim0 trim0 0 {trim0*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim3 trim3 0 {trim3*vdd}

* slice loaded by the encoder's input wire
xslice vdd 0 inp inn refp refn vbp clk wake latch trim0 trim1 trim2 trim3 out outb comparator
xwire out 0 cparasitic c=20f

* the SR latch starts reset, so that every run decides from the same state
.ic v(out)=0 v(outb)={vdd}

.save v(out)
* one period, since CLK starts in track and the equaliser leaves nothing of the operating point
.tran 100p {period}
.end
