virta end levels, the held input beyond each end of the range in turn

.include converter_fixture.sp

* two settling periods, then four samples, the last taken by the encoder at the CLK fall after it
* the full scale, since the held lines settle about 2 % low by LATCH and 0.295 V left comparators 1
* and 31 short of half an LSB at fast
.param period=20n level=0.3
.param stop={6*period + 12n}

* input through 50 ohm
* the differential input is +level in even periods and -level in odd ones, so that every comparator
* flips each period, stepping 0.5 ns into track with a 100 ps edge
vinp inp_source 0 pulse({0.15 + level/2} {0.15 - level/2} 20.5n 100p 100p 19.9n 40n)
vinn inn_source 0 pulse({0.15 - level/2} {0.15 + level/2} 20.5n 100p 100p 19.9n 40n)
rinp inp_source inp 50
rinn inn_source inn 50

.save v(xadc.holdp) v(xadc.holdn) v(xadc.clk_buffered) v(xadc.latch_buffered)
+ v(xadc.therm1) v(xadc.therm2) v(xadc.therm3) v(xadc.therm4) v(xadc.therm5) v(xadc.therm6) v(xadc.therm7) v(xadc.therm8) v(xadc.therm9) v(xadc.therm10) v(xadc.therm11) v(xadc.therm12) v(xadc.therm13) v(xadc.therm14) v(xadc.therm15) v(xadc.therm16) v(xadc.therm17) v(xadc.therm18) v(xadc.therm19) v(xadc.therm20) v(xadc.therm21) v(xadc.therm22) v(xadc.therm23) v(xadc.therm24) v(xadc.therm25) v(xadc.therm26) v(xadc.therm27) v(xadc.therm28) v(xadc.therm29) v(xadc.therm30) v(xadc.therm31)
* trapezoidal steps and a relative tolerance of 1e-3, as in the converter's record
.options method=trap reltol=1e-3
.tran 1n {stop}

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
write end_levels.raw v(xadc.holdp) v(xadc.holdn) v(xadc.clk_buffered) v(xadc.latch_buffered)
+ v(xadc.therm1) v(xadc.therm2) v(xadc.therm3) v(xadc.therm4) v(xadc.therm5) v(xadc.therm6) v(xadc.therm7) v(xadc.therm8) v(xadc.therm9) v(xadc.therm10) v(xadc.therm11) v(xadc.therm12) v(xadc.therm13) v(xadc.therm14) v(xadc.therm15) v(xadc.therm16) v(xadc.therm17) v(xadc.therm18) v(xadc.therm19) v(xadc.therm20) v(xadc.therm21) v(xadc.therm22) v(xadc.therm23) v(xadc.therm24) v(xadc.therm25) v(xadc.therm26) v(xadc.therm27) v(xadc.therm28) v(xadc.therm29) v(xadc.therm30) v(xadc.therm31)
rusage
* batch mode runs the .tran card again after the control block unless it quits here
quit
.endc
.end
