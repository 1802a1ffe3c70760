virta track-and-hold driving the comparator array, coherent record at 29/64 of fs

.include ../spice/comparator_array.sp

* the record may be run in pieces, each with its own settling periods
* amplitude is the differential peak, full scale unless a run gives another
.param fs=50e6 period={1/fs} fin={29/64*fs}
.param amplitude=0.3
.param settling=3 first_index=0 samples=64
.param first_sample={settling*period + 10.05n}
.param phase={360*(0.1/(2*3.14159265358979) + fin*first_index*period - fin*first_sample)}
* the last sample's decisions are read at the next CLK fall
.param stop={(settling + samples)*period + 10.5n}

* supplies and references as in the converter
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

* clocks through 50 ohm with 100 ps edges, CLK starting in track
.param latch_at=13.5n
vclk clk_source 0 pulse({vdd} 0 10n 100p 100p 9.9n {period})
vwake wake_source 0 pulse(0 {vdd} 8n 100p 100p {latch_at-5.1n} {period})
vlatch latch_source 0 pulse(0 {vdd} {latch_at} 100p 100p 3.9n {period})
rclk clk_source clk 50
rwake wake_source wake 50
rlatch latch_source latch 50

* the macro's analog blocks, wired as in flash_adc, without the encoder
xsample vdd 0 inp inn clk_buffered holdp holdn track_hold
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 ladder
xbias vdd 0 ibias vbp bias
xclk vdd 0 clk clk_buffered clk_buffered_b clock_buffer
xwake vdd 0 wake wake_buffered wake_buffered_b clock_buffer
xlatch vdd 0 latch latch_buffered latch_buffered_b clock_buffer

* every trim code at 8, as in the converter
xarray vdd 0 holdp holdn vbp clk_buffered wake_buffered latch_buffered
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ comparator_array

* wire loads as in flash_adc
xwire_holdp holdp 0 cparasitic c=20f
xwire_holdn holdn 0 cparasitic c=20f
xwire_vbp vbp 0 cparasitic c=10f
xwire_clk clk_buffered 0 cparasitic c=10f
xwire_wake wake_buffered 0 cparasitic c=10f
xwire_latch latch_buffered 0 cparasitic c=10f

.save v(holdp) v(holdn) v(clk_buffered) v(latch_buffered)
+ v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(therm16) v(therm17) v(therm18) v(therm19) v(therm20) v(therm21) v(therm22) v(therm23) v(therm24) v(therm25) v(therm26) v(therm27) v(therm28) v(therm29) v(therm30) v(therm31)

* the same integration settings as the converter record
.options method=trap reltol=1e-3
.control
run
set filetype=binary
write track_hold.raw v(holdp) v(holdn) v(clk_buffered) v(latch_buffered)
+ v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(therm16) v(therm17) v(therm18) v(therm19) v(therm20) v(therm21) v(therm22) v(therm23) v(therm24) v(therm25) v(therm26) v(therm27) v(therm28) v(therm29) v(therm30) v(therm31)
rusage
* batch mode runs the .tran card again after the control block unless it quits here
quit
.endc
.tran 1n {stop}
.end
