<!-- written by datasheet/make_datasheet.py (make datasheet); edit the generator, not this file -->
# virta datasheet

virta is a 5-bit, 50 MS/s flash analog-to-digital converter hard macro on IHP SG13G2 at 1.2 V, for
the current-sense path of a motor-control microcontroller. A bootstrapped track-and-hold drives 31
comparators against taps of one resistor ladder, and an encoder corrects bubbles, registers the
thermometer as a Gray code and gives the registered binary code. Each comparator has a power-gated preamplifier and a 4-bit trim DAC, whose codes are found in
production at room temperature and held by the host.

Figures below name their source (model, schematic or extracted slice) and their run. The results
table comes from the clean-clone CI run of 2026-12-23 of commit 1908e4d, collected 2026-12-23. The plots come from that run's converter and model benches at typ.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| sample rate | | 50 | | MS/s |
| differential full scale | | 0.6 | | V p-p |
| input common mode | | 0.15 | | V |
| input on either pin, absolute | 0 | | 0.3 | V |
| REFP, REFN | | 0.3, 0 | | V |
| REFP, REFN source impedance, each | | | 1 | ohm |
| IBIAS, drawn from the macro | | 10 | | uA |

One LSB is 18.75 mV. Comparator k trips at a differential input of (k - 16) LSB. The bootstrapped
switch's gate reaches the input plus VDD. The kit's sg13_lv models rate every terminal pair at 1.6 V,
so 0.33 V on a pin at 1.32 V takes the switch's gate past that rating.

The ladder draws about 0.375 mA through about 800 ohm, so the source impedance of REFP and REFN sets
the span of the thresholds. The figures below hold with each reference driven through 1 ohm or less,
as in the converter bench. A higher impedance compresses the thresholds. With each reference
driven through 10 ohm, the converter bench at slow with a full-scale input gave an SNDR of 30.50 dB,
against 31.61 dB through 1 ohm (scratch runs of commit 09a8303 with the bench's reference resistors
and level changed, 2026-12-22).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | core supply and ground |
| INP, INN | input | differential analog input |
| REFP, REFN | input | ladder references |
| IBIAS | input | bias current |
| CLK | input | sample clock, tracking while high |
| WAKE | input | preamplifier wake |
| LATCH | input | comparator decision |
| RST_N | input | active-low reset of the encoder's registers |
| TRIMk_0 to TRIMk_3 | input | trim code of comparator k, k = 1 to 31 |
| CODE0 to CODE4 | output | output code, registered on CLK rising, 1.5 periods after its sample |

## Timing

All three clocks come from the host with edges of about 100 ps. The encoder takes the thermometer
of the sample taken at a CLK fall on the next CLK fall, one period later, and registers its code on
the CLK rise after that. The latency from the sampling edge to the edge that registers CODE is
30 ns, 1.5 periods, and CODE changes only after CLK rises.

| Signal | Rises | Falls | Purpose |
|---|---|---|---|
| CLK | 0 ns | 10 ns | track while high, sample at the fall |
| WAKE | 8 ns | 16.5 ns | preamplifier tails at full current |
| LATCH | 13.5 ns | 17.5 ns | comparators decide at the rise |
| THERM, inside the macro | | 30 ns, at the next CLK fall | taken by the encoder as a Gray code |
| CODE | 40 ns, at the second CLK rise | | registered binary code of the sample taken at 10 ns |

The wake lead is the time from WAKE rising to LATCH rising, 5.5 ns in this timing. The required wake
lead is 4 ns, the largest of the three corners below. At each corner it is the shortest lead at which
the threshold of slice 1 moves by less than 1 mV from its value at 5.5 ns with full-scale inputs of
alternating sign, there and at every longer lead. The sweep (`make wake-lead`, extracted slice, steps
of 0.25 ns, no mismatch) was run once outside CI on 2026-12-21, on the slice drawn before its
StrongARM was made faster, and is recorded in the design notes. It has not been run on the present
slice. Shorter leads also pass at some corners, but not at every lead above them.

| Corner | Required lead | Shortest passing lead | CPU of the sweep |
|---|---|---|---|
| typ | 2.25 ns | 2.25 ns | 615 s |
| slow | 4 ns | 2.25 ns | 558 s |
| fast | 2.5 ns | 2.5 ns | 639 s |

![Tail currents against the WAKE edge at slow](wake_transient.png)

WAKE must stay high until the decision is made, 3 ns after LATCH rises. The latest thermometer change
at slow came 13.8 ns before the CLK fall that takes it, and the routed encoder meets setup
with 5.37 ns and hold with 0.169 ns of slack at the slow and fast Liberty corners with a 5 %
derate.

## Decisions near a threshold

Each comparator's StrongARM regenerates with a time constant of 0.155 ns at slow, and its SR
latch with 0.43 ns, from slice 16 of the extracted slice in the regeneration bench. Every
input more than 10 uV from its threshold decides before LATCH falls, and the band still unresolved
then is 0.00035 uV either side, extrapolated from decision times measured down to 2 uV. The
encoder takes THERM 12.5 ns after LATCH falls. With inputs spread evenly over the range, the share
of conversions in which a THERM output is still unresolved at that edge is 9.7e-21 at slow,
about once in 66,000 years at 50 MS/s. The share takes the SR latch to start from the StrongARM's split and uses
slice 16 without mismatch for all 31 slices. An unresolved comparator reaches one Gray bit only, so
such a conversion stays within 1 LSB of its code.

## Trim procedure

The trim codes are found once in production, at 1.2 V and 27 C, and then hold across supply and
temperature. The search is virta/trim.py, the same code that the benches run.

1. Power the macro at 1.2 V and 27 C with its normal clocks and every trim code at 8.
2. For comparator k, hold the input at (k - 16) LSB plus 1 mV, half a trim step above its tap.
3. Set comparator k's code to the middle of its open range, 7 at first.
4. Convert. Comparator k fires if the code is k or more. If it fires, the code is kept as the top
   of the range, otherwise the range moves above it.
5. Repeat from step 3 until four halvings have settled one of the 16 codes. All 31 comparators
   can be searched at once, each with its own input level in turn.
6. Store the 31 codes in the host and drive them on the TRIM pins from then on.

A comparator that never fires is given code 15, and one that always fires code 0. The codes found at
1.2 V and 27 C leave the residual offsets below at the corners.

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| offset sigma before trim, 10 seeds (mV) | 3.02 | 3.28 | 3.68 | extracted slice |
| residual offset after trim, worst of 10 seeds (mV) | 1.25 | 2 | 3.4 | extracted slice |
| trim unit at 1.2 V and 27 C, mean of 10 seeds (mV) | 1.18 | 1.13 | 1.25 | extracted slice |
| trim unit at the corner, mean of 10 seeds (mV) | 1.18 | 1.02 | 1.37 | extracted slice |
| best-fit INL before trim, worst of 10 instances (LSB) | 0.579 | 0.615 | 0.511 | model |
| best-fit INL after trim, worst of 10 instances (LSB) | 0.109 | 0.172 | 0.204 | model |
| instances within 0.5 LSB before trim, of 200 (%) | 79 | 61.5 | 93 | model |
| instances within 0.5 LSB after trim, of 200 (%) | 100 | 100 | 100 | model |
| SFDR before trim, worst of 10 instances (dB) | 37.1 | 37.7 | 38.9 | model |
| SFDR after trim, worst of 10 instances (dB) | 43.1 | 42.1 | 41.6 | model |

## Power

| Part | typ | Source |
|---|---|---|
| analog blocks and reference, converter bench at 50 MS/s | 1.84 mW | extracted slice, whole converter |
| encoder, stock flow's power report at 50 MHz | 0.11 mW | routed encoder, typical Liberty |
| macro, both together | 1.95 mW | sum of the two |

The power row of the specification is judged on the converter bench, which holds the encoder as an
ideal logic model, so the encoder's share is added here from the flow.

## Results at every corner

A blank cell is a corner at which the row is not run. The encoder's rows are judged once, on the RTL
and on the routed encoder at the slow and fast Liberty corners, and are given under typ.

The converter bench's rows (sndr, model_agreement, function, power, hold_drift, therm_margin and
decision_errors) come from its 64-sample record at -0.5 dBFS, 0.566 V p-p, not at the full scale of
0.6 V p-p. track_hold_thd is taken at full scale. wake_time is timed on the tail current sources from
the comparator array's own WAKE input, so it leaves out the delay of the macro's WAKE buffer.

| Row | Limit | typ | slow | fast | Source | State |
|---|---|---|---|---|---|---|
| sndr | ≥ 28 dB | 31.83 | 31.7 | 31.98 | extracted slice | met |
| model_agreement | ≤ 1.5 dB | 0.1943 | 0 | 0.1149 | model against the extracted slice | met |
| function | ≤ 0 | 0 | 0 | 0 | extracted slice | met |
| power | ≤ 2 mW | 1.838 |  |  | extracted slice | met |
| function_typ | ≤ 0 | 0 |  |  | extracted slice | met |
| trimmed_inl | ≤ 0.5 LSB | 0.1086 | 0.1722 | 0.2044 | model | met |
| residual_offset | ≤ 6 mV | 1.248 | 1.998 | 3.401 | extracted slice | met |
| wake_time | ≤ 4 ns |  | 0.2219 |  | extracted slice, timed from the comparator array's own WAKE input | met |
| track_hold_thd | ≤ -50 dBc | -61.14 | -59.73 | -63.11 | schematic track-and-hold driving the extracted slices | met |
| encoder_bench | ≤ 0 | 0 |  |  | RTL in Icarus | met |
| encoder_reset | ≤ 0 | 0 |  |  | RTL in Icarus | met |
| encoder_setup_slack | ≥ 0 ns | 5.366 |  |  | routed encoder | met |
| encoder_hold_slack | ≥ 0 ns | 0.1693 |  |  | routed encoder | met |
| encoder_route_violations | ≤ 0 | 0 |  |  | routed encoder | met |
| offset_sigma_untrimmed | none | 3.02 | 3.281 | 3.681 | extracted slice | stretch, gates nothing |
| inl_yield | ≥ 95 % | 100 | 100 | 100 | model | stretch, gates nothing |
| model_sfdr | ≥ 38 dB | 43.14 | 42.08 | 41.57 | model | stretch, gates nothing |
| slice_step | ≤ 0 | 0 |  |  | extracted slice | met |
| hold_drift | ≤ 1.9 mV | 5.098 | 3.136 | 6.836 | extracted slice | unmet, open in signoff/pending |
| track_hold_block_thd | ≤ -50 dBc | -58.55 | -59.02 | -62.51 | schematic | met |
| therm_margin | ≥ 1.5 ns | 15.14 | 13.82 | 15.6 | extracted slice | met |
| preamp_at_latch | ≥ 14.8 mV | 11.61 | 12.52 | 10.17 | extracted slice | unmet, open in signoff/pending |
| trim_unit_use | none | 1.184 | 1.019 | 1.374 | extracted slice | stretch, gates nothing |
| trim_unit_search | none | 1.184 | 1.133 | 1.253 | extracted slice | stretch, gates nothing |
| trim_carry_step | none | 2.305 | 2.055 | 2.539 | extracted slice | stretch, gates nothing |
| trim_carry_spread | ≤ 0.1 | 0.09111 | 0.09393 | 0.0818 | extracted slice | met |
| decision_errors | ≤ 0 | 0 | 0 | 0 | extracted slice | met |
| end_level_errors | ≤ 0 | 0 | 0 | 0 | extracted slice | met |
| end_levels_judged | ≥ 31 | 31 | 31 | 31 | extracted slice | met |
| unresolved_band | ≤ 10 uV |  | 0.0003526 |  | extracted slice | met |

## Model

The real-number model (model/flash_adc_model.sv) takes its parameters from short block runs at the
same corner, made by the bench that uses it: the track-and-hold driving the real comparator array on
a sine, one slice at its tap for thresholds and trim weights at 1.2 V and 27 C and at the corner, six
seeded slices for the mismatch, and one slice waking from standby.

| Parameter | typ | slow | fast |
|---|---|---|---|
| hold gain, track-and-hold driving the array | 0.9845 | 0.9931 | 0.9792 |
| sampling delay after the CLK edge's midpoint (ps) | -5.11 | 79.7 | -62.2 |
| wake delay of the tail to 95 % (ns) | 0.132 | 0.213 | 0.0949 |
| standby share of the tail current | 0.0265 | 0.023 | 0.0324 |
| offset sigma at 1.2 V and 27 C, 6 seeds (mV) | 3.61 | 3.7 | 3.53 |
| offset sigma at the corner, 6 seeds (mV) | 3.61 | 3.96 | 3.28 |
| unit finger sigma (%) | 2.3 | 2.4 | 2.04 |
| trim unit at 1.2 V and 27 C (mV) | 1.181 | 1.129 | 1.251 |
| trim unit at the corner (mV) | 1.181 | 1.016 | 1.373 |

The converter bench runs the model on its own 64-sample record at -0.5 dBFS with parameters from its
own block runs, and compares the two.

| Figure | typ | slow | fast |
|---|---|---|---|
| SNDR of the transistors (dB) | 31.83 | 31.7 | 31.98 |
| SNDR of the model on the same record (dB) | 32.03 | 31.7 | 31.86 |
| ideal SNDR of the transistors' held samples (dB) | 32.08 | 31.76 | 32.13 |
| codes that differ between model and transistors, of 64 | 5 | 0 | 5 |
| hold gain, block run given to the model | 0.9845 | 0.9931 | 0.9792 |
| hold gain fitted to the record itself, diagnostic | 0.9844 | 0.993 | 0.979 |
| sampling delay, block run given to the model (ps) | -5.11 | 79.66 | -62.24 |
| sampling delay fitted to the record itself, diagnostic (ps) | -5.43 | 80.57 | -63.23 |

## Noise

ngspice has no periodic noise analysis. The hold capacitors' kT/C noise is about 0.1 mV by
calculation. The comparator's input noise has not been estimated with `.noise`, so no noise figure is
given.

## Plots

![Transfer, INL and DNL before and after trim](transfer.png)

![Model and transistor spectra](spectra.png)

![Comparator thresholds before and after trim](offsets.png)

![The drawn comparator slice](comparator_layout.png)
