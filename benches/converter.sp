virta converter, 64-sample coherent record at 29/64 of fs

.include converter_fixture.sp

* the record may be run in pieces, each with its own settling periods
.param fs=50e6 period={1/fs} fin={29/64*fs}
.param amplitude={0.3*pwr(10, -0.5/20)}
.param first_index=0 samples=64
.param first_sample={3*period + 10.05n}
.param phase={360*(0.1/(2*3.14159265358979) + fin*first_index*period - fin*first_sample)}
* the last code is registered at the second CLK rise after its sample and read 10 ns later
.param stop={(samples + 4)*period + 12n}

* input through 50 ohm
vinp inp_source 0 sin(0.15 {amplitude/2} {fin} 0 0 {phase})
vinn inn_source 0 sin(0.15 {-amplitude/2} {fin} 0 0 {phase})
rinp inp_source inp 50
rinn inn_source inn 50

.save v(xadc.holdp) v(xadc.holdn) v(xadc.clk_buffered) v(xadc.latch_buffered)
+ v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd) i(vrefp)
+ v(xadc.therm1) v(xadc.therm2) v(xadc.therm3) v(xadc.therm4) v(xadc.therm5) v(xadc.therm6) v(xadc.therm7) v(xadc.therm8) v(xadc.therm9) v(xadc.therm10) v(xadc.therm11) v(xadc.therm12) v(xadc.therm13) v(xadc.therm14) v(xadc.therm15) v(xadc.therm16) v(xadc.therm17) v(xadc.therm18) v(xadc.therm19) v(xadc.therm20) v(xadc.therm21) v(xadc.therm22) v(xadc.therm23) v(xadc.therm24) v(xadc.therm25) v(xadc.therm26) v(xadc.therm27) v(xadc.therm28) v(xadc.therm29) v(xadc.therm30) v(xadc.therm31)
* trapezoidal steps and a relative tolerance of 1e-3 cut the run by half against gear at 1e-4,
* and 1 ns of largest step lets the quiet part of each period go fast
.options method=trap reltol=1e-3
.tran 1n {stop}
.meas tran supply_current avg i(vdd) from={3*period} to={(samples + 3)*period}
.meas tran reference_current avg i(vrefp) from={3*period} to={(samples + 3)*period}

.control
* the encoder's compiled file, linked into the run folder under a lower-case name (spice/encoder.sp)
* a run whose Icarus image is missing hangs at its end, so the deck stops before the run
shell ln -sf "$ROOT/build/encoder.vvp" encoder.vvp
let encoder_found = `find . -maxdepth 1 -name encoder.vvp -xtype f | wc -l`
if encoder_found = 0
  echo "error: $ROOT/build/encoder.vvp is missing, make build/encoder.vvp builds it"
  quit 1
end
* the encoder's XSPICE devices cut trtol to 1 for the whole circuit, so the default is restored
set xtrtol=7
run
set filetype=binary
write converter.raw v(xadc.holdp) v(xadc.holdn) v(xadc.clk_buffered) v(xadc.latch_buffered)
+ v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xadc.therm1) v(xadc.therm2) v(xadc.therm3) v(xadc.therm4) v(xadc.therm5) v(xadc.therm6) v(xadc.therm7) v(xadc.therm8) v(xadc.therm9) v(xadc.therm10) v(xadc.therm11) v(xadc.therm12) v(xadc.therm13) v(xadc.therm14) v(xadc.therm15) v(xadc.therm16) v(xadc.therm17) v(xadc.therm18) v(xadc.therm19) v(xadc.therm20) v(xadc.therm21) v(xadc.therm22) v(xadc.therm23) v(xadc.therm24) v(xadc.therm25) v(xadc.therm26) v(xadc.therm27) v(xadc.therm28) v(xadc.therm29) v(xadc.therm30) v(xadc.therm31)
* batch mode runs the .tran card again after the control block unless it quits here
quit
.endc
.end
