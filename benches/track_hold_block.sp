virta track-and-hold on a fixed array load, THD at 29/64 of fs in a 64-sample coherent record

.param fs=50e6 period={1/fs} fin={29/64*fs}
.param stop={67*period}

* supply
vdd vdd 0 {vdd}

* input through 50 ohm
vinp inp_source 0 sin(0.15 0.15 {fin})
vinn inn_source 0 sin(0.15 -0.15 {fin})
rinp inp_source inp 50
rinn inn_source inn 50

* clock through 50 ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 9.9n {period})
rclk clk_source clk 50
xbuffer vdd 0 clk clk_buffered clk_buffered_b clock_buffer

xsample vdd 0 inp inn clk_buffered holdp holdn track_hold

* clock load of the array
* the comparator's own CLK inverter, once for each slice
xslice_clock_n slice_clock clk_buffered 0 0 sg13_lv_nmos w=0.5u l=0.13u m=31
xslice_clock_p slice_clock clk_buffered vdd vdd sg13_lv_pmos w=1u l=0.13u m=31
xwire_clk clk_buffered 0 cparasitic c=165f

* comparator input devices and their neutralising capacitors on the hold lines
* the bench holds each pair's common source and drain where the preamplifier puts them at mid-scale
vsource pair_source 0 0.67
vdrain pair_drain 0 0.37
xpair_p pair_drain holdp pair_source vdd sg13_lv_pmos w=28u l=0.36u ng=8 m=31
xpair_n pair_drain holdn pair_source vdd sg13_lv_pmos w=28u l=0.36u ng=8 m=31
xneutral_p pair_drain holdp cap_cmim w=2.9u l=2.9u m=31
xneutral_n pair_drain holdn cap_cmim w=2.9u l=2.9u m=31
xwire_holdp holdp 0 cparasitic c=175f
xwire_holdn holdn 0 cparasitic c=175f

.save v(holdp) v(holdn) v(clk) v(clk_buffered)
.tran 20p {stop}

* buffer delay and 20 to 80 % edges at OUT, fourth period
.meas tran buffer_fall_delay trig v(clk) val={vdd/2} fall=4 targ v(clk_buffered) val={vdd/2} fall=4
.meas tran buffer_rise_delay trig v(clk) val={vdd/2} rise=4 targ v(clk_buffered) val={vdd/2} rise=4
.meas tran buffer_fall_time trig v(clk_buffered) val={0.8*vdd} fall=4 targ v(clk_buffered) val={0.2*vdd} fall=4
.meas tran buffer_rise_time trig v(clk_buffered) val={0.2*vdd} rise=4 targ v(clk_buffered) val={0.8*vdd} rise=4

.control
run
wrdata track_hold_block.dat v(holdp) v(holdn)
rusage
* batch mode runs the .tran card again after the control block unless it quits here
quit
.endc
.end
