.subckt flash_adc VDD VSS INP INN REFP REFN IBIAS CLK WAKE LATCH RST_N
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3
+ TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
+ TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3
+ TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3
+ TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3
+ TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3
+ TRIM8_0 TRIM8_1 TRIM8_2 TRIM8_3
+ TRIM9_0 TRIM9_1 TRIM9_2 TRIM9_3
+ TRIM10_0 TRIM10_1 TRIM10_2 TRIM10_3
+ TRIM11_0 TRIM11_1 TRIM11_2 TRIM11_3
+ TRIM12_0 TRIM12_1 TRIM12_2 TRIM12_3
+ TRIM13_0 TRIM13_1 TRIM13_2 TRIM13_3
+ TRIM14_0 TRIM14_1 TRIM14_2 TRIM14_3
+ TRIM15_0 TRIM15_1 TRIM15_2 TRIM15_3
+ TRIM16_0 TRIM16_1 TRIM16_2 TRIM16_3
+ TRIM17_0 TRIM17_1 TRIM17_2 TRIM17_3
+ TRIM18_0 TRIM18_1 TRIM18_2 TRIM18_3
+ TRIM19_0 TRIM19_1 TRIM19_2 TRIM19_3
+ TRIM20_0 TRIM20_1 TRIM20_2 TRIM20_3
+ TRIM21_0 TRIM21_1 TRIM21_2 TRIM21_3
+ TRIM22_0 TRIM22_1 TRIM22_2 TRIM22_3
+ TRIM23_0 TRIM23_1 TRIM23_2 TRIM23_3
+ TRIM24_0 TRIM24_1 TRIM24_2 TRIM24_3
+ TRIM25_0 TRIM25_1 TRIM25_2 TRIM25_3
+ TRIM26_0 TRIM26_1 TRIM26_2 TRIM26_3
+ TRIM27_0 TRIM27_1 TRIM27_2 TRIM27_3
+ TRIM28_0 TRIM28_1 TRIM28_2 TRIM28_3
+ TRIM29_0 TRIM29_1 TRIM29_2 TRIM29_3
+ TRIM30_0 TRIM30_1 TRIM30_2 TRIM30_3
+ TRIM31_0 TRIM31_1 TRIM31_2 TRIM31_3
+ CODE0 CODE1 CODE2 CODE3 CODE4

* analog blocks
xsample VDD VSS INP INN CLK_BUFFERED HOLDP HOLDN track_hold
xladder REFP REFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VSS ladder
xbias VDD VSS IBIAS VBP bias

* clock buffers
xclk VDD VSS CLK CLK_BUFFERED CLK_BUFFERED_B clock_buffer
xwake VDD VSS WAKE WAKE_BUFFERED WAKE_BUFFERED_B clock_buffer
xlatch VDD VSS LATCH LATCH_BUFFERED LATCH_BUFFERED_B clock_buffer

* comparators
xarray VDD VSS HOLDP HOLDN VBP CLK_BUFFERED WAKE_BUFFERED LATCH_BUFFERED
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3
+ TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
+ TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3
+ TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3
+ TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3
+ TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3
+ TRIM8_0 TRIM8_1 TRIM8_2 TRIM8_3
+ TRIM9_0 TRIM9_1 TRIM9_2 TRIM9_3
+ TRIM10_0 TRIM10_1 TRIM10_2 TRIM10_3
+ TRIM11_0 TRIM11_1 TRIM11_2 TRIM11_3
+ TRIM12_0 TRIM12_1 TRIM12_2 TRIM12_3
+ TRIM13_0 TRIM13_1 TRIM13_2 TRIM13_3
+ TRIM14_0 TRIM14_1 TRIM14_2 TRIM14_3
+ TRIM15_0 TRIM15_1 TRIM15_2 TRIM15_3
+ TRIM16_0 TRIM16_1 TRIM16_2 TRIM16_3
+ TRIM17_0 TRIM17_1 TRIM17_2 TRIM17_3
+ TRIM18_0 TRIM18_1 TRIM18_2 TRIM18_3
+ TRIM19_0 TRIM19_1 TRIM19_2 TRIM19_3
+ TRIM20_0 TRIM20_1 TRIM20_2 TRIM20_3
+ TRIM21_0 TRIM21_1 TRIM21_2 TRIM21_3
+ TRIM22_0 TRIM22_1 TRIM22_2 TRIM22_3
+ TRIM23_0 TRIM23_1 TRIM23_2 TRIM23_3
+ TRIM24_0 TRIM24_1 TRIM24_2 TRIM24_3
+ TRIM25_0 TRIM25_1 TRIM25_2 TRIM25_3
+ TRIM26_0 TRIM26_1 TRIM26_2 TRIM26_3
+ TRIM27_0 TRIM27_1 TRIM27_2 TRIM27_3
+ TRIM28_0 TRIM28_1 TRIM28_2 TRIM28_3
+ TRIM29_0 TRIM29_1 TRIM29_2 TRIM29_3
+ TRIM30_0 TRIM30_1 TRIM30_2 TRIM30_3
+ TRIM31_0 TRIM31_1 TRIM31_2 TRIM31_3
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31
+ comparator_array

* encoder
xencoder CLK_BUFFERED RST_N THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS encoder_cosim

* wire loads
* the hold lines run about 100 um from the track-and-hold to the array, the clocks and VBP about 50 um
xwire_holdp HOLDP VSS cparasitic c=20f
xwire_holdn HOLDN VSS cparasitic c=20f
xwire_vbp VBP VSS cparasitic c=10f
xwire_clk CLK_BUFFERED VSS cparasitic c=10f
xwire_wake WAKE_BUFFERED VSS cparasitic c=10f
xwire_latch LATCH_BUFFERED VSS cparasitic c=10f
.ends flash_adc
