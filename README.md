# virta

virta is a 5-bit, 50 MS/s flash analog-to-digital converter hard macro on IHP SG13G2. It samples the
current-sense signal of a motor-control microcontroller, differential over ±0.3 V, and delivers a
registered 5-bit code each period. Its 31 comparators carry 4-bit trim DACs whose codes are found in
production and stored by the host, so that residual offsets stay within a few millivolts.

The converter is built on transistors at schematic level, except the comparator slice, which is
drawn in Magic and simulated from its extracted netlist wherever a bench holds it. A real-number
SystemVerilog model, characterised from block runs at each corner, carries the records that are too
long for transistors: trimmed INL over mismatch instances and a 4096-point spectrum. The encoder has
its own self-checking bench, a reset test and a run through the stock OpenROAD flow. doc/datasheet.md
is the datasheet.

## Block diagram

```
            CLK ──► clock_buffer ─────────────────┐
           WAKE ──► clock_buffer ───────────────┐ │
          LATCH ──► clock_buffer ─────────────┐ │ │
                                              ▼ ▼ ▼
 INP, INN ──► track_hold ── HOLDP, HOLDN ──► comparator_array ── THERM1..31 ──► encoder ──► CODE0..4
                                              ▲    ▲     (31 slices,              ▲
 REFP, REFN ──► ladder ───── TAP1..TAP31 ─────┘    │      4 trim bits each)       │
                                                   │                          CLK, RST_N
 IBIAS ──────► bias ─────── VBP ───────────────────┘
```

Comparator k compares HOLDP against TAP k and HOLDN against TAP 32−k, so that its threshold is the
differential input (2k − 32)/32 × 0.3 V. The track-and-hold tracks while CLK is high and samples on
its falling edge. The preamplifier tails run at full current while WAKE is high, and the
preamplifier's outputs are shorted while CLK is high. The StrongARM latches decide on LATCH. The encoder
takes the thermometer on the next CLK fall, one period after the sample, as a bubble-corrected Gray
code, and registers the binary code on the CLK rise after that, so CODE follows its sampling edge
by 30 ns, 1.5 periods. Each slice's trim units
feed its preamplifier's outputs at all times, steered to one side or the other by the trim bits.

| Cell | Source | Contents |
|---|---|---|
| track_hold | xschem/track_hold.sch | bootstrapped NMOS switches, 1 pF MIM hold capacitors |
| ladder | xschem/ladder.sch | 32 rppd segments of about 25 Ω from REFP to REFN |
| bias | xschem/bias.sch | diode-connected PMOS master for 10 µA on IBIAS, giving VBP |
| comparator | xschem/comparator.sch, layout/comparator.tcl | dual-pair preamplifier with 22 µA gated tails, 4-bit trim DAC of 15 unit devices, StrongARM, SR latch, neutralising capacitors, 1 pF VBP decoupling |
| clock_buffer | xschem/clock_buffer.sch | inverter chain for one bench clock |
| comparator_array | spice/comparator_array.sp | 31 slices on their taps, with wire loads |
| flash_adc | spice/flash_adc.sp | the macro: all blocks, wire loads and the encoder |
| encoder | rtl/encoder.sv | majority bubble correction, thermometer to Gray, Gray register on CLK falling, Gray to binary, output register on CLK rising |
| model | model/flash_adc_model.sv | real-number model of the macro, with rtl/encoder.sv for its codes |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply and ground |
| INP, INN | input | differential analog input, common mode 0.15 V, 0 to 0.3 V on either pin |
| REFP, REFN | input | references, 0.3 V and 0 V, each driven through 1 Ω or less |
| IBIAS | input | 10 µA bias current drawn from the macro |
| CLK | input | 50 MHz sample clock, tracking while high |
| WAKE | input | preamplifier wake, high from 8 ns to 16.5 ns of each period |
| LATCH | input | comparator decision, high from 13.5 ns to 17.5 ns of each period |
| RST_N | input | active-low reset of the encoder's registers |
| TRIMk_0..TRIMk_3 | input | trim code of comparator k, k = 1 to 31 |
| CODE0..CODE4 | output | output code, registered on CLK rising 30 ns after its sampling edge |

## Results

The figures come from the clean-clone CI run of 2026-12-23 of commit 1908e4d (run A, `.ci/run`,
whose `signoff run` ended SIGNOFF OPEN on both configurations), except where the Run column names
another. Benches that hold the comparator simulate its extracted slice, with the bias cell and the
rest of the converter from their schematics, and the Source column says which. The converter's rows
(sndr, model_agreement, function, power, hold_drift, therm_margin and decision_errors) come from its
64-sample record at −0.5 dBFS, 0.566 V p-p, and not at the 0.6 V p-p full scale. Model figures come
from the model bench at the same corner, whose parameters come from block runs of the extracted slice
and of the schematic track-and-hold driving the array. Trim figures are the worst of 10 mismatch seeds
at each corner, with the codes found at 1.2 V and 27 C, and model figures the worst of 10 model
instances. The encoder's rows are judged once, on the RTL and on the routed encoder at the slow and
fast Liberty corners. Run C is `make crossings` of 2026-12-22 on the same circuit. Rows marked as the
project's own hold figures that the plan and its review ask for beyond the specification.

| Row | Limit | typ | slow | fast | Source | Run |
|---|---|---|---|---|---|---|
| sndr, at −0.5 dBFS | ≥ 28 dB | 31.83 dB | 31.70 dB | 31.98 dB | extracted slice | A |
| model_agreement, SNDR gap to the model at −0.5 dBFS | ≤ 1.5 dB | 0.19 dB | 0.00 dB | 0.11 dB | model and extracted slice | A |
| function, code errors in the record | 0 | 0 | 0 | 0 | extracted slice | A |
| power | ≤ 2 mW at typ | 1.84 mW, 1.95 mW with the encoder's 0.114 mW | 1.45 mW, not judged | 2.50 mW, not judged | extracted slice, and the routed encoder | A |
| function_typ, staircase code errors | 0 at typ | 0 | not run | not run | extracted slice | A |
| trimmed_inl, best-fit INL after trim | ≤ 0.5 LSB | 0.109 LSB | 0.172 LSB | 0.204 LSB | model | A |
| residual_offset, after trim | ≤ 6 mV | 1.25 mV | 2.00 mV | 3.40 mV | extracted slice | A |
| wake_time, timed from the comparator array's own WAKE input, without the macro's WAKE buffer | ≤ 4 ns at slow | not run | 0.22 ns | not run | extracted slice | A |
| track_hold_thd, at full scale | ≤ −50 dBc | −61.1 dBc | −59.7 dBc | −63.1 dBc | schematic track-and-hold driving the extracted slices | A |
| encoder_bench, failures with bubbles and unresolved bits | 0 | 0, one run | | | RTL in Icarus | A |
| encoder_reset, unknown outputs | 0 | 0, one run | | | RTL in Icarus | A |
| encoder_setup_slack | ≥ 0 ns | 5.37 ns at slow Liberty | | | routed encoder | A |
| encoder_hold_slack | ≥ 0 ns | 0.169 ns at fast Liberty | | | routed encoder | A |
| encoder_route_violations | 0 | 0 | | | routed encoder | A |
| decision_errors, own | 0 | 0 | 0 | 0 | extracted slice | A |
| end_level_errors, own | 0 | 0 | 0 | 0 | extracted slice | A |
| end_levels_judged, own | 31 | 31 | 31 | 31 | extracted slice | A |
| unresolved_band, own | ≤ 10 µV at slow | | 0.00035 µV | | extracted slice | A |
| slice_step, own, wrong decisions | 0 | 0 | 0 | 0 | extracted slice | A |
| track_hold_block_thd, own, on a fixed load at mid-scale | ≤ −50 dBc | −58.6 dBc | −59.0 dBc | −62.5 dBc | schematic | A |
| therm_margin, own, to the CLK fall that takes THERM | ≥ 1.5 ns | 15.14 ns | 13.82 ns | 15.60 ns | extracted slice | A |
| trim_carry_spread, own | ≤ 0.1 | 0.091 | 0.094 | 0.082 | extracted slice | A |
| preamp_at_latch, own, on preamp_gain_mv | ≥ 14.8 mV | 11.61 mV | 12.52 mV | 10.17 mV | extracted slice | A, unmet |
| hold_drift, own, at −0.5 dBFS | ≤ 1.9 mV | 5.10 mV | 3.14 mV | 6.84 mV | extracted slice | A, unmet |
| inl_yield, stretch | ≥ 95 % of 200 | 100 % | 100 % | 100 % | model | A |
| model_sfdr, stretch, 4096 points | ≥ 38 dB | 43.1 dB | 42.1 dB | 41.6 dB | model | A |
| offset_sigma_untrimmed, stretch | none | 3.02 mV | 3.28 mV | 3.68 mV | extracted slice | A |
| trim_unit_use, stretch | none | 1.184 mV | 1.019 mV | 1.374 mV | extracted slice | A |
| trim_unit_search, stretch, at 1.2 V and 27 C | none | 1.184 mV | 1.133 mV | 1.253 mV | extracted slice | A |
| comparator DRC and LVS | clean | clean | | | drawn slice | A |

Before trim, at code 8, the model's best-fit INL was 0.58, 0.62 and 0.51 LSB at typ, slow and fast
(worst of 10 instances), and 79 %, 61.5 % and 93 % of the 200 instances were within 0.5 LSB. The
converter bench also prints diagnostics. The ideal SNDR of the held samples was 32.08 dB at typ,
31.76 dB at slow and 32.13 dB at fast. The hold gain fitted to the held samples was 0.984, 0.993 and
0.979, and the sampling delay after the nominal edge −5 ps, 81 ps and −63 ps, while the block runs of
the track-and-hold driving the array that the model takes gave 0.985, 0.993 and 0.979 with −5 ps,
80 ps and −62 ps. The array-loaded track-and-hold bench found its worst THD 2.0 to 2.25 ns after the
sampling edge at each corner. The wake bench's VBP step at slow was 2.92 mV. The StrongARM's
regeneration time constant was 0.155 ns at slow, and its SR latch's 0.43 ns. Every code and decision
was right at the crossings of run C (design notes). The routed encoder's power at 50 MHz was
0.114 mW in the flow's report, so the macro draws about 1.95 mW at typ, within the 2 mW limit and
above the plan's 1.9 mW. The required wake lead is 4.0 ns, from a sweep run once outside CI on the
slice before its StrongARM was made faster and its loads widened, and recorded in the design notes.

The drawn slice measures 90.7 µm by 118.8 µm. doc/datasheet.md holds the ports, timing, trim
procedure, power and results at every corner, with these plots and the transfer curve.

![Model and transistor spectra](doc/spectra.png)

![Comparator thresholds before and after trim](doc/offsets.png)

![The drawn comparator slice](doc/comparator_layout.png)

## Stability and start-up

The specification asks for each feedback amplifier's stability and each self-biased block's start-up
to be shown. Neither applies to this macro. It holds no feedback amplifier, since the track-and-hold
is a bootstrapped switch onto capacitors and the preamplifiers run open loop. It has no self-biased
block, since every bias current is mirrored from the 10 uA that the host drives into IBIAS. The one
positive-feedback element outside the StrongARM, the preamplifier's cross-coupled load, is shorted by
the equaliser while CLK is high in every period, so no state of it survives into the next decision.
The StrongARM is reset while LATCH is low, and its SR latch takes a new state at every decision. Every bench starts its clocks in the tracking phase,
and the converter's operating point is solved from there.

## Setup

The project needs ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts
under FLOW_HOME (or /opt/orfs/flow), Python 3 and the IHP SG13G2 kit under PDK_ROOT, and KLayout for
the layout picture. The plots need matplotlib, which `make plots` installs from PyPI into the
project's environment.
It also needs `signoff`, the sign-off command that judges every row of the specification. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
`signoff/pending`.

Two commands set up a fresh machine. The first converts the 64-sample record at typ and prints the
SNDR, and the second runs the tests.

```
make sim CORNER=typ
make test
```

`.ci/run` installs what it uses, builds everything, runs `make test`, runs `signoff run` on each
configuration in `signoff/` and prints `signoff/pending`. Beside the sign-off it runs the encoder's
test and a 5-sample converter run from a clone under a folder named CapitalCheck, since ngspice
lowercases some paths, and fails if either does.

## Make targets

The CPU column gives the time that each target takes on one core, from the runs named in the design
notes. `make sim` is the longest that a user will meet.

| Target | Action | CPU |
|---|---|---|
| all | netlists from the schematics, the encoder for d_cosim, the model for Icarus and the comparator's extracted netlist, into build/ | about 3 s |
| sim CORNER=… | the converter bench at one corner, with the model on the same record | about 21 min |
| model CORNER=… | the model bench at one corner: block runs, production search on 200 model instances, INL, yield and SFDR before and after trim | 8 to 11 min |
| mc CORNER=… SEEDS=… | the trim bench's mismatch samples at one corner | about 11 min for 10 seeds |
| trim CORNER=… SEEDS=… | the trim bench, with the trim codes written to build/trim/CORNER.csv | as mc |
| test | the Python tests of the measurements, the decisions, the temperature check, the trim search, the model, the encoder and the sweeps | 8 s |
| layout-gds | the comparator slice's layout, build/layout/comparator.gds, from layout/comparator.tcl | seconds |
| layout | the layout, then `signoff run signoff/comparator.toml` (DRC, LVS, extraction, slice_step) | 2 min |
| extract | build/extracted/comparator.merged.spice, the extracted slice with its parallel fingers joined, which the benches simulate | seconds |
| dac-sweep CORNER=… | the thresholds of slice 1 at all 16 trim codes on two seeds, with the smallest step and whether the DAC is monotonic | 6 min |
| wake-lead CORNER=… | the wake-lead sweep of slice 1 with full-scale inputs of alternating sign, and the required lead | 9 to 11 min |
| wake-plot | doc/wake_transient.png from the transient that `make wake-lead CORNER=slow` saved | seconds |
| regeneration CORNER=… | slice 16's StrongARM time constant, the band still unresolved when LATCH falls, the SR latch's time constant and the share of unresolved outputs at the encoder's edge | about 3 min |
| latch-sweep | preamp_gain_mv at every corner and typical power with LATCH from 13.5 ns to 16 ns, into build/latch_sweep/table.md | 18 min, 9 min of wall time |
| crossings | each block's shortest bench, and the array-loaded track-and-hold record, at ss 1.08 V 105 C, ff 1.08 V 105 C, ff 1.32 V −40 C and typical transistors with the passives at either extreme, logs in build/crossings | about 201 min, 40 min of wall time |
| encoder-flow | the encoder through the stock OpenROAD flow, into build/encoder_flow | 1 to 2 min |
| results RUN=… | copies the figures of the last whole `signoff run` into doc/results, naming the run | seconds |
| datasheet | doc/datasheet.md and its plots, from doc/results, `make sim` and `make model` at typ (run first if missing) | seconds, or the model's time |
| layout-png | doc/comparator_layout.png, the drawn slice, from the layout with KLayout | seconds |
| plots | matplotlib in the project's environment, for the plots | seconds |

## Documents

doc/datasheet.md is the datasheet, written by `make datasheet` from the figures that `make results`
keeps in doc/results. doc/design_review.rst keeps the review of the plan and the test that covers each
finding. doc/design_notes.md keeps each design failure met so far, with its cause and fix, the model's
characterisation, the wake-lead sweep and the sign-off's CPU time.
