virta converter, 64-sample coherent record at 29/64 of fs

.include converter_fixture.sp

.param fs=50e6 period={1/fs} fin={29/64*fs}
.param amplitude={0.3*pwr(10, -0.5/20)}
.param first_sample={3*period + 10.05n}
.param phase={360*(0.1/(2*3.14159265358979) - fin*first_sample)}
.param stop={68*period + 12n}

* input through 50 ohm
vinp inp_source 0 sin(0.15 {amplitude/2} {fin} 0 0 {phase})
vinn inn_source 0 sin(0.15 {-amplitude/2} {fin} 0 0 {phase})
rinp inp_source inp 50
rinn inn_source inn 50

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
