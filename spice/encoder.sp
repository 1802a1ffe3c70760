.subckt encoder_cosim CLK RST_N THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9
+ THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20
+ THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31
+ CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS

* input bridges
aclock [%vd(CLK VSS) %vd(RST_N VSS)] [clock reset_n] input_bridge
atherm [%vd(THERM31 VSS) %vd(THERM30 VSS) %vd(THERM29 VSS) %vd(THERM28 VSS)
+ %vd(THERM27 VSS) %vd(THERM26 VSS) %vd(THERM25 VSS) %vd(THERM24 VSS)
+ %vd(THERM23 VSS) %vd(THERM22 VSS) %vd(THERM21 VSS) %vd(THERM20 VSS)
+ %vd(THERM19 VSS) %vd(THERM18 VSS) %vd(THERM17 VSS) %vd(THERM16 VSS)
+ %vd(THERM15 VSS) %vd(THERM14 VSS) %vd(THERM13 VSS) %vd(THERM12 VSS)
+ %vd(THERM11 VSS) %vd(THERM10 VSS) %vd(THERM9 VSS) %vd(THERM8 VSS)
+ %vd(THERM7 VSS) %vd(THERM6 VSS) %vd(THERM5 VSS) %vd(THERM4 VSS)
+ %vd(THERM3 VSS) %vd(THERM2 VSS) %vd(THERM1 VSS)]
+ [fired31 fired30 fired29 fired28 fired27 fired26 fired25 fired24
+ fired23 fired22 fired21 fired20 fired19 fired18 fired17 fired16
+ fired15 fired14 fired13 fired12 fired11 fired10 fired9 fired8
+ fired7 fired6 fired5 fired4 fired3 fired2 fired1] input_bridge

* the shim gives the first pin of each Verilog port to its most significant bit,
* so comparator 31 comes first, and CLK and RST_N form a port of their own
aencoder [clock reset_n
+ fired31 fired30 fired29 fired28 fired27 fired26 fired25 fired24
+ fired23 fired22 fired21 fired20 fired19 fired18 fired17 fired16
+ fired15 fired14 fired13 fired12 fired11 fired10 fired9 fired8
+ fired7 fired6 fired5 fired4 fired3 fired2 fired1
+ ] [bit4 bit3 bit2 bit1 bit0] encoder_logic

* output bridges
acode [bit4 bit3 bit2 bit1 bit0]
+ [%vd(CODE4 VSS) %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS)] output_bridge

.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
* ngspice lowercases the strings of sim_args, so a path holding capital letters is lost. Each deck
* that holds the encoder links build/encoder.vvp into its run folder under this name before it runs.
.model encoder_logic d_cosim simulation="ivlng" sim_args=["encoder.vvp"] delay=100p
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.ends encoder_cosim
