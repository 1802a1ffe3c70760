virta regeneration, one slice deciding within microvolts of its threshold

.param period=20n clock_at=0 wake_at=8n latch_at=13.5n wake_fall={latch_at+3n}
.param delta=0 trim0=0 trim1=0 trim2=0 trim3=1
.param tap_low=150m tap_high=150m
.param out_start=0 outb_start={vdd}

* supplies
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias vdd 0 ibias vbp bias

* taps, slice 16 unless the bench sets others
vrefp refp_source 0 {tap_low}
vrefn refn_source 0 {tap_high}
rrefp refp_source refp 25
rrefn refn_source refn 25

* held input, delta above the slice's ideal threshold
vinp inp_source 0 {tap_low + delta/2}
vinn inn_source 0 {tap_high - delta/2}
rinp inp_source inp 50
rinn inn_source inn 50

* clocks through 50 ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} {clock_at} 100p 100p 9.9n {period})
vwake wake_source 0 pulse(0 {vdd} {wake_at} 100p 100p {wake_fall-wake_at-0.1n} {period})
vlatch latch_source 0 pulse(0 {vdd} {latch_at} 100p 100p 3.9n {period})
rclk clk_source clk 50
rwake wake_source wake 50
rlatch latch_source latch 50

vtrim0 trim0 0 {trim0*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim3 trim3 0 {trim3*vdd}

* slice loaded by the encoder's input wire
xslice vdd 0 inp inn refp refn vbp clk wake latch trim0 trim1 trim2 trim3 out outb comparator
xwire out 0 cparasitic c=20f

* the SR latch starts reset, or split about mid-supply for its own time constant
.ic v(out)={out_start} v(outb)={outb_start}

.save v(vdd) v(latch) v(out) v(outb) v(xslice.decide_p) v(xslice.decide_n)
* the step is kept short, since decision times are read to a few picoseconds
.tran 10p {period} 0 10p
.end
