virta wake lead, one slice deciding after a full-scale period

.param period=20n latch_at=13.5n lead=5.5n wake_fall={latch_at+3n}
.param delta=0 previous=0.3 trim0=0 trim1=0 trim2=0 trim3=1
.param tap_low=9.375m tap_high=290.625m

* supplies
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias vdd 0 ibias vbp bias

* taps, slice 1 unless the bench sets others
vrefp refp_source 0 {tap_low}
vrefn refn_source 0 {tap_high}
rrefp refp_source refp 25
rrefn refn_source refn 25

* test input through 50 ohm
* previous is the differential input of the first period, and delta the second period's input above
* the slice's ideal threshold. The input steps at the second period's sampling edge, as in slice_step.
vinp inp_source 0 pwl(0 {0.15+previous/2} {period+10n} {0.15+previous/2} {period+10.1n} {tap_low+delta/2})
vinn inn_source 0 pwl(0 {0.15-previous/2} {period+10n} {0.15-previous/2} {period+10.1n} {tap_high-delta/2})
rinp inp_source inp 50
rinn inn_source inn 50

* clocks through 50 ohm with 100 ps edges
* WAKE rises lead before LATCH, after the sampling edge for leads under 3.5 ns
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 9.9n {period})
vwake wake_source 0 pulse(0 {vdd} {latch_at-lead} 100p 100p {wake_fall-latch_at+lead-100p} {period})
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

* the SR latch starts reset, and the first period sets it as the previous decision would
.ic v(out)=0 v(outb)={vdd}

.save v(out)
.tran 100p {2*period}
.end
