virta slice step, slices 1, 16 and 31 deciding 0.25 LSB past threshold after a full-scale opposite sample

.param lsb=18.75m delta={lsb/4} full=0.3
.param latch_at=13.5n
.param threshold1={-15*lsb} threshold16=0 threshold31={15*lsb}

* supply, bias and taps
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias vdd 0 ibias vbp bias
vtap1 tap1 0 9.375m
vtap16 tap16 0 150m
vtap31 tap31 0 290.625m

* clocks through 50 ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
* WAKE rises at 8 ns, 5.5 ns before LATCH at its default of 13.5 ns, and falls 3 ns after LATCH rises
vwake wake_source 0 pulse(0 {vdd} 8n 100p 100p {latch_at-5.1n} 20n)
vlatch latch_source 0 pulse(0 {vdd} {latch_at} 100p 100p 3.9n 20n)
* LATCH's time as a node voltage, since the control block reads no parameter
vlatch_at latch_at 0 {latch_at}
rclk clk_source clk 50
rwake wake_source wake 50
rlatch latch_source latch 50

* each new sample arrives at its own sampling edge, 10 ns into the period
* samples: -full, +delta, +full, -delta, -full, +delta, +full, -delta, -full about the threshold
.param s0={-full} s2={full} s4={-full} s6={full} s8={-full}
.param p1={delta} p3={-delta} p5={delta} p7={-delta}
.subckt stimulus inp inn threshold=0
vp source_p 0 pwl(0 {0.15+s0/2} 30n {0.15+s0/2} 30.1n {0.15+(threshold+p1)/2} 50n {0.15+(threshold+p1)/2}
+ 50.1n {0.15+s2/2} 70n {0.15+s2/2} 70.1n {0.15+(threshold+p3)/2} 90n {0.15+(threshold+p3)/2}
+ 90.1n {0.15+s4/2} 110n {0.15+s4/2} 110.1n {0.15+(threshold+p5)/2} 130n {0.15+(threshold+p5)/2}
+ 130.1n {0.15+s6/2} 150n {0.15+s6/2} 150.1n {0.15+(threshold+p7)/2} 170n {0.15+(threshold+p7)/2}
+ 170.1n {0.15+s8/2})
vn source_n 0 pwl(0 {0.15-s0/2} 30n {0.15-s0/2} 30.1n {0.15-(threshold+p1)/2} 50n {0.15-(threshold+p1)/2}
+ 50.1n {0.15-s2/2} 70n {0.15-s2/2} 70.1n {0.15-(threshold+p3)/2} 90n {0.15-(threshold+p3)/2}
+ 90.1n {0.15-s4/2} 110n {0.15-s4/2} 110.1n {0.15-(threshold+p5)/2} 130n {0.15-(threshold+p5)/2}
+ 130.1n {0.15-s6/2} 150n {0.15-s6/2} 150.1n {0.15-(threshold+p7)/2} 170n {0.15-(threshold+p7)/2}
+ 170.1n {0.15-s8/2})
rp source_p inp 50
rn source_n inn 50
.ends
xin1 inp1 inn1 stimulus threshold={threshold1}
xin16 inp16 inn16 stimulus threshold={threshold16}
xin31 inp31 inn31 stimulus threshold={threshold31}

* slices at code 8, loaded by an encoder-sized inverter on each output
xs1 vdd 0 inp1 inn1 tap1 tap31 vbp clk wake latch 0 0 0 vdd out1 outb1 comparator
xs16 vdd 0 inp16 inn16 tap16 tap16 vbp clk wake latch 0 0 0 vdd out16 outb16 comparator
xs31 vdd 0 inp31 inn31 tap31 tap1 vbp clk wake latch 0 0 0 vdd out31 outb31 comparator
.subckt encoder_load a vdd
xn y a 0 0 sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
xl1 out1 vdd encoder_load
xlb1 outb1 vdd encoder_load
xl16 out16 vdd encoder_load
xlb16 outb16 vdd encoder_load
xl31 out31 vdd encoder_load
xlb31 outb31 vdd encoder_load

.control
save v(vdd) v(latch_at) v(out1) v(out16) v(out31)
+ v(xs1.preamp_p) v(xs1.preamp_n) v(xs16.preamp_p) v(xs16.preamp_n) v(xs31.preamp_p) v(xs31.preamp_n)
tran 0.5n 195n
let half = v(vdd)[0]/2
let latch_at = v(latch_at)[0]
let wrong_decisions = 0
let preamp_min_mv = 1e3
let preamp_gain_mv = 1e3

* decision n is read over the last nanosecond before decision n+1, whose LATCH rises at latch_at + 20 ns*(n+1)
foreach k 1 16 31
  let output = v(out{$k})
  let preamp = v(xs{$k}.preamp_p) - v(xs{$k}.preamp_n)
  foreach n 1 2 5 6
    let window = (time ge latch_at + 18.9n + 20n*$n)*(time le latch_at + 19.9n + 20n*$n)
    let wrong_decisions = wrong_decisions + (mean(output*window)/mean(window) lt half)
  end
  foreach n 0 3 4 7 8
    let window = (time ge latch_at + 18.9n + 20n*$n)*(time le latch_at + 19.9n + 20n*$n)
    let wrong_decisions = wrong_decisions + (mean(output*window)/mean(window) gt half)
  end

* preamplifier output at the LATCH edge, signed so that the right sign is positive
* code 8 moves the threshold down by one trim unit, so the half sum of the margins of a pair of opposite
* samples is also kept, which is the output for 4.69 mV about the threshold at its code
  let pair = 0
  foreach n 1 3 5 7
    let at = latch_at + 0.05n + 20n*$n
    let early = vecmax(time*(time le at))
    let late = vecmin(time + (time le at))
    let before = mean(preamp*(time eq early))/mean(time eq early)
    let after = mean(preamp*(time eq late))/mean(time eq late)
    let margin = (before + (after - before)*(at - early)/(late - early))*1e3*(1 - 2*(($n eq 3) + ($n eq 7)))
    if margin lt preamp_min_mv
      let preamp_min_mv = margin
    end
    let pair = pair + margin/2
    if ($n eq 3) + ($n eq 7)
      if pair lt preamp_gain_mv
        let preamp_gain_mv = pair
      end
      let pair = 0
    end
  end
end
print wrong_decisions preamp_min_mv preamp_gain_mv
rusage
.endc

.end
