.subckt comparator_array VDD VSS HOLDP HOLDN VBP CLK WAKE LATCH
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

* slices
* comparator k trips at a differential input of (k-16) LSB, with REFP on tap k and REFN on tap 32-k
xslice1 VDD VSS HOLDP HOLDN TAP1 TAP31 VBP CLK WAKE LATCH TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 THERM1 THERMB1 comparator
xslice2 VDD VSS HOLDP HOLDN TAP2 TAP30 VBP CLK WAKE LATCH TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 THERM2 THERMB2 comparator
xslice3 VDD VSS HOLDP HOLDN TAP3 TAP29 VBP CLK WAKE LATCH TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 THERM3 THERMB3 comparator
xslice4 VDD VSS HOLDP HOLDN TAP4 TAP28 VBP CLK WAKE LATCH TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 THERM4 THERMB4 comparator
xslice5 VDD VSS HOLDP HOLDN TAP5 TAP27 VBP CLK WAKE LATCH TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 THERM5 THERMB5 comparator
xslice6 VDD VSS HOLDP HOLDN TAP6 TAP26 VBP CLK WAKE LATCH TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 THERM6 THERMB6 comparator
xslice7 VDD VSS HOLDP HOLDN TAP7 TAP25 VBP CLK WAKE LATCH TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 THERM7 THERMB7 comparator
xslice8 VDD VSS HOLDP HOLDN TAP8 TAP24 VBP CLK WAKE LATCH TRIM8_0 TRIM8_1 TRIM8_2 TRIM8_3 THERM8 THERMB8 comparator
xslice9 VDD VSS HOLDP HOLDN TAP9 TAP23 VBP CLK WAKE LATCH TRIM9_0 TRIM9_1 TRIM9_2 TRIM9_3 THERM9 THERMB9 comparator
xslice10 VDD VSS HOLDP HOLDN TAP10 TAP22 VBP CLK WAKE LATCH TRIM10_0 TRIM10_1 TRIM10_2 TRIM10_3 THERM10 THERMB10 comparator
xslice11 VDD VSS HOLDP HOLDN TAP11 TAP21 VBP CLK WAKE LATCH TRIM11_0 TRIM11_1 TRIM11_2 TRIM11_3 THERM11 THERMB11 comparator
xslice12 VDD VSS HOLDP HOLDN TAP12 TAP20 VBP CLK WAKE LATCH TRIM12_0 TRIM12_1 TRIM12_2 TRIM12_3 THERM12 THERMB12 comparator
xslice13 VDD VSS HOLDP HOLDN TAP13 TAP19 VBP CLK WAKE LATCH TRIM13_0 TRIM13_1 TRIM13_2 TRIM13_3 THERM13 THERMB13 comparator
xslice14 VDD VSS HOLDP HOLDN TAP14 TAP18 VBP CLK WAKE LATCH TRIM14_0 TRIM14_1 TRIM14_2 TRIM14_3 THERM14 THERMB14 comparator
xslice15 VDD VSS HOLDP HOLDN TAP15 TAP17 VBP CLK WAKE LATCH TRIM15_0 TRIM15_1 TRIM15_2 TRIM15_3 THERM15 THERMB15 comparator
xslice16 VDD VSS HOLDP HOLDN TAP16 TAP16 VBP CLK WAKE LATCH TRIM16_0 TRIM16_1 TRIM16_2 TRIM16_3 THERM16 THERMB16 comparator
xslice17 VDD VSS HOLDP HOLDN TAP17 TAP15 VBP CLK WAKE LATCH TRIM17_0 TRIM17_1 TRIM17_2 TRIM17_3 THERM17 THERMB17 comparator
xslice18 VDD VSS HOLDP HOLDN TAP18 TAP14 VBP CLK WAKE LATCH TRIM18_0 TRIM18_1 TRIM18_2 TRIM18_3 THERM18 THERMB18 comparator
xslice19 VDD VSS HOLDP HOLDN TAP19 TAP13 VBP CLK WAKE LATCH TRIM19_0 TRIM19_1 TRIM19_2 TRIM19_3 THERM19 THERMB19 comparator
xslice20 VDD VSS HOLDP HOLDN TAP20 TAP12 VBP CLK WAKE LATCH TRIM20_0 TRIM20_1 TRIM20_2 TRIM20_3 THERM20 THERMB20 comparator
xslice21 VDD VSS HOLDP HOLDN TAP21 TAP11 VBP CLK WAKE LATCH TRIM21_0 TRIM21_1 TRIM21_2 TRIM21_3 THERM21 THERMB21 comparator
xslice22 VDD VSS HOLDP HOLDN TAP22 TAP10 VBP CLK WAKE LATCH TRIM22_0 TRIM22_1 TRIM22_2 TRIM22_3 THERM22 THERMB22 comparator
xslice23 VDD VSS HOLDP HOLDN TAP23 TAP9 VBP CLK WAKE LATCH TRIM23_0 TRIM23_1 TRIM23_2 TRIM23_3 THERM23 THERMB23 comparator
xslice24 VDD VSS HOLDP HOLDN TAP24 TAP8 VBP CLK WAKE LATCH TRIM24_0 TRIM24_1 TRIM24_2 TRIM24_3 THERM24 THERMB24 comparator
xslice25 VDD VSS HOLDP HOLDN TAP25 TAP7 VBP CLK WAKE LATCH TRIM25_0 TRIM25_1 TRIM25_2 TRIM25_3 THERM25 THERMB25 comparator
xslice26 VDD VSS HOLDP HOLDN TAP26 TAP6 VBP CLK WAKE LATCH TRIM26_0 TRIM26_1 TRIM26_2 TRIM26_3 THERM26 THERMB26 comparator
xslice27 VDD VSS HOLDP HOLDN TAP27 TAP5 VBP CLK WAKE LATCH TRIM27_0 TRIM27_1 TRIM27_2 TRIM27_3 THERM27 THERMB27 comparator
xslice28 VDD VSS HOLDP HOLDN TAP28 TAP4 VBP CLK WAKE LATCH TRIM28_0 TRIM28_1 TRIM28_2 TRIM28_3 THERM28 THERMB28 comparator
xslice29 VDD VSS HOLDP HOLDN TAP29 TAP3 VBP CLK WAKE LATCH TRIM29_0 TRIM29_1 TRIM29_2 TRIM29_3 THERM29 THERMB29 comparator
xslice30 VDD VSS HOLDP HOLDN TAP30 TAP2 VBP CLK WAKE LATCH TRIM30_0 TRIM30_1 TRIM30_2 TRIM30_3 THERM30 THERMB30 comparator
xslice31 VDD VSS HOLDP HOLDN TAP31 TAP1 VBP CLK WAKE LATCH TRIM31_0 TRIM31_1 TRIM31_2 TRIM31_3 THERM31 THERMB31 comparator

* shared lines
* 31 slices of about 25 um make a 780 um column, and Metal2 beside its neighbours is about 0.2 fF/um
xwire_holdp HOLDP VSS cparasitic c=155f
xwire_holdn HOLDN VSS cparasitic c=155f
xwire_vbp VBP VSS cparasitic c=155f
xwire_clk CLK VSS cparasitic c=155f
xwire_wake WAKE VSS cparasitic c=155f
xwire_latch LATCH VSS cparasitic c=155f

* taps and outputs
* each tap runs about 50 um from the ladder, and each output about 100 um to the encoder
xwire_tap1 TAP1 VSS cparasitic c=10f
xwire_tap2 TAP2 VSS cparasitic c=10f
xwire_tap3 TAP3 VSS cparasitic c=10f
xwire_tap4 TAP4 VSS cparasitic c=10f
xwire_tap5 TAP5 VSS cparasitic c=10f
xwire_tap6 TAP6 VSS cparasitic c=10f
xwire_tap7 TAP7 VSS cparasitic c=10f
xwire_tap8 TAP8 VSS cparasitic c=10f
xwire_tap9 TAP9 VSS cparasitic c=10f
xwire_tap10 TAP10 VSS cparasitic c=10f
xwire_tap11 TAP11 VSS cparasitic c=10f
xwire_tap12 TAP12 VSS cparasitic c=10f
xwire_tap13 TAP13 VSS cparasitic c=10f
xwire_tap14 TAP14 VSS cparasitic c=10f
xwire_tap15 TAP15 VSS cparasitic c=10f
xwire_tap16 TAP16 VSS cparasitic c=10f
xwire_tap17 TAP17 VSS cparasitic c=10f
xwire_tap18 TAP18 VSS cparasitic c=10f
xwire_tap19 TAP19 VSS cparasitic c=10f
xwire_tap20 TAP20 VSS cparasitic c=10f
xwire_tap21 TAP21 VSS cparasitic c=10f
xwire_tap22 TAP22 VSS cparasitic c=10f
xwire_tap23 TAP23 VSS cparasitic c=10f
xwire_tap24 TAP24 VSS cparasitic c=10f
xwire_tap25 TAP25 VSS cparasitic c=10f
xwire_tap26 TAP26 VSS cparasitic c=10f
xwire_tap27 TAP27 VSS cparasitic c=10f
xwire_tap28 TAP28 VSS cparasitic c=10f
xwire_tap29 TAP29 VSS cparasitic c=10f
xwire_tap30 TAP30 VSS cparasitic c=10f
xwire_tap31 TAP31 VSS cparasitic c=10f
xwire_therm1 THERM1 VSS cparasitic c=20f
xwire_therm2 THERM2 VSS cparasitic c=20f
xwire_therm3 THERM3 VSS cparasitic c=20f
xwire_therm4 THERM4 VSS cparasitic c=20f
xwire_therm5 THERM5 VSS cparasitic c=20f
xwire_therm6 THERM6 VSS cparasitic c=20f
xwire_therm7 THERM7 VSS cparasitic c=20f
xwire_therm8 THERM8 VSS cparasitic c=20f
xwire_therm9 THERM9 VSS cparasitic c=20f
xwire_therm10 THERM10 VSS cparasitic c=20f
xwire_therm11 THERM11 VSS cparasitic c=20f
xwire_therm12 THERM12 VSS cparasitic c=20f
xwire_therm13 THERM13 VSS cparasitic c=20f
xwire_therm14 THERM14 VSS cparasitic c=20f
xwire_therm15 THERM15 VSS cparasitic c=20f
xwire_therm16 THERM16 VSS cparasitic c=20f
xwire_therm17 THERM17 VSS cparasitic c=20f
xwire_therm18 THERM18 VSS cparasitic c=20f
xwire_therm19 THERM19 VSS cparasitic c=20f
xwire_therm20 THERM20 VSS cparasitic c=20f
xwire_therm21 THERM21 VSS cparasitic c=20f
xwire_therm22 THERM22 VSS cparasitic c=20f
xwire_therm23 THERM23 VSS cparasitic c=20f
xwire_therm24 THERM24 VSS cparasitic c=20f
xwire_therm25 THERM25 VSS cparasitic c=20f
xwire_therm26 THERM26 VSS cparasitic c=20f
xwire_therm27 THERM27 VSS cparasitic c=20f
xwire_therm28 THERM28 VSS cparasitic c=20f
xwire_therm29 THERM29 VSS cparasitic c=20f
xwire_therm30 THERM30 VSS cparasitic c=20f
xwire_therm31 THERM31 VSS cparasitic c=20f
.ends comparator_array
