encoder co-simulation through the bridges

.include $ROOT/spice/encoder.sp
.param vdd=1.2

* supply and clock
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclock clock_source clk 50

* reset and comparator outputs
astimulus [reset_n_drive therm31_drive therm30_drive therm29_drive therm28_drive therm27_drive therm26_drive therm25_drive
+ therm24_drive therm23_drive therm22_drive therm21_drive therm20_drive therm19_drive therm18_drive therm17_drive
+ therm16_drive therm15_drive therm14_drive therm13_drive therm12_drive therm11_drive therm10_drive therm9_drive
+ therm8_drive therm7_drive therm6_drive therm5_drive therm4_drive therm3_drive therm2_drive therm1_drive] stimulus
adrive [reset_n_drive therm31_drive therm30_drive therm29_drive therm28_drive therm27_drive therm26_drive therm25_drive
+ therm24_drive therm23_drive therm22_drive therm21_drive therm20_drive therm19_drive therm18_drive therm17_drive
+ therm16_drive therm15_drive therm14_drive therm13_drive therm12_drive therm11_drive therm10_drive therm9_drive
+ therm8_drive therm7_drive therm6_drive therm5_drive therm4_drive therm3_drive therm2_drive therm1_drive]
+ [rst_n therm31 therm30 therm29 therm28 therm27 therm26 therm25
+ therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17
+ therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9
+ therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1] drive
.model stimulus d_source input_file="$ROOT/tests/cases/encoder_vectors.txt"
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* encoder
xencoder clk rst_n therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18
+ therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28
+ therm29 therm30 therm31 code0 code1 code2 code3 code4 vdd 0
+ encoder_cosim

.control
* the encoder's compiled file, linked into the run folder under a lower-case name (spice/encoder.sp)
* a run whose Icarus image is missing hangs at its end, so the deck stops before the run
shell ln -sf "$ROOT/build/encoder.vvp" encoder.vvp
let encoder_found = `find . -maxdepth 1 -name encoder.vvp -xtype f | wc -l`
if encoder_found = 0
  echo "error: $ROOT/build/encoder.vvp is missing, make build/encoder.vvp builds it"
  quit 1
end
set wr_singlescale
set wr_vecnames
tran 50p 1040n
wrdata encoder_codes.txt v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
