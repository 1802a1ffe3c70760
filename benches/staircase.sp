virta staircase through every code

.include converter_fixture.sp

.param period=20n lsb=18.75m
* the last level's code is registered at the second CLK rise after its sample, 740 ns, and read at 750 ns
.param stop={37*period + 12n}

* staircase through 50 ohm
* two settling periods at mid-scale, then one level below code 0, the 32 code centres and one level above code 31
* each level steps 0.5 ns into track with a 100 ps edge
vinp inp_source 0 pwl(0 {0.15 + 0.25*lsb/2}
+ 40.5n {0.15 + (0.25)*lsb/2} 40.6n {0.15 + (-16.5)*lsb/2}
+ 60.5n {0.15 + (-16.5)*lsb/2} 60.6n {0.15 + (-15.5)*lsb/2}
+ 80.5n {0.15 + (-15.5)*lsb/2} 80.6n {0.15 + (-14.5)*lsb/2}
+ 100.5n {0.15 + (-14.5)*lsb/2} 100.6n {0.15 + (-13.5)*lsb/2}
+ 120.5n {0.15 + (-13.5)*lsb/2} 120.6n {0.15 + (-12.5)*lsb/2}
+ 140.5n {0.15 + (-12.5)*lsb/2} 140.6n {0.15 + (-11.5)*lsb/2}
+ 160.5n {0.15 + (-11.5)*lsb/2} 160.6n {0.15 + (-10.5)*lsb/2}
+ 180.5n {0.15 + (-10.5)*lsb/2} 180.6n {0.15 + (-9.5)*lsb/2}
+ 200.5n {0.15 + (-9.5)*lsb/2} 200.6n {0.15 + (-8.5)*lsb/2}
+ 220.5n {0.15 + (-8.5)*lsb/2} 220.6n {0.15 + (-7.5)*lsb/2}
+ 240.5n {0.15 + (-7.5)*lsb/2} 240.6n {0.15 + (-6.5)*lsb/2}
+ 260.5n {0.15 + (-6.5)*lsb/2} 260.6n {0.15 + (-5.5)*lsb/2}
+ 280.5n {0.15 + (-5.5)*lsb/2} 280.6n {0.15 + (-4.5)*lsb/2}
+ 300.5n {0.15 + (-4.5)*lsb/2} 300.6n {0.15 + (-3.5)*lsb/2}
+ 320.5n {0.15 + (-3.5)*lsb/2} 320.6n {0.15 + (-2.5)*lsb/2}
+ 340.5n {0.15 + (-2.5)*lsb/2} 340.6n {0.15 + (-1.5)*lsb/2}
+ 360.5n {0.15 + (-1.5)*lsb/2} 360.6n {0.15 + (-0.5)*lsb/2}
+ 380.5n {0.15 + (-0.5)*lsb/2} 380.6n {0.15 + (0.5)*lsb/2}
+ 400.5n {0.15 + (0.5)*lsb/2} 400.6n {0.15 + (1.5)*lsb/2}
+ 420.5n {0.15 + (1.5)*lsb/2} 420.6n {0.15 + (2.5)*lsb/2}
+ 440.5n {0.15 + (2.5)*lsb/2} 440.6n {0.15 + (3.5)*lsb/2}
+ 460.5n {0.15 + (3.5)*lsb/2} 460.6n {0.15 + (4.5)*lsb/2}
+ 480.5n {0.15 + (4.5)*lsb/2} 480.6n {0.15 + (5.5)*lsb/2}
+ 500.5n {0.15 + (5.5)*lsb/2} 500.6n {0.15 + (6.5)*lsb/2}
+ 520.5n {0.15 + (6.5)*lsb/2} 520.6n {0.15 + (7.5)*lsb/2}
+ 540.5n {0.15 + (7.5)*lsb/2} 540.6n {0.15 + (8.5)*lsb/2}
+ 560.5n {0.15 + (8.5)*lsb/2} 560.6n {0.15 + (9.5)*lsb/2}
+ 580.5n {0.15 + (9.5)*lsb/2} 580.6n {0.15 + (10.5)*lsb/2}
+ 600.5n {0.15 + (10.5)*lsb/2} 600.6n {0.15 + (11.5)*lsb/2}
+ 620.5n {0.15 + (11.5)*lsb/2} 620.6n {0.15 + (12.5)*lsb/2}
+ 640.5n {0.15 + (12.5)*lsb/2} 640.6n {0.15 + (13.5)*lsb/2}
+ 660.5n {0.15 + (13.5)*lsb/2} 660.6n {0.15 + (14.5)*lsb/2}
+ 680.5n {0.15 + (14.5)*lsb/2} 680.6n {0.15 + (15.5)*lsb/2}
+ 700.5n {0.15 + (15.5)*lsb/2} 700.6n {0.15 + (16.5)*lsb/2})
vinn inn_source 0 pwl(0 {0.15 - 0.25*lsb/2}
+ 40.5n {0.15 - (0.25)*lsb/2} 40.6n {0.15 - (-16.5)*lsb/2}
+ 60.5n {0.15 - (-16.5)*lsb/2} 60.6n {0.15 - (-15.5)*lsb/2}
+ 80.5n {0.15 - (-15.5)*lsb/2} 80.6n {0.15 - (-14.5)*lsb/2}
+ 100.5n {0.15 - (-14.5)*lsb/2} 100.6n {0.15 - (-13.5)*lsb/2}
+ 120.5n {0.15 - (-13.5)*lsb/2} 120.6n {0.15 - (-12.5)*lsb/2}
+ 140.5n {0.15 - (-12.5)*lsb/2} 140.6n {0.15 - (-11.5)*lsb/2}
+ 160.5n {0.15 - (-11.5)*lsb/2} 160.6n {0.15 - (-10.5)*lsb/2}
+ 180.5n {0.15 - (-10.5)*lsb/2} 180.6n {0.15 - (-9.5)*lsb/2}
+ 200.5n {0.15 - (-9.5)*lsb/2} 200.6n {0.15 - (-8.5)*lsb/2}
+ 220.5n {0.15 - (-8.5)*lsb/2} 220.6n {0.15 - (-7.5)*lsb/2}
+ 240.5n {0.15 - (-7.5)*lsb/2} 240.6n {0.15 - (-6.5)*lsb/2}
+ 260.5n {0.15 - (-6.5)*lsb/2} 260.6n {0.15 - (-5.5)*lsb/2}
+ 280.5n {0.15 - (-5.5)*lsb/2} 280.6n {0.15 - (-4.5)*lsb/2}
+ 300.5n {0.15 - (-4.5)*lsb/2} 300.6n {0.15 - (-3.5)*lsb/2}
+ 320.5n {0.15 - (-3.5)*lsb/2} 320.6n {0.15 - (-2.5)*lsb/2}
+ 340.5n {0.15 - (-2.5)*lsb/2} 340.6n {0.15 - (-1.5)*lsb/2}
+ 360.5n {0.15 - (-1.5)*lsb/2} 360.6n {0.15 - (-0.5)*lsb/2}
+ 380.5n {0.15 - (-0.5)*lsb/2} 380.6n {0.15 - (0.5)*lsb/2}
+ 400.5n {0.15 - (0.5)*lsb/2} 400.6n {0.15 - (1.5)*lsb/2}
+ 420.5n {0.15 - (1.5)*lsb/2} 420.6n {0.15 - (2.5)*lsb/2}
+ 440.5n {0.15 - (2.5)*lsb/2} 440.6n {0.15 - (3.5)*lsb/2}
+ 460.5n {0.15 - (3.5)*lsb/2} 460.6n {0.15 - (4.5)*lsb/2}
+ 480.5n {0.15 - (4.5)*lsb/2} 480.6n {0.15 - (5.5)*lsb/2}
+ 500.5n {0.15 - (5.5)*lsb/2} 500.6n {0.15 - (6.5)*lsb/2}
+ 520.5n {0.15 - (6.5)*lsb/2} 520.6n {0.15 - (7.5)*lsb/2}
+ 540.5n {0.15 - (7.5)*lsb/2} 540.6n {0.15 - (8.5)*lsb/2}
+ 560.5n {0.15 - (8.5)*lsb/2} 560.6n {0.15 - (9.5)*lsb/2}
+ 580.5n {0.15 - (9.5)*lsb/2} 580.6n {0.15 - (10.5)*lsb/2}
+ 600.5n {0.15 - (10.5)*lsb/2} 600.6n {0.15 - (11.5)*lsb/2}
+ 620.5n {0.15 - (11.5)*lsb/2} 620.6n {0.15 - (12.5)*lsb/2}
+ 640.5n {0.15 - (12.5)*lsb/2} 640.6n {0.15 - (13.5)*lsb/2}
+ 660.5n {0.15 - (13.5)*lsb/2} 660.6n {0.15 - (14.5)*lsb/2}
+ 680.5n {0.15 - (14.5)*lsb/2} 680.6n {0.15 - (15.5)*lsb/2}
+ 700.5n {0.15 - (15.5)*lsb/2} 700.6n {0.15 - (16.5)*lsb/2})
rinp inp_source inp 50
rinn inn_source inn 50

.save v(code0) v(code1) v(code2) v(code3) v(code4)
* trapezoidal steps and a relative tolerance of 1e-3 cut the run by half against gear at 1e-4,
* and 1 ns of largest step lets the quiet part of each period go fast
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
wrdata staircase.dat v(code0) v(code1) v(code2) v(code3) v(code4)
rusage
* batch mode runs the .tran card again after the control block unless it quits here
quit
.endc
.end
