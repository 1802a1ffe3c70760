virta wake, bias and all 31 slices on one VBP line

.param standby=1u periods=20 hold=0
.param wake_low={hold*vdd}

* supply, bias and taps
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias vdd 0 ibias vbp bias
vtap1 tap1 0 9.375m
vtap2 tap2 0 18.75m
vtap3 tap3 0 28.125m
vtap4 tap4 0 37.5m
vtap5 tap5 0 46.875m
vtap6 tap6 0 56.25m
vtap7 tap7 0 65.625m
vtap8 tap8 0 75m
vtap9 tap9 0 84.375m
vtap10 tap10 0 93.75m
vtap11 tap11 0 103.125m
vtap12 tap12 0 112.5m
vtap13 tap13 0 121.875m
vtap14 tap14 0 131.25m
vtap15 tap15 0 140.625m
vtap16 tap16 0 150m
vtap17 tap17 0 159.375m
vtap18 tap18 0 168.75m
vtap19 tap19 0 178.125m
vtap20 tap20 0 187.5m
vtap21 tap21 0 196.875m
vtap22 tap22 0 206.25m
vtap23 tap23 0 215.625m
vtap24 tap24 0 225m
vtap25 tap25 0 234.375m
vtap26 tap26 0 243.75m
vtap27 tap27 0 253.125m
vtap28 tap28 0 262.5m
vtap29 tap29 0 271.875m
vtap30 tap30 0 281.25m
vtap31 tap31 0 290.625m

* held input at mid-scale
vinp inp_source 0 0.15
vinn inn_source 0 0.15
rinp inp_source inp 50
rinn inn_source inn 50

* clocks through 50 ohm with 100 ps edges, once the standby is over
vclk clk_source 0 pulse(0 {vdd} {standby} 100p 100p 9.9n 20n)
vwake wake_source 0 pulse({wake_low} {vdd} {standby+8n} 100p 100p 9.9n 20n)
vlatch latch_source 0 pulse(0 {vdd} {standby+15n} 100p 100p 3.9n 20n)
rclk clk_source clk 50
rwake wake_source wake 50
rlatch latch_source latch 50

* slices with a mix of trim codes, outputs loaded like the encoder input
xs1 vdd 0 inp inn tap1 tap31 vbp clk wake latch 0 vdd 0 vdd out1 outb1 comparator
xs2 vdd 0 inp inn tap2 tap30 vbp clk wake latch vdd 0 0 0 out2 outb2 comparator
xs3 vdd 0 inp inn tap3 tap29 vbp clk wake latch 0 0 0 vdd out3 outb3 comparator
xs4 vdd 0 inp inn tap4 tap28 vbp clk wake latch vdd vdd vdd vdd out4 outb4 comparator
xs5 vdd 0 inp inn tap5 tap27 vbp clk wake latch 0 vdd vdd 0 out5 outb5 comparator
xs6 vdd 0 inp inn tap6 tap26 vbp clk wake latch vdd 0 vdd vdd out6 outb6 comparator
xs7 vdd 0 inp inn tap7 tap25 vbp clk wake latch 0 0 vdd 0 out7 outb7 comparator
xs8 vdd 0 inp inn tap8 tap24 vbp clk wake latch vdd vdd 0 vdd out8 outb8 comparator
xs9 vdd 0 inp inn tap9 tap23 vbp clk wake latch 0 vdd 0 0 out9 outb9 comparator
xs10 vdd 0 inp inn tap10 tap22 vbp clk wake latch vdd 0 0 vdd out10 outb10 comparator
xs11 vdd 0 inp inn tap11 tap21 vbp clk wake latch 0 0 0 0 out11 outb11 comparator
xs12 vdd 0 inp inn tap12 tap20 vbp clk wake latch vdd vdd vdd 0 out12 outb12 comparator
xs13 vdd 0 inp inn tap13 tap19 vbp clk wake latch 0 vdd vdd vdd out13 outb13 comparator
xs14 vdd 0 inp inn tap14 tap18 vbp clk wake latch vdd 0 vdd 0 out14 outb14 comparator
xs15 vdd 0 inp inn tap15 tap17 vbp clk wake latch 0 0 vdd vdd out15 outb15 comparator
xs16 vdd 0 inp inn tap16 tap16 vbp clk wake latch vdd vdd 0 0 out16 outb16 comparator
xs17 vdd 0 inp inn tap17 tap15 vbp clk wake latch 0 vdd 0 vdd out17 outb17 comparator
xs18 vdd 0 inp inn tap18 tap14 vbp clk wake latch vdd 0 0 0 out18 outb18 comparator
xs19 vdd 0 inp inn tap19 tap13 vbp clk wake latch 0 0 0 vdd out19 outb19 comparator
xs20 vdd 0 inp inn tap20 tap12 vbp clk wake latch vdd vdd vdd vdd out20 outb20 comparator
xs21 vdd 0 inp inn tap21 tap11 vbp clk wake latch 0 vdd vdd 0 out21 outb21 comparator
xs22 vdd 0 inp inn tap22 tap10 vbp clk wake latch vdd 0 vdd vdd out22 outb22 comparator
xs23 vdd 0 inp inn tap23 tap9 vbp clk wake latch 0 0 vdd 0 out23 outb23 comparator
xs24 vdd 0 inp inn tap24 tap8 vbp clk wake latch vdd vdd 0 vdd out24 outb24 comparator
xs25 vdd 0 inp inn tap25 tap7 vbp clk wake latch 0 vdd 0 0 out25 outb25 comparator
xs26 vdd 0 inp inn tap26 tap6 vbp clk wake latch vdd 0 0 vdd out26 outb26 comparator
xs27 vdd 0 inp inn tap27 tap5 vbp clk wake latch 0 0 0 0 out27 outb27 comparator
xs28 vdd 0 inp inn tap28 tap4 vbp clk wake latch vdd vdd vdd 0 out28 outb28 comparator
xs29 vdd 0 inp inn tap29 tap3 vbp clk wake latch 0 vdd vdd vdd out29 outb29 comparator
xs30 vdd 0 inp inn tap30 tap2 vbp clk wake latch vdd 0 vdd 0 out30 outb30 comparator
xs31 vdd 0 inp inn tap31 tap1 vbp clk wake latch 0 0 vdd vdd out31 outb31 comparator
cout1 out1 0 3f
coutb1 outb1 0 3f
cout2 out2 0 3f
coutb2 outb2 0 3f
cout3 out3 0 3f
coutb3 outb3 0 3f
cout4 out4 0 3f
coutb4 outb4 0 3f
cout5 out5 0 3f
coutb5 outb5 0 3f
cout6 out6 0 3f
coutb6 outb6 0 3f
cout7 out7 0 3f
coutb7 outb7 0 3f
cout8 out8 0 3f
coutb8 outb8 0 3f
cout9 out9 0 3f
coutb9 outb9 0 3f
cout10 out10 0 3f
coutb10 outb10 0 3f
cout11 out11 0 3f
coutb11 outb11 0 3f
cout12 out12 0 3f
coutb12 outb12 0 3f
cout13 out13 0 3f
coutb13 outb13 0 3f
cout14 out14 0 3f
coutb14 outb14 0 3f
cout15 out15 0 3f
coutb15 outb15 0 3f
cout16 out16 0 3f
coutb16 outb16 0 3f
cout17 out17 0 3f
coutb17 outb17 0 3f
cout18 out18 0 3f
coutb18 outb18 0 3f
cout19 out19 0 3f
coutb19 outb19 0 3f
cout20 out20 0 3f
coutb20 outb20 0 3f
cout21 out21 0 3f
coutb21 outb21 0 3f
cout22 out22 0 3f
coutb22 outb22 0 3f
cout23 out23 0 3f
coutb23 outb23 0 3f
cout24 out24 0 3f
coutb24 outb24 0 3f
cout25 out25 0 3f
coutb25 outb25 0 3f
cout26 out26 0 3f
coutb26 outb26 0 3f
cout27 out27 0 3f
coutb27 outb27 0 3f
cout28 out28 0 3f
coutb28 outb28 0 3f
cout29 out29 0 3f
coutb29 outb29 0 3f
cout30 out30 0 3f
coutb30 outb30 0 3f
cout31 out31 0 3f
coutb31 outb31 0 3f


* reset keeps these saves, unlike a save inside the control block
.save v(vdd) v(vbp) v(wake)
.save @n.xs1.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs1.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs2.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs2.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs3.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs3.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs4.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs4.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs5.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs5.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs6.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs6.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs7.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs7.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs8.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs8.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs9.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs9.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs10.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs10.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs11.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs11.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs12.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs12.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs13.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs13.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs14.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs14.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs15.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs15.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs16.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs16.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs17.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs17.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs18.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs18.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs19.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs19.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs20.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs20.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs21.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs21.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs22.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs22.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs23.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs23.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs24.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs24.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs25.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs25.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs26.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs26.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs27.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs27.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs28.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs28.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs29.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs29.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs30.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs30.xmtail_b.nsg13_lv_pmos[ids]
.save @n.xs31.xmtail_a.nsg13_lv_pmos[ids]
.save @n.xs31.xmtail_b.nsg13_lv_pmos[ids]

.control
* active current with WAKE held high from a settled VBP, averaged over the third wake window
alterparam hold=1
alterparam standby=0
reset
tran 0.2n 60n 0 2n
let current_1_1 = @n.xs1.xmtail_a.nsg13_lv_pmos[ids]
let current_1_2 = @n.xs1.xmtail_b.nsg13_lv_pmos[ids]
let current_2_1 = @n.xs2.xmtail_a.nsg13_lv_pmos[ids]
let current_2_2 = @n.xs2.xmtail_b.nsg13_lv_pmos[ids]
let current_3_1 = @n.xs3.xmtail_a.nsg13_lv_pmos[ids]
let current_3_2 = @n.xs3.xmtail_b.nsg13_lv_pmos[ids]
let current_4_1 = @n.xs4.xmtail_a.nsg13_lv_pmos[ids]
let current_4_2 = @n.xs4.xmtail_b.nsg13_lv_pmos[ids]
let current_5_1 = @n.xs5.xmtail_a.nsg13_lv_pmos[ids]
let current_5_2 = @n.xs5.xmtail_b.nsg13_lv_pmos[ids]
let current_6_1 = @n.xs6.xmtail_a.nsg13_lv_pmos[ids]
let current_6_2 = @n.xs6.xmtail_b.nsg13_lv_pmos[ids]
let current_7_1 = @n.xs7.xmtail_a.nsg13_lv_pmos[ids]
let current_7_2 = @n.xs7.xmtail_b.nsg13_lv_pmos[ids]
let current_8_1 = @n.xs8.xmtail_a.nsg13_lv_pmos[ids]
let current_8_2 = @n.xs8.xmtail_b.nsg13_lv_pmos[ids]
let current_9_1 = @n.xs9.xmtail_a.nsg13_lv_pmos[ids]
let current_9_2 = @n.xs9.xmtail_b.nsg13_lv_pmos[ids]
let current_10_1 = @n.xs10.xmtail_a.nsg13_lv_pmos[ids]
let current_10_2 = @n.xs10.xmtail_b.nsg13_lv_pmos[ids]
let current_11_1 = @n.xs11.xmtail_a.nsg13_lv_pmos[ids]
let current_11_2 = @n.xs11.xmtail_b.nsg13_lv_pmos[ids]
let current_12_1 = @n.xs12.xmtail_a.nsg13_lv_pmos[ids]
let current_12_2 = @n.xs12.xmtail_b.nsg13_lv_pmos[ids]
let current_13_1 = @n.xs13.xmtail_a.nsg13_lv_pmos[ids]
let current_13_2 = @n.xs13.xmtail_b.nsg13_lv_pmos[ids]
let current_14_1 = @n.xs14.xmtail_a.nsg13_lv_pmos[ids]
let current_14_2 = @n.xs14.xmtail_b.nsg13_lv_pmos[ids]
let current_15_1 = @n.xs15.xmtail_a.nsg13_lv_pmos[ids]
let current_15_2 = @n.xs15.xmtail_b.nsg13_lv_pmos[ids]
let current_16_1 = @n.xs16.xmtail_a.nsg13_lv_pmos[ids]
let current_16_2 = @n.xs16.xmtail_b.nsg13_lv_pmos[ids]
let current_17_1 = @n.xs17.xmtail_a.nsg13_lv_pmos[ids]
let current_17_2 = @n.xs17.xmtail_b.nsg13_lv_pmos[ids]
let current_18_1 = @n.xs18.xmtail_a.nsg13_lv_pmos[ids]
let current_18_2 = @n.xs18.xmtail_b.nsg13_lv_pmos[ids]
let current_19_1 = @n.xs19.xmtail_a.nsg13_lv_pmos[ids]
let current_19_2 = @n.xs19.xmtail_b.nsg13_lv_pmos[ids]
let current_20_1 = @n.xs20.xmtail_a.nsg13_lv_pmos[ids]
let current_20_2 = @n.xs20.xmtail_b.nsg13_lv_pmos[ids]
let current_21_1 = @n.xs21.xmtail_a.nsg13_lv_pmos[ids]
let current_21_2 = @n.xs21.xmtail_b.nsg13_lv_pmos[ids]
let current_22_1 = @n.xs22.xmtail_a.nsg13_lv_pmos[ids]
let current_22_2 = @n.xs22.xmtail_b.nsg13_lv_pmos[ids]
let current_23_1 = @n.xs23.xmtail_a.nsg13_lv_pmos[ids]
let current_23_2 = @n.xs23.xmtail_b.nsg13_lv_pmos[ids]
let current_24_1 = @n.xs24.xmtail_a.nsg13_lv_pmos[ids]
let current_24_2 = @n.xs24.xmtail_b.nsg13_lv_pmos[ids]
let current_25_1 = @n.xs25.xmtail_a.nsg13_lv_pmos[ids]
let current_25_2 = @n.xs25.xmtail_b.nsg13_lv_pmos[ids]
let current_26_1 = @n.xs26.xmtail_a.nsg13_lv_pmos[ids]
let current_26_2 = @n.xs26.xmtail_b.nsg13_lv_pmos[ids]
let current_27_1 = @n.xs27.xmtail_a.nsg13_lv_pmos[ids]
let current_27_2 = @n.xs27.xmtail_b.nsg13_lv_pmos[ids]
let current_28_1 = @n.xs28.xmtail_a.nsg13_lv_pmos[ids]
let current_28_2 = @n.xs28.xmtail_b.nsg13_lv_pmos[ids]
let current_29_1 = @n.xs29.xmtail_a.nsg13_lv_pmos[ids]
let current_29_2 = @n.xs29.xmtail_b.nsg13_lv_pmos[ids]
let current_30_1 = @n.xs30.xmtail_a.nsg13_lv_pmos[ids]
let current_30_2 = @n.xs30.xmtail_b.nsg13_lv_pmos[ids]
let current_31_1 = @n.xs31.xmtail_a.nsg13_lv_pmos[ids]
let current_31_2 = @n.xs31.xmtail_b.nsg13_lv_pmos[ids]
let low_start = vecmax(time*(time le 46n))
let high_start = vecmin(time + (time le 46n))
let low_stop = vecmax(time*(time le 56n))
let high_stop = vecmin(time + (time le 56n))
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach s 1 2
    let charge = integ(current_{$k}_$s)
    let left = mean(charge*(time eq low_start))/mean(time eq low_start)
    let right = mean(charge*(time eq high_start))/mean(time eq high_start)
    let first = left + (right - left)*(46n - low_start)/(high_start - low_start)
    let left = mean(charge*(time eq low_stop))/mean(time eq low_stop)
    let right = mean(charge*(time eq high_stop))/mean(time eq high_stop)
    let last = left + (right - left)*(56n - low_stop)/(high_stop - low_stop)
    let active_{$k}_$s = (last - first)/10n
  end
end

* a microsecond of standby, the first wake, then wakes into the periodic steady state
alterparam hold=0
alterparam standby=1u
reset
tran 0.2n 1400n 0 2n
let tail_1_1 = @n.xs1.xmtail_a.nsg13_lv_pmos[ids]
let tail_1_2 = @n.xs1.xmtail_b.nsg13_lv_pmos[ids]
let tail_2_1 = @n.xs2.xmtail_a.nsg13_lv_pmos[ids]
let tail_2_2 = @n.xs2.xmtail_b.nsg13_lv_pmos[ids]
let tail_3_1 = @n.xs3.xmtail_a.nsg13_lv_pmos[ids]
let tail_3_2 = @n.xs3.xmtail_b.nsg13_lv_pmos[ids]
let tail_4_1 = @n.xs4.xmtail_a.nsg13_lv_pmos[ids]
let tail_4_2 = @n.xs4.xmtail_b.nsg13_lv_pmos[ids]
let tail_5_1 = @n.xs5.xmtail_a.nsg13_lv_pmos[ids]
let tail_5_2 = @n.xs5.xmtail_b.nsg13_lv_pmos[ids]
let tail_6_1 = @n.xs6.xmtail_a.nsg13_lv_pmos[ids]
let tail_6_2 = @n.xs6.xmtail_b.nsg13_lv_pmos[ids]
let tail_7_1 = @n.xs7.xmtail_a.nsg13_lv_pmos[ids]
let tail_7_2 = @n.xs7.xmtail_b.nsg13_lv_pmos[ids]
let tail_8_1 = @n.xs8.xmtail_a.nsg13_lv_pmos[ids]
let tail_8_2 = @n.xs8.xmtail_b.nsg13_lv_pmos[ids]
let tail_9_1 = @n.xs9.xmtail_a.nsg13_lv_pmos[ids]
let tail_9_2 = @n.xs9.xmtail_b.nsg13_lv_pmos[ids]
let tail_10_1 = @n.xs10.xmtail_a.nsg13_lv_pmos[ids]
let tail_10_2 = @n.xs10.xmtail_b.nsg13_lv_pmos[ids]
let tail_11_1 = @n.xs11.xmtail_a.nsg13_lv_pmos[ids]
let tail_11_2 = @n.xs11.xmtail_b.nsg13_lv_pmos[ids]
let tail_12_1 = @n.xs12.xmtail_a.nsg13_lv_pmos[ids]
let tail_12_2 = @n.xs12.xmtail_b.nsg13_lv_pmos[ids]
let tail_13_1 = @n.xs13.xmtail_a.nsg13_lv_pmos[ids]
let tail_13_2 = @n.xs13.xmtail_b.nsg13_lv_pmos[ids]
let tail_14_1 = @n.xs14.xmtail_a.nsg13_lv_pmos[ids]
let tail_14_2 = @n.xs14.xmtail_b.nsg13_lv_pmos[ids]
let tail_15_1 = @n.xs15.xmtail_a.nsg13_lv_pmos[ids]
let tail_15_2 = @n.xs15.xmtail_b.nsg13_lv_pmos[ids]
let tail_16_1 = @n.xs16.xmtail_a.nsg13_lv_pmos[ids]
let tail_16_2 = @n.xs16.xmtail_b.nsg13_lv_pmos[ids]
let tail_17_1 = @n.xs17.xmtail_a.nsg13_lv_pmos[ids]
let tail_17_2 = @n.xs17.xmtail_b.nsg13_lv_pmos[ids]
let tail_18_1 = @n.xs18.xmtail_a.nsg13_lv_pmos[ids]
let tail_18_2 = @n.xs18.xmtail_b.nsg13_lv_pmos[ids]
let tail_19_1 = @n.xs19.xmtail_a.nsg13_lv_pmos[ids]
let tail_19_2 = @n.xs19.xmtail_b.nsg13_lv_pmos[ids]
let tail_20_1 = @n.xs20.xmtail_a.nsg13_lv_pmos[ids]
let tail_20_2 = @n.xs20.xmtail_b.nsg13_lv_pmos[ids]
let tail_21_1 = @n.xs21.xmtail_a.nsg13_lv_pmos[ids]
let tail_21_2 = @n.xs21.xmtail_b.nsg13_lv_pmos[ids]
let tail_22_1 = @n.xs22.xmtail_a.nsg13_lv_pmos[ids]
let tail_22_2 = @n.xs22.xmtail_b.nsg13_lv_pmos[ids]
let tail_23_1 = @n.xs23.xmtail_a.nsg13_lv_pmos[ids]
let tail_23_2 = @n.xs23.xmtail_b.nsg13_lv_pmos[ids]
let tail_24_1 = @n.xs24.xmtail_a.nsg13_lv_pmos[ids]
let tail_24_2 = @n.xs24.xmtail_b.nsg13_lv_pmos[ids]
let tail_25_1 = @n.xs25.xmtail_a.nsg13_lv_pmos[ids]
let tail_25_2 = @n.xs25.xmtail_b.nsg13_lv_pmos[ids]
let tail_26_1 = @n.xs26.xmtail_a.nsg13_lv_pmos[ids]
let tail_26_2 = @n.xs26.xmtail_b.nsg13_lv_pmos[ids]
let tail_27_1 = @n.xs27.xmtail_a.nsg13_lv_pmos[ids]
let tail_27_2 = @n.xs27.xmtail_b.nsg13_lv_pmos[ids]
let tail_28_1 = @n.xs28.xmtail_a.nsg13_lv_pmos[ids]
let tail_28_2 = @n.xs28.xmtail_b.nsg13_lv_pmos[ids]
let tail_29_1 = @n.xs29.xmtail_a.nsg13_lv_pmos[ids]
let tail_29_2 = @n.xs29.xmtail_b.nsg13_lv_pmos[ids]
let tail_30_1 = @n.xs30.xmtail_a.nsg13_lv_pmos[ids]
let tail_30_2 = @n.xs30.xmtail_b.nsg13_lv_pmos[ids]
let tail_31_1 = @n.xs31.xmtail_a.nsg13_lv_pmos[ids]
let tail_31_2 = @n.xs31.xmtail_b.nsg13_lv_pmos[ids]
let half = v(vdd)[0]/2
let start_first = 1u
let start_before = 1280n
let start_last = 1380n
let edge = vecmin(time + (v(wake) lt half) + (time lt start_before))
let at = edge - 0.2n
let low = vecmax(time*(time le at))
let high = vecmin(time + (time le at))
let left = mean(v(vbp)*(time eq low))/mean(time eq low)
let right = mean(v(vbp)*(time eq high))/mean(time eq high)
let vbp_five_before = left + (right - left)*(at - low)/(high - low)

* tails are numbered 1 to 31 in pair A and 32 to 62 in pair B
* entry into the 5 % band is interpolated between the last sample outside it and the next
foreach case first last
  let edge = vecmin(time + (v(wake) lt half) + (time lt start_{$case}))
  let stop = edge + 9.5n
  let window = (time ge edge)*(time le stop)
  let worst = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    foreach s 1 2
      let error = abs(tail_{$k}_$s/tran1.active_{$k}_$s - 1) - 0.05
      let outside = vecmax(time*(error gt 0)*window)
      let inside = vecmin(time + (time le outside))
      let above = vecmax(error*(time eq outside))
      let below = vecmin(error*(time eq inside))
      let t = outside + (inside - outside)*above/(above - below) - edge
      if below gt 0
        let t = 10n
      end
      if t gt worst
        let worst = t
        let worst_tail = $k + 31*($s - 1)
      end
    end
  end
  let settle_$case = worst*1e9
  let slowest_$case = worst_tail
  let at = edge - 0.2n
  let low = vecmax(time*(time le at))
  let high = vecmin(time + (time le at))
  let left = mean(v(vbp)*(time eq low))/mean(time eq low)
  let right = mean(v(vbp)*(time eq high))/mean(time eq high)
  let before = left + (right - left)*(at - low)/(high - low)
  let at = edge + 4n
  let low = vecmax(time*(time le at))
  let high = vecmin(time + (time le at))
  let left = mean(v(vbp)*(time eq low))/mean(time eq low)
  let right = mean(v(vbp)*(time eq high))/mean(time eq high)
  let after = left + (right - left)*(at - low)/(high - low)
  let vbp_step_$case = (after - before)*1e3
  let vbp_peak_$case = vecmax(abs(v(vbp) - before)*(time ge edge)*(time le edge + 4n))*1e3
  let vbp_before_$case = before
end
let settle_ns = settle_first
if settle_last gt settle_ns
  let settle_ns = settle_last
end
let vbp_step_mv = abs(vbp_step_first)
if abs(vbp_step_last) gt vbp_step_mv
  let vbp_step_mv = abs(vbp_step_last)
end
let vbp_peak_mv = vbp_peak_first
if vbp_peak_last gt vbp_peak_mv
  let vbp_peak_mv = vbp_peak_last
end
let vbp_drift_mv = (vbp_before_last - vbp_five_before)*1e3
let tail_active_ua = tran1.active_16_1*1e6
print settle_ns settle_first settle_last slowest_first slowest_last
print vbp_step_mv vbp_step_first vbp_step_last vbp_peak_mv vbp_drift_mv tail_active_ua
.endc

.end
