# Design notes

Each design failure met while building the converter is kept here with its cause and fix. Figures name
the bench and corner that gave them.

## Converter run time

The first converter deck used gear integration with a relative tolerance of 1e-4 and a largest step of
20 ps. One 20 ns period took 190 s of CPU at typ, about 2,000 timepoints, so the 68-period record would
have taken 3.6 hours. The device load took 80 % of that time, about 14 us for each PSP transistor and
Newton iteration, with about 1,950 transistors in the converter. The deck now uses trapezoidal
integration, a relative tolerance of 1e-3 and a largest step of 1 ns, and most timepoints fall at the
six clock edges of each period. In the clean-clone CI run of 2026-12-21 the 68-period record still took
2,618 s at typ, 2,960 s at slow and 2,577 s at fast.

Every converter and staircase log also said "Reducing trtol to 1 for xspice 'A' devices". The
encoder's d_cosim devices make ngspice cut its truncation-error tolerance from 7 to 1 for the whole
circuit. The control variable xtrtol restores it. Two 5-period runs of the converter deck
(`converter.py --samples 1`, scratch copies of the composed deck run side by side on 2026-12-21) gave
the following. The held samples are read 50 ps before each buffered LATCH edge, and the codes 10 ns
after each CLK rise.

| Corner | trtol | Transient iterations | Timepoints | CPU | Largest held-sample change | Codes |
|---|---|---|---|---|---|---|
| typ | 1 | 8,181 | 2,302 | 285 s | | 3 25 9 17 18 |
| typ | 7 | 4,338 | 1,099 | 150 s | 0.113 mV | 3 25 9 17 18 |
| slow | 1 | 9,248 | 2,580 | 323 s | | 2 26 9 18 18 |
| slow | 7 | 4,992 | 1,123 | 173 s | 0.075 mV | 2 26 9 18 18 |

Both changes stay under the 0.2 mV that the agreement with the model can afford, and no code moved, so
the converter and staircase decks set xtrtol to 7. A relative tolerance of 2e-3 on top of it was tried
in the same way and gave no gain (166 s at typ and 176 s at slow), so it was not kept.

The record is now run as two pieces of 32 samples side by side, each with its own three settling
periods and its own input phase, so that together they form the same 64-sample coherent record at
29/64 of fs. This costs four more periods of CPU and halves the record's wall time. A 4-sample run in
two pieces at typ (2026-12-21) gave held samples whose fit to the input sine has a sampling delay of
137 ps, as the whole record had before, so the second piece continues the first one's phase.

## Trim bench applied no trim code

The first trim bench measured a step of 0 mV at typ and returned code 0 for every seed. ngspice's
`alterparam` takes one parameter a command, and the bench had given the delta and the four trim bits
in one command, so only the delta changed. Each parameter now has its own command. The bench then
measured steps of 0.9 to 1.25 mV at typ.

## Wide single-finger PMOS in the clock buffer

A 30 um single-finger PMOS in the clock buffer's last stage drove 3.3 mA, no more than a 16 um
device, and the rising edge stayed at 141 ps at typ and 274 ps at slow. In the kit's models a finger
wider than about 5 um loses drive. The stage is now six fingers of 5 um, which drives about 6 mA and
gives 80 ps edges at typ and 123 ps at slow (scratch run with 0.45 pF on each output).

## Bootstrap bottom plate below ground

At fast the bootstrap capacitor's bottom plate fell to -0.32 V on each track edge, which put 1.70 V
across the release device and 1.64 V across the connecting device. The plate floated between its reset
letting go and the input device turning on, while the capacitor was already lifting the gate. The
plate is now released through a delay stage, the bottom device was widened from 2 to 6 um, the input
device from 2 to 4 um, and the top PMOS narrowed from 4 to 1 um. The dip is now at most -44 mV.

## Delay stage kicked past the rails

A long-channel delay inverter (L = 0.4 um) in the track-and-hold was pushed to -0.22 V and 1.51 V by
its own input edge and the next stage's coupling, 1.54 V across one device at fast. A minimum-length
weak stage driving a larger second stage replaced it.

## Clock edges above the supply (open)

At fast (1.32 V) the clock buffer's OUT reaches 1.345 V and the track-and-hold's internal clock nodes
1.357 V for a few tens of picoseconds at each edge, through the devices' gate-drain capacitance. The
plan allows no device more than VDD apart from the bootstrapped gate, so this stays open. The
bootstrapped switch, the input device and the cascode also see up to 1.42 V to the substrate at fast,
which the bootstrapped gate's allowance covers.

## Batch deck ran its transient twice

The first converter runs took twice the CPU time that a period count predicted. In batch mode ngspice
runs the deck's `.tran` once and then runs it again from the `run` in the `.control` block. Each deck
that uses a control block now ends it with `quit`, so the transient runs once.

## Comparator kickback cut the held signal

The first whole-converter run at typ gave a hold gain of 0.793 against the track-and-hold block's
unloaded 0.995, and an SNDR of 27.7 dB against an ideal 30.0 dB for its held samples. Each StrongARM
decision and each wake edge coupled through the preamplifier's input devices onto the hold capacitors,
31 slices at once. A kick bench with one slice on a 0.5 pF hold node showed the held voltage sagging
by several percent a conversion. Each slice now carries four 2.2 um by 2.2 um MIM capacitors that
cross-couple the preamplifier outputs back to the opposite input, so that the charge through each
input device's gate-drain capacitance is returned with the opposite sign. This follows the
cross-coupled neutralisation of "A 6-bit Low-Power High-Speed Flash ADC using 180 nm CMOS process",
section "New low kick-back noise comparator". The kick bench's sag fell to 0.8 %. The track-and-hold
bench carries the same capacitors as part of its load.

## Ladder taps kicked by the slices

With 250 ohm segments the taps moved by 50 to 85 mV at each latch edge, and comparator 23 decided
wrongly with 8.8 mV of overdrive in the staircase bench at typ. A 1 pF capacitor on each tap fixed it
and 250 fF did not. The segments are now 25 ohm (rppd 20 um by 1.66 um), which also fixes it and
costs 0.11 mW from the reference. The staircase bench at typ then gave every one of its 34 codes.

## Preamplifier gain with a weak cross-coupled load

The first preamplifier sized the cross-coupled NMOS load well under its diode load and gave 11 dB of
static gain, under the 14 dB that the budget of review finding R1 asks for. Diode and cross-coupled
devices of equal size give 19 dB without hysteresis, since the equalisation device resets the
outputs each period.

## Input pair in triode at fast

With the n-well of the PMOS input pair tied to its source, the pair fell into triode at fast near the
bottom of the input range. The n-well is now tied to VDD, whose body effect keeps the pair saturated.

## Equaliser too weak

A narrow equalisation device left part of the previous decision on the preamplifier outputs at the
end of CLK high, against review finding R1. The device was widened until a full-scale input leaves a
few millivolts at the sampling edge (bench slice_step).

## StrongARM reset

The first StrongARM reset only its output nodes, and its internal stack nodes kept charge from the
previous decision. The stack nodes now have their own reset devices, low while LATCH is low.

## Trim DAC steps

Trim units of one device each, at 1, 2, 4 and 8 times the width, gave steps that were not binary.
Each unit is now a number of equal fingers of 0.2 um by 2.1 um. The unit's gating left the current
running on after the tail had stopped, and pull-ups on the gates now stop it at once.

## Kick of the wake edge

The antiphase dummies of review finding R3 first left the VBP step well above its budget, since their
drains did not move as the tail drains do. Their drains now swing against the tail drains, and a
4.3 fF capacitor stands in for the overlap charge that the narrow dummy lacks. The VBP step at slow is
0.36 mV (bench wake).

## Wake bench measured against the pulse end

The first wake bench took the tail current at the end of the WAKE pulse as its active current, which
passes a tail that never reaches its true DC current. The bench now measures each tail's DC current
at the same corner with WAKE held high and VBP settled, and reports the slowest of the 62 tails.

## Offset sigma over the plan's target (open)

The plan targets an offset sigma of 3.5 mV before trim. The signoff run of 2026-12-21 measured
4.42 mV at typ, 3.95 mV at slow and 6.19 mV at fast, from 10 seeds at each corner (bench trim, stretch
row offset_sigma_untrimmed). The worst residual after trim in the same run was 0.87 mV at typ,
1.20 mV at slow and 2.04 mV at fast, within the 6 mV of residual_offset, so the trim range still
covers every seed. The input devices are 5 um2 each, and the latch and trim DAC add offset that the
plan's budget left out. After the offset closure and the drawing, the clean-clone CI run of
2026-12-21 measured 3.52, 2.86 and 5.73 mV on the extracted slice (section on the measured offset),
so typ and fast remain over the target.

## Converter operating point at slow

The first converter run at slow stopped at its operating point: gmin stepping and source stepping
both failed at ss, 1.08 V and -40 C, while the same deck solved at ss and 27 C and at tt and -40 C.
The bench clock started low, so the operating point was solved in hold, with the hold capacitors and
the comparators' input gates on nodes that only leakage defines, and at -40 C that leakage is too
small for the solver. CLK now starts high, the tracking phase, which ties the hold nodes to the input
through the bootstrapped switches. The clock waveform is unchanged after the first 0.1 ns. The
staircase bench uses the same clock.

## Slice step at slow

The slice step bench of review findings R1 and R2 is a row at typ alone. It was run once at slow with
`signoff sim signoff/virta.toml slice_step --corner slow` on 2026-12-21, and slices 1, 16 and 31 each
decided right, with at least 11.8 mV on the preamplifier outputs at LATCH.

## Comparator slice layout

The slice is drawn by layout/comparator.tcl from the kit's Magic generators, one finger to a device
cell, and measures 90.7 um by 123.7 um (11,220 um2). The trim row of fifteen 4.2 um long fingers sets
the width. The matched groups sit on one vertical axis, from the top down: the input quad in two rows
between the two tails, with the clock inverters left of its second row and the wake inverters right of
it, the loads with the equaliser, the StrongARM with the NOR latch, the StrongARM's tail in a row of its
own, the StrongARM's NMOS half between the two halves of the LATCH inverter, the steering switches
between the trim bit inverters, and the trim row across the full width. Each group has its own guard
ring, so the preamplifier's n-wells and the StrongARM's are apart. The neutralising, kick and
decoupling capacitors lie over the upper half on Metal5 and TopMetal1. doc/comparator_layout.png shows
the drawn slice (`make layout-png`).

| Group | Arrangement |
|---|---|
| input quad | two rows of 16 fingers, MA_INP, MB_REFN, MB_INN, MA_REFP repeated, the second row reversed, a dummy at each end |
| loads | two rows of MLOAD_N, MCROSS_N, MCROSS_P, MLOAD_P repeated, the second row reversed, one equaliser finger in the middle of each row |
| trim units | one row of the 15 unit devices, MUNIT0_1 in the middle and the others in mirrored pairs outwards, bit 3 on every other place |
| StrongARM pair | MLATCH_N, MLATCH_P, MLATCH_P, MLATCH_N between dummies, the halves of the latch mirrored about the axis |
| steering switches | MSTEER_N3 to MSTEER_N0 left of the axis and MSTEER_P3 to MSTEER_P0 mirrored right of it |

Each device's width, length and fingers are one line of the table at the top of the script, and the
rows, the rings and the wiring follow from the generated cells' sizes. A change of size is a change of
that line. Every finger's gate and source and drain reach a Metal3 track in the channel above or below
its row through a Metal2 stub, and tracks of one net in different channels meet on a Metal4 trunk. The
trunks' places are written against the axis, a group or a device, so they move with the layout. The
track order keeps the held inputs and VBP next to the devices and away from the switching nets, and
leaves an empty track between nets that switch in opposite directions.

`make layout` draws the slice and runs `signoff run signoff/comparator.toml`. In the clean-clone CI
run of 2026-12-21 its checks took 51 s (DRC 10 s, extraction and LVS 3 s, slice_step 35 s and the
planted swapped gate 4 s), with DRC and LVS clean and the swapped gate caught by LVS. slice_step made
no wrong decision at any corner there. The row is open only because the bias cell has no layout.

## Extracted slice decided wrongly

The first drawn slice passed DRC and LVS, but the extracted slice made 6 to 8 wrong decisions of 27
in slice_step at every corner. Its wiring loaded the differential nodes unevenly. The trim units'
tracks ran the full trim row and up to switches at the far side of the slice, 34 to 48 fF each,
so at code 8 the preamplifier's n side carried three such nodes and its p side one. The decision
nodes differed by 3 fF. The slice is now mirrored about a vertical axis. Each differential net is
split at the axis into halves with trunks of their own, joined on Metal5, and a half shares its track
with its partner's other half, so that both see the same wiring. The net that switches at the sampling
edge (clk_buf) and those that switch at the decision (latch_bar, latch_tail) run on the axis.

## StrongARM offset from its load capacitance

With the decision nodes near 24 fF, 0.4 fF more on decide_n than on decide_p made the StrongARM
decide wrongly at fast on 6 mV of preamplifier output, and 0.2 fF added to decide_p in the extracted
netlist removed the wrong decisions (scratch runs). Two causes were found. A band centred as a whole
had put the StrongARM's NMOS row 0.31 um off the axis, since the inverters beside it differ in width.
The Metal5 bridges of partner nets first lay below their trunks, so that one net's trunks ran longer
than its partner's. The middle group of a band is now centred on the axis, and each bridge lies within
the stretch that its two trunks already cover. The extracted decision nodes are 21.8 and 21.9 fF, and
the stack nodes 9.5 and 9.4 fF.

## Trim unit nodes at slow

At slow the extracted slice still decided wrongly, with 7 to 14 fF on the trim units' nodes. At code
8 units 0 to 2 are steered by PMOS switches whose gates sit at 0 V and whose sources sit near 0.5 V, so
at ss and -40 C the switches are barely on. The charge that the units' nodes carry from standby then
drains into the preamplifier's n side through the integration, as a current of roughly C n UT / t at a
time t after the wake edge. Scaling only these nodes' capacitance in the extracted netlist at slow
showed that 0.7 times them passed with 4.7 mV at LATCH and 0.5 times them with 7.5 mV. The trim row now deals its pairs out from the middle,
smallest unit first, it faces its switches, and the units' tracks come first in each channel with an
empty track beside those that gather several fingers. The nodes are now 6.4, 7.3, 9.6 and 12.1 fF for
units 0 to 3.

| slice_step, 2026-12-21 | typ | slow | fast |
|---|---|---|---|
| wrong decisions, extracted slice (`make layout`) | 0 | 0 | 0 |
| smallest preamplifier output at LATCH, extracted slice | 7.7 mV | 2.3 mV | 6.9 mV |
| smallest preamplifier output at LATCH, schematic (`signoff sim`, `--schematic` at fast) | 13.0 mV | 13.0 mV | 11.8 mV |

The wiring adds 62 fF to each preamplifier output, and the margin at slow is small. The offset closure should count the drawn wiring. The
extracted trim bench at typ (`signoff sim signoff/virta.toml trim --corner typ --samples 2`) gave
residuals of 0.83 and 0.85 mV and took 2.5 minutes a sample.

## Offset closure table

The offset closure was chosen from the table below, which describes the slice as it stood before the
closure (input devices 14 um by 0.36 um in four fingers, loads 4.5 um by 1 um, StrongARM pair 2 um by
0.25 um, LATCH at 13 ns). Operating points come from a transient of one slice at its own taps with
the input at its threshold, read at 12.9 ns while awake (scratch deck on the trim bench's circuit,
`signoff sim` at typ, slow and fast, 2026-12-21). The StrongARM pair carries no current before LATCH,
so its figures are the peak of the evaluation.

Each group's share of the offset sigma is the kit's mismatch coefficient times the simulated
sensitivity of the threshold to that device. The preamplifier's devices were shifted one at a time by
`alter` of delvto and factuo in one ngspice session, and the preamplifier's differential output at
LATCH, divided by its measured gain, gave the input-referred shift. The latch devices were shifted the
same way and their threshold found by bisection of the decision. The coefficients are those of the
kit's low-voltage MOS mismatch library: delvto 2.2 mV um (PMOS) and 3.9 mV um (NMOS), factuo 0.33 %
um and 0.5 % um, each over the square root of the gate area, with 4 nm on the width and 2 nm on the
length.

| Group | Current, uA (typ, slow, fast) | gm/ID, 1/V | Overdrive, mV | Region | Sigma share, mV (typ, slow, fast) | C on each output, fF | Power at typ, uW |
|---|---|---|---|---|---|---|---|
| input quad, 14/0.36 | 11.4, 10.9, 11.8 | 16.4, 19.5, 14.1 | 71, 66, 72 | moderate inversion, saturated (pair at 9 mV: VDS 197, 176, 199 mV against VDsat 139, 113, 168 mV) | 2.09, 2.05, 2.13 | 16.2 (two drains, overlap 6.0 and junction 2.1 each) | carried by the tails |
| diode loads, 4.5/1 | 11.7, 11.0, 12.3 | 13.1, 16.2, 10.4 | 113, 93, 143 | moderate inversion, VGS 352, 417, 283 mV | 2.03, 2.11, 1.88 | 28.3 | carried by the tails |
| cross-coupled loads, 4.5/1 | 12.2, 11.5, 12.6 | 12.9, 16.0, 10.3 | 116, 96, 145 | moderate inversion | 1.99, 2.08, 1.85 | 33.8 (gate of the opposite device, drain, overlap between the outputs) | carried by the tails |
| StrongARM pair, 2/0.25 | peak 41, 12, 85 | 5.3, 10.5, 3.4 at the peak | | strong inversion in evaluation | 1.53, 1.18, 2.11 | 0.7 in reset | with the latch below |
| StrongARM regeneration and reset | | | | | 1.40, 0.54, 3.11 | | 12.5 for the latch, SR latch and local clocks |
| trim units, 0.2/2.1 fingers | 0.187, 0.169, 0.210 a finger | 9.7, 11.9, 8.0 | 180, 152, 214 | strong inversion | 0.13, 0.13, 0.14 at code 8 | 2.0 (gating switch) | 1.7 |
| neutralising capacitors, MIM 2.2/2.2 | none | | | | none with the inputs driven through 50 ohm | 15.2 (two a node) | none |
| tails, 8/0.5 with switch and standby device | 20.1, 19.2, 20.7 | 10.2, 11.7, 9.0 | 165, 150, 175 | saturated | under 0.01 | none | 24.0 awake, 6.6 standby |
| equaliser 10/0.13 and wire | none | | | | 0.01 | 13.3 | none |

The sums are 4.09, 3.83 and 5.06 mV at typ, slow and fast, beside the 10-seed sigma of 4.78 mV at typ
(`signoff sim signoff/virta.toml trim --corner typ --samples 10`, 2026-12-21) and 4.42, 3.95 and
6.19 mV in the sign-off run of the same date. The preamplifier's gain at LATCH in the same deck was
3.25, 3.57 and 2.89, and each output carried about 110 fF.

Three conclusions follow. The loads together outweigh the input quad, and their gate area sits on the
outputs, so their area cannot grow without a later LATCH. The StrongARM reaches the input through a
gain of only about 3, and at fast its small regeneration devices (1/0.13 PMOS and 0.5/0.13 NMOS) are
the largest single group, so the whole latch is enlarged, which costs little output capacitance. The
trim units add little offset at code 8, but their carry step is set by the unit fingers' width and
threshold mismatch, 3.3 % and 2 % for a 0.2 um finger, which is why the carry step spread.

## Offset closure

The closure took the table's three conclusions in turn. The input quad was widened so that its higher
gm/ID refers less of the loads' mismatch to the input, the loads were made larger at a W/L that keeps
the pair at 9 mV saturated, the StrongARM was enlarged where it costs no power, and LATCH was moved to
15 ns to pay for the added output capacitance. Every figure in this section is from the schematic,
without the drawn slice's wiring, and names its run. All runs are of 2026-12-21.

| Device | Before | After | Reason |
|---|---|---|---|
| MA_INP, MA_REFP, MB_INN, MB_REFN | 14/0.36, 4 fingers | 28/0.36, 8 fingers of 3.5 um | gm/ID from 16 to 19 at typ, quad sigma from 2.1 to 1.5 mV |
| MLOAD_N, MLOAD_P, MCROSS_N, MCROSS_P | 4.5/1, 1 finger | 5/1, 4 fingers of 1.25 um | larger area at W/L 5, VGS 0.30 V at fast |
| MTAIL_A, MTAIL_B | 8/0.5, 20 uA | 9/0.5, 2 fingers, 23 uA | gain at LATCH within 1.8 mW |
| MSWITCH_A, MSWITCH_B | 4/0.13 | 5/0.13 | the larger tail current |
| MSTANDBY_A, MSTANDBY_B | 1/0.5, 2.8 uA | 0.3/0.5, 0.8 uA | power |
| CNEUT_A, CNEUT_B | MIM 2.2 um square | MIM 2.9 um square, 13 fF | drain-gate capacitance of the wider input devices |
| CNEUT_AREF, CNEUT_BREF | MIM 2.2 um square | removed | the 25 ohm ladder holds the taps, and each output sheds 7.6 fF |
| MUNIT0 to MUNIT3 | 0.2/2.1 fingers in 4 devices | 15 devices MUNIT0_1 to MUNIT3_8 of 0.6/4.2 | carry step sigma under 10 %, a unit of about 1 mV at typ |
| MSTEER_P0 to MSTEER_P3 | NMOS 2/0.13 | PMOS 0.5/0.13 with the bit's complement | the NMOS switch did not pass the unit current at slow |
| MTRIM0P/N to MTRIM3P/N | none | inverters 1/0.13 and 0.5/0.13 | complements of the trim bits |
| MGATE_N, MGATE_P | 2/0.13 | 5/0.13 | steering nodes settle within the 2 ns from WAKE to sampling |
| MKICK_TRIM | none | PMOS 4.8/2 from VBP to wake_buffered | returns the trim units' charge on VBP at the wake edge |
| MLATCH_N, MLATCH_P | 2/0.25 | 4/0.5, 2 fingers | StrongARM offset |
| MREGEN_PP, MREGEN_PN | 1/0.13 | 1/0.26 | StrongARM offset |
| MREGEN_NP, MREGEN_NN | 0.5/0.13 | 1/0.5 | StrongARM offset |
| Chold_p, Chold_n (track-and-hold) | MIM 18.2 um square, 0.5 pF | MIM 25.7 um square, 1 pF | hold drift and the gates' nonlinear capacitance |

The clock nets of the slice are now named clock_bar, clock_buffered, wake_buffered, wake_bar and
latch_bar, as in the track-and-hold.

## Clock timing

The closure first moved LATCH from 13 ns to 15 ns and paid for it with a later WAKE, so that the
wake lead and the tails' awake time stayed at 7 ns and 10 ns. The drawn slice then left too little
time for THERM at slow (section on THERM margin at slow), and LATCH now rises at 13.5 ns, with WAKE
falling 3 ns later. Every deck that drives a slice has these edges (converter_fixture.sp, trim.sp,
slice_step.sp, wake.sp), and slice_step reads each decision in the nanosecond before the next LATCH.

| Signal | High | Closure | First circuit |
|---|---|---|---|
| CLK | 0 to 10 ns | 0 to 10 ns | 0 to 10 ns |
| WAKE | 8 to 16.5 ns | 8 to 18 ns | 6 to 16 ns |
| LATCH | 13.5 to 17.5 ns | 15 to 19 ns | 13 to 18 ns |

The figures below in this section are of the closure's timing.

The latest THERM change came at 17.1 ns at slow and 16.3 ns at typ in a scratch run of the
track-and-hold, ladder and array (2.9 ns and 3.7 ns before CLK rises), and the converter's
therm_margin_ns was 3.97 ns at typ, 3.63 ns at slow and 4.22 ns at fast in the short runs below.

Typical power was estimated from a single slice's supply current over one period with its input 0.2 V
from threshold, as most slices in a record are. The first circuit drew 44.3 uA there and 1.577 mW in a
6-sample converter run with the new timing, and the final slice draws 48.2 uA, which predicts 1.72 mW
from the slices' extra 3.9 uA and 0.075 mW of extra clock and hold power that the first estimate
missed. The converter's 6-sample run at typ gave 1.798 mW (`signoff sim` of the converter bench with
`--samples 6 --pieces 1` and `--schematic`, 277 s of ngspice CPU). The encoder's 0.05 mW is not in
that figure. An earlier cut with 25 uA tails and an 8 um StrongARM pair gave 1.991 mW, over the 1.8 mW
target, and was cut back.

## Measured offset, trim range and residual

`signoff sim signoff/virta.toml trim --corner C --samples 10 --schematic`, then
`benches/mismatch_summary.py` as in `make mc`:

| Corner | Sigma before trim | Mean unit at use | Range | Carry step sigma/mean | CPU |
|---|---|---|---|---|---|
| typ | 2.80 mV | 1.133 mV | 6.06 sigma | 0.069 | 1,485 s |
| slow | 2.95 mV | 0.978 mV | 4.97 sigma | 0.081 | 1,557 s |
| fast | 2.57 mV | 1.313 mV | 7.66 sigma | 0.065 | 1,071 s |

This run's unit at 1.2 V and 27 C and its residuals were dropped, since its search ran at the
corner's temperature (section on the trim search's temperature).

The predicted sigma from the kit's coefficients and the sensitivities of the final slice (the method
of the closure table) is 2.94, 2.87 and 3.32 mV at typ, slow and fast, with the loads 2.4, 2.4 and 2.3 mV, the quad 1.5 mV and the StrongARM 0.9, 0.5 and 1.9 mV (scratch run, 2026-12-21). The trim units' share at code 8 is about 0.1 mV. The trim bench now runs one period for each
decision with the SR latch reset by an initial condition. A scratch run with the latch left to settle
from its operating point moved a seed's offset by 0.25 mV, because the latch's state changes the load
on the StrongARM's outputs, so every run now starts from the same state.

On the extracted slice with the 10/0.5 loads and the search at 1.2 V and 27 C, the clean-clone CI
run of commit 1908e4d on 2026-12-23 gave the figures below (10 seeds a corner, LATCH at 13.5 ns, range
as 15 mean units at use over sigma, carry step as its mean over the seeds).

| Corner | Sigma before trim | Mean offset | Mean unit at use | Mean unit at 1.2 V, 27 C | Range | Carry step, mean and sigma/mean | Worst residual |
|---|---|---|---|---|---|---|---|
| typ | 3.02 mV | -0.53 mV | 1.184 mV | 1.184 mV | 5.88 sigma | 2.03 mV, 0.091 | 1.25 mV |
| slow | 3.28 mV | -0.83 mV | 1.019 mV | 1.133 mV | 4.66 sigma | 1.80 mV, 0.094 | 2.00 mV |
| fast | 3.68 mV | -0.05 mV | 1.374 mV | 1.253 mV | 5.60 sigma | 2.25 mV, 0.082 | 3.40 mV |

Sigma at fast is over the plan's 3.5 mV, within the 24 % that 10 seeds resolve, and the range covers
at least 4.5 sigma at every corner. The carry step is short of two units by 14 % at typ, 12 % at slow
and 18 % at fast, for the cause given under the carry step on the drawn slice below, and its spread
meets the row trim_carry_spread at every corner, with 0.006 to spare at slow.

The same seeds on the slice with 5/1 loads and 2.9 um neutralisers (clean-clone CI run of commit
1b898c7 on 2026-12-22) had given sigmas of 3.10, 3.14 and 3.70 mV, mean offsets of 1.50, 1.32 and
2.22 mV, carry steps of 1.72, 1.57 and 1.85 mV with spreads of 0.058, 0.061 and 0.056, and worst
residuals of 1.48, 1.65 and 3.50 mV. The StrongARM's interleaved pair took most of the layout's
systematic offset out at fast (section on the StrongARM pair's drains).

The run of 2026-12-21 on the slice before the faster StrongARM had given sigmas of 3.52, 2.86 and
5.73 mV and worst residuals of 1.31, 1.27 and 2.13 mV. Its units at 1.2 V and 27 C (1.198, 1.012 and
1.405 mV) and its residuals came from searches at the corner's own temperature, so they are not
comparable with the table above.

## Integrated gain at LATCH

slice_step's smallest preamplifier output at LATCH for 4.69 mV from the ideal threshold, with slices at
code 8, from `signoff sim signoff/virta.toml slice_step --schematic`:

| Run | typ | slow | fast | ss, 1.08 V, 105 C | ff, 1.08 V, 105 C |
|---|---|---|---|---|---|
| preamp_min_mv, first circuit, LATCH at 13 ns (typ after the finger split, the rest before it) | 12.59 | 11.8 | not run | 9.6 | 9.4 |
| preamp_min_mv, first circuit, LATCH at 15 ns and WAKE from 6 ns | 18.0 | 19.1 | 15.6 | 15.1 | 14.1 |
| preamp_min_mv, final slice | 18.61 | 19.39 | 15.29 | 13.42 | 13.57 |
| preamp_gain_mv, final slice | 24.85 | 26.38 | 21.46 | 18.59 | 19.25 |

The row preamp_at_latch holds preamp_min_mv to 14.8 mV at the three corners. At the two hot crossings
at 1.08 V the final slice misses 14.8 mV by about 1.3 mV. Code 8 lowers a slice's threshold by one
unit, so the sample 4.69 mV below the ideal threshold lies only 4.69 mV less one unit below the
slice's own threshold, and the unit at 105 C is about 1.4 mV, because the input pair's gm/ID falls
with temperature while the unit current does not. The bench now also prints preamp_gain_mv, half the
sum of the margins of a pair of opposite samples, which is the output for 4.69 mV about the threshold
at its code with the previous sample's memory kept. It is 18.6 mV at the worst crossing, so the
integrated gain is about 4, above the 10 dB of review finding R1. Three cuts were tried against the
crossings: LATCH at 15 ns alone (14.1 mV at ff and 1.08 V), the wide quad with 25 uA tails and the
first circuit's trim units (15.3 mV at both, but with a unit too small for the range at slow and tails
that took typical power near 2 mW),
and the final slice (13.4 mV). A larger unit is what the range at slow needs, so the crossings stay
open unless the unit is made to follow the input pair's gm.

## Residual budget

The codes are found at 1.2 V and 27 C and used at the corner, so the residual at use is the search's
own quantisation plus two moves between the conditions: the unit's, which scales the correction, and
the offset's own. The budget below is worked at 2.5 sigma of correction from the clean-clone CI run of
commit 1b898c7, on the slice with 5/1 loads, and was not worked again on the present slice. The
offset's move is measured from the same run. For each seed the correction that its code gives at
1.2 V and 27 C, (2c - 15) times the unit there, is taken from its offset at use, and the spread of that difference over the 10 seeds is 0.58 mV at typ, where the two
conditions are the same and only the quantisation and the DAC's steps act, 1.06 mV at slow and 1.90
mV at fast. Taking typ's part out in quadrature leaves an offset move of 0.89 mV at slow and 1.81 mV
at fast for one sigma.

| Term | slow | fast |
|---|---|---|
| correction at 2.5 sigma of the offset at use | 7.85 mV | 9.25 mV |
| its move from search to use, from the unit ratio (-10.4 %, +9.9 %) | 0.82 mV | 0.92 mV |
| search quantisation at use, the test input 1 mV above the tap against a step of 2.29 mV and 2.53 mV at search | 1.16 mV | 1.68 mV |
| carry's mismatch, 2.5 sigma of the carry step's spread over a half step | 0.12 mV | 0.13 mV |
| the offset's own move, 2.5 sigma | 2.2 mV | 4.5 mV |
| sum, every term at its worst | 4.3 mV | 7.2 mV |
| root sum of squares | 2.6 mV | 4.9 mV |

At slow the sum is inside the plan's 4.6 mV. At fast the offset's own move between 27 C and 1.32 V
and 105 C sets the budget. Taken at its worst with every other term the sum passes the 6 mV of the
row, and the root sum of squares is 4.9 mV against the plan's 4.6 mV. The worst of the 10 seeds was
3.50 mV at fast (sample 4, whose offset moved by about -3 mV between the conditions), so the row is
met, but with less margin than its budget asks. The model bench, whose instances draw the offset at
each condition with the sigmas and correlation of six seeded slices (0.93 at fast), gave a worst
residual of 5.45 mV over its 10 instances at fast and 2.31 mV at slow, against the trim bench's 3.50
and 1.65 mV. At slow the two agree within review finding R10's 1 mV.

The earlier budget had put the offset's move at 0.9 mV at fast, from the StrongARM's share and a
common-mode shift, and the units' move at 1 %. Both came from the trim runs whose search ran at the
corner's temperature, so neither move was in them, and that budget was dropped. The offset's move at
fast was not traced to a device group. A smaller sigma at fast would shrink it in proportion.

## Trim DAC matching and sweeps

Each unit finger is a separate instance, so each draws its own width, length, threshold and current
factor. At 0.6/4.2 a finger's current sigma is about 1.6 % at typ and 1.9 % at slow, and the carry
step, the difference of eight fingers and seven, has about sqrt(15) times that. One row of 15 fingers
in a symmetric order, as drawn already, keeps each binary weight centred.

One scratch run at each corner swept all 16 codes on seeds 1 and 2 (the trim bench's circuit, 20 uV
bisection). Every DAC was monotonic. Thresholds of seed 1 in mV, code 0 first:

| Corner | Thresholds | Smallest step |
|---|---|---|
| typ | 20.15, 17.85, 15.53, 13.24, 10.95, 8.68, 6.35, 4.08, 1.95, -0.32, -2.66, -4.93, -7.22, -9.50, -11.83, -14.12 | 2.13 mV (7 to 8) |
| slow | 17.47, 15.48, 13.45, 11.47, 9.49, 7.51, 5.50, 3.52, 1.72, -0.26, -2.28, -4.26, -6.24, -8.22, -10.23, -12.22 | 1.80 mV (7 to 8) |
| fast | 23.25, 20.61, 17.92, 15.29, 12.64, 10.01, 7.34, 4.70, 2.22, -0.42, -3.09, -5.72, -8.37, -11.01, -13.69, -16.34 | 2.48 mV (7 to 8) |

Seed 2's smallest steps were 2.19, 1.87 and 2.55 mV. The 7-to-8 step is 6 to 9 % below the others
at every corner and on both seeds, a systematic shortfall of the eight-finger bit that the search
absorbs. A sweep took about 190 threshold runs, 7 minutes a seed.

The final slice, with the trim ungated and drawn, was swept again on its extracted netlist (`make
dac-sweep` at each corner, seeds 1 and 2, the same 20 uV bisection). Every DAC was monotonic.
Thresholds of seed 1 in mV, code 0 first:

| Corner | Thresholds | Smallest step, seeds 1 and 2 |
|---|---|---|
| typ | 15.43, 12.75, 10.49, 7.79, 5.75, 3.02, 0.64, -2.54, -4.07, -6.37, -8.53, -11.13, -13.10, -15.74, -17.98, -20.64 | 1.53, 1.96 mV |
| slow | 11.99, 9.75, 7.78, 5.54, 3.71, 1.44, -0.65, -3.12, -4.67, -6.68, -8.58, -10.81, -12.62, -14.86, -16.82, -19.08 | 1.55, 1.77 mV |
| fast | 19.60, 16.42, 13.79, 10.59, 8.31, 5.07, 2.35, -0.99, -2.82, -5.76, -8.22, -11.29, -13.48, -16.59, -19.13, -22.28 | 1.83, 2.08 mV |

The steps alternate, larger where bit 0 sets (2.7 mV at typ) than where it clears (2.0 to 2.4 mV),
and the 6-to-7 step is the largest and the 7-to-8 step the smallest. So bit 0 acts as about 1.1
units and the carry falls short, the same shortfall that the row trim_carry_spread sees. Each
corner took about 3 minutes a seed.

## Carry step on the drawn slice

The carry's shortfall comes from the drawn wiring. The DAC sweep's bench without mismatch (slice 1 at
typ, all 16 codes, one scratch run a netlist on 2026-12-21, about 3 minutes each) gives steps within
0.03 mV of 2.35 mV on the schematic and on the extracted slice with its wiring capacitance removed.
Removing one group of extracted capacitors at a time found the part that matters. Steps in mV:

| Netlist | 0 to 1 | 3 to 4 | 6 to 7 | 7 to 8 | 8 to 9 |
|---|---|---|---|---|---|
| schematic | 2.35 | 2.36 | 2.34 | 2.35 | 2.32 |
| extracted slice as signed off | 2.63 | 2.07 | 3.05 | 1.78 | 2.18 |
| the same with the fingers left unjoined | 2.64 | 2.05 | 3.05 | 1.77 | 2.19 |
| without any wiring capacitance | 2.36 | 2.36 | 2.35 | 2.32 | 2.35 |
| without the 8 capacitors between the units' nodes and the outputs | 2.37 | 2.39 | 2.79 | 2.30 | 1.93 |
| without the capacitors between the units' nodes | 2.62 | 2.09 | 3.03 | 1.84 | 2.17 |
| without the units' capacitance to the rails and VBP | 2.61 | 2.14 | 3.00 | 1.88 | 2.15 |
| with only the units' capacitors kept | 2.55 | 2.10 | 2.52 | 1.96 | 2.53 |

Each unit's node couples to both outputs, mostly along the steering switches' source and drain
stubs, by 3.1, 2.7, 1.9 and 0.9 fF for bits 0 to 3 summed over both outputs, whatever the bit's
weight. The node is held only by its switch, so the charge that the outputs' moves put on it flows
into the output that its bit steers to. Each bit thus adds a term that is not binary, and bit 0 acts
as about 1.1 units while the carry falls short.

Without those 8 capacitors, codes 7 and 8 still sit about 0.4 mV low. That part comes from the bench.
Each decision runs one period from an operating point in which the trim currents latch the
preamplifier's cross-coupled load, and at codes 7 and 8 alone the imbalance is one unit and the latch
weak. The same bench decided in a second period gave a 7-to-8 step of 1.83 mV on the slice as signed
off (1.78 mV in one period), and 2.39 mV with attempt 2 below (2.31 mV).

| Attempt | Units to outputs, bits 0 to 3, fF | Steps 0 to 1, 3 to 4, 7 to 8, no mismatch, mV | trim_carry_spread, 10 seeds, typ, slow, fast | preamp_min_mv, typ, slow, fast | Kept |
|---|---|---|---|---|---|
| slice as signed off | 3.12, 2.73, 1.87, 0.86 | 2.63, 2.07, 1.78 | 0.124, 0.089, 0.069 | 8.54, 7.75, 7.47 | |
| 1. steering switches in pairs N0 P0 N1 P1 along the row, and the units' tracks beyond the outputs' tracks and their shield | 2.24, 1.80, 1.71, 2.23 | 2.56, 2.21, 2.03 | 0.077, 0.066, 0.062 | 8.01, 7.15, 6.80 | no |
| 2. attempt 1 with steering switches of 1, 2, 4 and 8 fingers of 0.5/0.13 | 2.21, 4.45, 9.01, 16.9 | 2.58, 2.56, 2.31 | 0.099, 0.085, 0.081 | 7.21, 5.97, 5.99 | no |
| 3. half-size dummies of the equaliser on clock_bar, added to the netlist | as signed off | 2.65, 2.07, 1.81 | not run | 7.95, 8.25, 6.88 | no |
| 4. 20, 40, 80 and 160 fF from each unit's node to VDD, added to the netlist | as signed off | 2.61, 1.75, 1.63 | not run | not run | no |
| 5. steering switches 0.5 um long instead of 0.13 um, in the netlist | as signed off | 2.73, 1.96, 1.59 | not run | not run | no |
| 6. the units' tracks in reverse order, unit0 nearest the switches | 2.21, 2.41, 2.24, 1.57 | 2.53, 2.24, 1.91 | not run | 8.36, 7.63, 7.23 | no |

The first row's spreads and preamp_min_mv come from the clean-clone CI run. The attempts' spreads
come from `signoff sim signoff/virta.toml trim --samples 10` and their preamp_min_mv from `signoff sim
signoff/virta.toml slice_step` in scratch clones, and attempt 3's from the composed slice_step deck
with the edited netlist. Attempt 3 removed the outputs' 23 mV dip at the CLK fall and left the steps
as they were, so the term is not set by the common mode's move while the preamplifier integrates.
Attempts 4 and 5 make the units' nodes slower and the term larger, and attempt 2, which gives every
bit the same current density and a coupling in proportion to its weight, makes it binary. Attempt 2
met the row at every corner, but its 30 switch fingers and their couplings cut preamp_min_mv by 16 to
23 %, further from the row preamp_at_latch, and the comparator configuration's slice_step at slow
stopped there with "timestep too small". It was not kept. The trim search absorbs the shortfall, and
every seed trims to 2.13 mV or better against 6 mV.

Even a binary DAC leaves the row near its limit. At 1.6 % a finger the carry's sigma is sqrt(15) times
that, 6.2 % of a step. The extracted netlist joins each bit's fingers into one device of m copies, and
the kit draws one width error (4 nm on 0.6 um) for all copies of a device, which by the same
coefficients makes it about 8 %.
A redrawn slice also reorders the extracted netlist, so each seed's draws fall on other devices, and
10 seeds give a sigma to within about 24 %. Attempt 1 raised the sigma before trim at typ from 3.52 to
4.90 mV though it moved no device of the quad, the loads or the latch, most likely by that reordering.
So the attempts are compared by their steps without mismatch, and the spreads are only a check. The
lever left is a larger unit finger, which the row's length across the slice does not allow without a
second trim row.

With the faster StrongARM and the trim search at 27 C the row is met at every corner: 0.058 at typ
(`make mc CORNER=typ SEEDS=10`), 0.061 at slow and 0.056 at fast (`make mc` at those corners on the
same slice, the StrongARM's section), all on 2026-12-22. The trim units, their switches and their
wiring were not changed, so most of the fall from 0.124 is likely the reordering of the extracted
netlist's draws that the paragraph above describes, and the steps without mismatch were not measured
again. The row stays a gate at its limit of 0.1.

## WAKE's fall during the decision (R11)

The trim bench at slow on seeds 1 and 2 (`trim.py` and `trim.py --wake-fall 19` under a scratch
configuration, one period, schematic) gave the same codes and the same residuals with WAKE falling
at 18 ns, 3 ns after LATCH rises, and at 19 ns, with LATCH's fall: -0.1927 mV and +0.8198 mV in both.
The StrongARM has decided well before 18 ns.

## Wake lead

The wake lead is LATCH's rise less WAKE's rise, 5.5 ns in the present timing (section on clock
timing). The datasheet states the required lead, the shortest lead at which the comparator's
threshold moves by less than 1 mV with full-scale inputs of alternating sign.

`make wake-lead CORNER=C` sweeps the lead on slice 1, extracted, with the bias cell from its
schematic, as the trim bench holds them. It runs `signoff sim benches/sweeps/wake_lead.toml
wake_lead --corner C` outside the sign-off. LATCH keeps its rise at 13.5 ns and WAKE its fall at
16.5 ns, while WAKE's rise moves from 8 ns to 13 ns, for leads from 5.5 ns down to 0.5 ns in steps
of 0.25 ns. Leads under 3.5 ns put WAKE's rise after the sampling edge. Each decision is a run of two
periods. The first period holds a full-scale differential input of +0.3 V or -0.3 V, on which the
slice decides. At the second period's sampling edge the input steps to the value under test, as in
slice_step, and the SR latch is read after the second LATCH has fallen. The threshold is bisected on
that input at trim code 8 to 25 uV, and is given above slice 1's ideal threshold of -281.25 mV.

T+(L) and T-(L) are the thresholds at lead L after a positive and after a negative full-scale period.
The move is the threshold's change from the nominal lead under the same history,
M+(L) = T+(L) - T+(5.5 ns) and M-(L) = T-(L) - T-(5.5 ns). The required lead is the shortest swept
lead at which both moves are under 1 mV in magnitude, there and at every longer swept lead. The bench
also prints the shortest lead whose own moves are under 1 mV, which is shorter where the moves are not
monotonic in the lead. Each corner's sweep runs each history in three blocks of seven leads on three
ngspice processes of one thread, with the trim bench's settings (100 ps step, gear integration and a
relative tolerance of 1e-4 from the configuration), and one more run for the transient below.

| Lead | T+, slow | T-, slow | M+, slow | M-, slow | M+, typ | M-, typ | M+, fast | M-, fast |
|---|---|---|---|---|---|---|---|---|
| 5.50 ns | -1.855 | -0.473 | 0 | 0 | 0 | 0 | 0 | 0 |
| 5.25 ns | -1.754 | -0.434 | 0.102 | 0.039 | 0.055 | 0.055 | 0.117 | 0.133 |
| 5.00 ns | -1.613 | -0.387 | 0.242 | 0.086 | 0.148 | 0.148 | 0.211 | 0.242 |
| 4.75 ns | -1.418 | -0.332 | 0.438 | 0.141 | 0.250 | 0.250 | 0.359 | 0.391 |
| 4.50 ns | -1.199 | -0.270 | 0.656 | 0.203 | 0.375 | 0.375 | 0.484 | 0.531 |
| 4.25 ns | -1.004 | -0.199 | 0.852 | 0.273 | 0.508 | 0.508 | 0.664 | 0.680 |
| 4.00 ns | -0.863 | -0.137 | 0.992 | 0.336 | 0.633 | 0.617 | 0.805 | 0.805 |
| 3.75 ns | -0.848 | -0.121 | **1.008** | 0.352 | 0.750 | 0.703 | 0.914 | 0.961 |
| 3.50 ns | -1.559 | -0.691 | 0.297 | -0.219 | -0.039 | -0.008 | 0.187 | 0.219 |
| 3.25 ns | -1.840 | -0.895 | 0.016 | -0.422 | -0.430 | -0.398 | -0.219 | -0.250 |
| 3.00 ns | -2.004 | -0.965 | -0.148 | -0.492 | -0.437 | -0.484 | 0.055 | -0.180 |
| 2.75 ns | -2.191 | -1.059 | -0.336 | -0.586 | -0.469 | -0.578 | 0.305 | -0.133 |
| 2.50 ns | -2.434 | -1.176 | -0.578 | -0.703 | -0.523 | -0.727 | 0.656 | -0.063 |
| 2.25 ns | -2.730 | -1.316 | -0.875 | -0.844 | -0.633 | -0.898 | **1.047** | -0.047 |
| 2.00 ns | -3.121 | -1.504 | **-1.266** | **-1.031** | -0.797 | **-1.172** | **1.500** | -0.047 |
| 1.75 ns | -3.660 | -1.777 | **-1.805** | **-1.305** | **-1.055** | **-1.586** | **2.102** | -0.133 |
| 1.50 ns | -4.410 | -2.168 | **-2.555** | **-1.695** | **-1.477** | **-2.211** | **2.961** | -0.289 |
| 1.25 ns | -5.527 | -2.754 | **-3.672** | **-2.281** | **-2.141** | **-3.125** | **4.297** | -0.656 |
| 1.00 ns | -7.340 | -3.707 | **-5.484** | **-3.234** | **-3.203** | **-4.609** | **6.484** | **-1.188** |
| 0.75 ns | -10.301 | -5.324 | **-8.445** | **-4.852** | **-4.961** | **-7.195** | **10.633** | **-2.227** |
| 0.50 ns | -15.363 | -8.387 | **-13.508** | **-7.914** | **-8.086** | **-12.164** | **18.602** | **-4.070** |

Figures are in mV, and moves of 1 mV or more are in bold. The runs were made one at a time on
2026-12-21 with the commands below, on a machine shared with other jobs. Their CPU times vary with that
load, and an earlier run at slow with the same figures took 794 s.

| Corner | Command | CPU | Wall time | Required lead | Shortest passing lead |
|---|---|---|---|---|---|
| slow, ss, 1.08 V, -40 C | `make wake-lead CORNER=slow` | 558 s | 3 min 15 s | 4.0 ns | 2.25 ns |
| typ, tt, 1.2 V, 27 C | `make wake-lead CORNER=typ` | 615 s | 3 min 31 s | 2.25 ns | 2.25 ns |
| fast, ff, 1.32 V, 105 C | `make wake-lead CORNER=fast` | 639 s | 3 min 51 s | 2.5 ns | 2.5 ns |

The required wake lead is 4.0 ns, set by slow, against the 5.5 ns of the present timing. The moves
grow steadily as the lead shortens from 5.5 ns, and after a positive period at slow they reach
0.99 mV at 4.0 ns and 1.01 mV at 3.75 ns. At 3.5 ns, where WAKE's rise meets the sampling edge, they
fall back to 0.30 mV, and they stay under 1 mV down to 2.25 ns before growing to 13.5 mV at 0.5 ns.
The move at 3.75 ns lies within the bisection's resolution of the limit, since each move is known to
about 25 uV, so leads from 2.25 ns to 3.5 ns pass as well. The band from 3.5 ns to 4.0 ns is marginal
at slow, and 4.0 ns is the lead that the datasheet can state. Typ and fast show the same step at
3.5 ns, with their largest moves above it at 3.75 ns (0.75 mV and 0.96 mV).

For leads of 3.5 ns and more the tails are awake before the equaliser opens at 10 ns, so the
preamplifier integrates the input from the sampling edge to LATCH whatever the lead, and the lead only
sets how long the tails run while the outputs are shorted. Shorter leads shorten the integration itself,
and from 2 ns down the threshold moves by more than 1 mV at slow, and by 4 to 19 mV at 0.5 ns. The
memory of the full-scale period, T- - T+ at the nominal lead, is 1.38 mV at slow, -1.31 mV at typ and
-2.46 mV at fast. Why its sign differs at slow, and why the moves rise towards 3.75 ns, was not looked
into. The sweep holds one period of history and one slice at code 8, without mismatch.

The transient for the datasheet is one run at slow at the nominal lead, whose first period holds a
positive full-scale input and whose second period, the one drawn, holds slice 1's ideal threshold. The
sweep saves WAKE at the slice's pin and the current of each tail's VBP device, found in the simulated
netlist as the wake bench finds them. Both tails settle at 20.4 uA and are within 5 % of it 0.21 ns
after WAKE crosses half the supply, which agrees with the wake bench's 0.22 ns. `make wake-lead
CORNER=slow` writes the data to build/wake_lead/slow/wake_transient.csv, which is not kept, and
`make wake-plot` draws doc/wake_transient.png from it with datasheet/wake_transient.py. Each corner's
printed table is kept as doc/results/wake_lead_CORNER.txt, copied from build/wake_lead/CORNER/table.txt,
and the datasheet takes the required lead from it.

![Preamplifier tails at the WAKE edge](wake_transient.png)

## Hold-phase drift (open)

The held differential still moves by more than 1.9 mV between 0.6 ns after the sampling edge and
LATCH. A scratch deck of the track-and-hold, ladder, bias and array with stepped inputs measured the
drift at six levels, and the converter bench's hold_drift_mv judged the final slice.

| Attempt | typ | slow | fast |
|---|---|---|---|
| first circuit, LATCH at 13 ns (scratch deck) | 6.2 | 15.0 | 9.3 |
| no neutralising capacitors, first circuit | 42.5 | 46.5 | 41.3 |
| neutralising capacitors 1.5 times larger, first circuit | 23.8 | 39.1 | 10.3 |
| wide quad, 2.9 um neutralisers on the hold lines only | 14.4 | 8.6 | not converged |
| same with MOS neutralisers (PMOS 14/0.13, source and drain on the opposite output) | 18.8 | 15.4 | 25.8 |
| same with 1 pF hold capacitors | 11.3 | 7.2 | 22.3 |
| 20 um quad, 1 pF hold capacitors | 9.0 | 6.6 | 19.6 |
| final slice, converter hold_drift_mv, 6 samples | 7.52 | 6.01 | 17.39 |
| drawn final slice, whole record of the clean-clone CI run | 5.60 | 9.76 | 6.32 |

The drawn final slice carried two causes. Within 2 ns of the sampling edge a slice far from its
threshold steers its whole tail current to one output, and its cross-coupled load pulls the other to
ground. The neutralising capacitor cancels only the overlap part of the input device's drain-gate
capacitance, and the cancellation moves with the corner because the MIM capacitor and the MOS overlap
do not track. At full scale the conducting input device on a held line near 0 V sat in triode, and
its larger drain-gate capacitance and rising source added a kick that no fixed capacitor follows.
The second cause is gone with the loads of the next section, and what remains is mostly a hold gain
a little under unity (0.984 at typ in `make sim CORNER=typ` on 2026-12-22, 5.10 mV of drift), which
bends nothing. A cascode is still ruled out by the 0.23 V of headroom at slow.

## Held signal bent by the array's kickback

The row track_hold_thd first loaded the track-and-hold with the array's input pairs held at fixed
mid-scale bias, so no preamplifier output moved and no kickback reached the hold capacitors. That
bench gave -58.6, -59.0 and -62.5 dBc. It now runs the 64-sample record at full scale through the
macro's analog blocks with the extracted slices and takes the worst THD (harmonics 2 to 9) from 2 ns
after the sampling edge to the LATCH rise, since a comparator near its threshold keeps integrating
the held input until LATCH. On the slice as it was, this gave -41.13, -39.81 and -40.99 dBc at typ,
slow and fast, worst at LATCH, while the held value 0.5 ns after the edge gave -66.3, -64.7 and
-66.9 dBc (`signoff sim` of the track_hold bench under scratch configurations, 2026-12-22, commit
f8be45f). The damage was done during hold.

A scratch deck of the same blocks, stepped through 19 levels from -0.3 V to 0.3 V with a zero-volt
source in each slice's held inputs, split the move of the held differential from 0.5 ns after the
edge to LATCH into a gain and odd terms, and estimated the THD of a full-scale sine from that fit.
Each run took about 400 s of CPU. The charge that each slice drew from the held lines depended on its
own distance from the threshold over about ±0.2 V, as wide as the input pairs' linear range, so the
sum over the 31 slices bends where the ladder ends. The bend at slow sat in the fifth-order term,
the triode, and the third-order term and the gain followed the neutralising capacitance.

| Variant, scratch deck | Gain, typ, slow, fast (%) | Odd bend at 0.3 V, typ, slow, fast (mV) | Estimated THD, typ, slow, fast (dBc) |
|---|---|---|---|
| slice as it was, loads 5/1, 2.9 um neutralisers | +3.3, +5.4, +1.2 | -8.9, -10.2, -9.5 | -41.5, -40.0, -41.4 |
| neutralisers at 0.7 of their area | -1.0, +0.2, -2.2 | -5.8, -5.9, -7.4 | -44.8, -44.0, -43.4 |
| neutralisers at 0.5 of their area | -3.9, -3.3, -4.4 | -4.0, -3.4, -6.1 | -47.8, -48.0, -45.0 |
| neutralisers at 0.2 of their area | -8.4, -8.7, -7.9 | -1.5, -0.2, -4.3 | -55.5, -61.4, -48.1 |
| loads 5/0.5 | +3.4, +5.7, +1.3 | -6.0, -9.3, -5.0 | -44.5, -40.7, -46.4 |
| loads 5/0.5, neutralisers at 0.5 | -3.5, -3.1, -3.7 | -1.8, -2.5, -2.5 | -54.0, -50.1, -52.5 |
| loads 10/0.5 (eight fingers of 1.25 um), neutralisers at 0.5 | -2.9, -2.7, -2.9 | +0.5, +0.6, +0.1 | -65.9, -66.6, -75.6 |
| loads 10/0.5, neutralisers at 0.7 | -0.5, +0.5, -1.2 | -0.4, -0.9, -0.4 | -66.4, -58.4, -67.9 |

Smaller neutralisers alone trade the bend for a gain of up to -9 %, and leave fast short. Loads of
W/L 20 at the same gate area lower the fully steered output far enough to keep the input device out
of triode, and with them the bend falls below a millivolt at every corner. Operating points of the
extracted slice, with the tails awake and the equaliser open, for slice 16 balanced and for slice 1
at +0.3 V, where pair B's input device conducts from INN at 0 V:

| Corner | Loads | Balanced output | Steered output | Load at balance, I, gm/ID, VGS - VT | Input device on INN at 0 V, VSD, VSDsat, margin |
|---|---|---|---|---|---|
| typ | 5/1 | 0.369 V | 0.490 V | 13.1 uA, 13.0, 0.114 V | 0.066, 0.146, -0.080 V, triode |
| slow | 5/1 | 0.440 V | 0.540 V | 12.6 uA, 15.8, 0.097 V | 0.060, 0.119, -0.059 V, triode |
| fast | 5/1 | 0.292 V | 0.442 V | 13.4 uA, 10.4, 0.140 V | 0.061, 0.180, -0.119 V, triode |
| typ | 10/0.5 | 0.313 V | 0.388 V | 13.1 uA, 19.6, 0.029 V | 0.152, 0.139, +0.014 V |
| slow | 10/0.5 | 0.401 V | 0.462 V | 12.7 uA, 24.0, 0.030 V | 0.126, 0.113, +0.013 V |
| fast | 10/0.5 | 0.217 V | 0.309 V | 13.3 uA, 15.9, 0.035 V | 0.167, 0.167, -0.001 V |

The shorter load has a higher threshold, so the balanced output falls by only 40 to 75 mV, and the
loads stay saturated with 0.06 V of margin at fast. The input device on a held line at 0 V now sits
at the edge of saturation rather than 0.06 to 0.12 V inside triode. The loads' gate area is
unchanged, so their mismatch is as before. Neutralisers of 2.25 um, 0.6 of the former area, were
drawn, between the 0.5 and 0.7 of the table.

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| track_hold thd_dbc, before | -41.13 | -39.81 | -40.99 | track_hold bench, f8be45f |
| track_hold thd_dbc, attempt 1 (loads 10/0.5, 2.25 um neutralisers) | -61.14 | -59.73 | -63.11 | track_hold bench, drawn and extracted |
| THD 0.5 ns after the edge, attempt 1 | -64.74 | -62.34 | -65.90 | the same |
| largest move of the held differential to LATCH, full scale, attempt 1 | 6.26 mV | 4.36 mV | 8.13 mV | the same |
| slice_step preamp_gain_mv, before and attempt 1 | 11.86, 11.61 | 11.53, 12.52 | 10.39, 10.17 | CI run of 1b898c7, `signoff sim` of slice_step |
| trim_carry_spread, before and attempt 1 | 0.058, 0.091 | 0.061, 0.094 | 0.056, 0.082 | CI run of 1b898c7, `make mc` |

The first attempt met the row at every corner, drawn and extracted with DRC and LVS clean and the
slice's area unchanged. Each corner of the bench took 1,392 s to 1,429 s of ngspice CPU in two
pieces side by side. The carry spread rose at every corner. The trim units and their wiring did not
change, and the seeds draw the same at every corner, so a reordering of the extracted netlist's draws
moves all three together, as the section on the carry step describes. It stays within its 0.1.

## Trim units' kick on VBP

The first wake run of the final slice at slow gave settle_ns of 9.5 ns and a VBP step of 10.6 mV
(`signoff sim signoff/virta.toml wake --corner slow --schematic`, 1,310 s). The larger trim fingers
leave triode with VDS near 0 for saturation at the wake edge, and each slice's units drew 17 to 22 fC
from VBP, against under 1 fC for the first circuit (scratch deck measuring the charge through a
slice's VBP pin from 8 to 12 ns). A MIM capacitor from VBP to wake_buffered cancelled it at typ but
left -0.5 to +5.7 fC over the corners, since the MIM and the MOS charge do not track. MKICK_TRIM, a
4.8/2 PMOS whose gate is on VBP and whose source and drain follow wake_buffered, left 1.3, 0.0 and
2.7 fC at typ, slow and fast. The wake run of the final slice then gave settle_ns of 0.58 ns and a VBP step of 0.27 mV (peak 7.6 mV within the first nanosecond), against 4 ns and 1 mV (`signoff sim signoff/virta.toml wake --corner slow --schematic`, 1,370 s).

MKICK_TRIM was removed with the trim's gating (section on the ungated trim), since the units no
longer leave saturation at the wake edge. The extracted final slice gave settle_ns of 0.22 ns and a VBP
step of 3.0 mV at slow (`signoff sim signoff/virta.toml wake --corner slow`), over the plan's 1 mV
budget for the step. The tails still settle within 5 % at once, so the step was recorded and not mended.

## Steering switches at slow

With NMOS steering to the preamplifier's p side, the switch's gate sat at 1.08 V and its source near
0.5 V at slow, so it barely conducted, and bit 3's node took until 15 ns to leave VDD. slice_step at
slow gave -3.5 mV at LATCH. Both switches of each bit are now PMOS, with a local inverter for the
complement, and the gates to the preamplifier are 5 um, so the steering nodes settle by 9.5 ns at
slow. The drawn slice's notes found that the charge left on the units' nodes from standby drains slowly
through the PMOS switches at slow. With the wiring that they measured added to the schematic
(below), slice_step at slow still made no wrong decision.

The gates to the preamplifier were later removed with the trim's gating, and the steering switches'
drains now sit on the outputs.

## Headroom at fast

The pair at 9 mV (pair A of slice 1, pair B of slice 31) is the binding case at fast, not only at
slow. With 25 uA tails and loads of W/L 3 or 2 it fell into triode at every corner. The final loads
keep VDS 21 mV above VDsat at typ and 29 mV at slow, and at fast it sits at VDsat (scratch operating
points at 34.9 ns with the input at threshold).

## Wiring of the drawn slice

The first drawing's notes measured 62 fF of wiring on each preamplifier output. The closure above is
on the schematic without it. With 62 fF on each output, 8 fF on each decision node and 6 to 11 fF on
the trim units' nodes added to the schematic, slice_step gave preamp_min_mv of 15.5, 11.5 and 13.0 mV
at typ, slow and fast, and 10.6 and 11.4 mV at the hot crossings (preamp_gain_mv 20.2, 16.1, 17.7,
14.3 and 15.8 mV), on a slice with 25 uA tails.

The slice redrawn for the closed schematic first carried 99 fF on each output, since the quad has
twice the fingers. Each output's wiring is mostly its Metal3 tracks in seven channels beside rails
and source tracks, its two Metal4 trunks, and the stubs of 16 drain fingers beside the source stubs.
Four changes were tried against it, each measured by `signoff extract` of the comparator.

| Attempt | preamp_n, fF | preamp_p, fF | Largest parts |
|---|---|---|---|
| first redraw | 98.9 | 98.8 | preamp_p 27.2, VSS 25.5, VDD 16.3, each source 11 |
| an empty track between the two slots of each split net | 93.8 | 93.6 | preamp_p 21.5 |
| the halves' trunks 1.3 um apart instead of 0.6 um | 87.8 | 87.6 | preamp_p 14.4 |
| gating switches moved beside the steering switches | 96.7 | 98.6 | the trunks now reach the steering row |
| an empty track either side of the split nets | 86.5 | 88.8 | VSS 20.4, VDD 13.7 |
| final slice (ungated trim, inverters moved, 22 uA tails) | 89.0 | 90.4 | VSS 20.4, VDD 14.8, preamp_p 13.2, each source 12 |

With about 90 fF of wiring on outputs that carry about 200 fF of devices, slice_step on the extracted
slice gave preamp_min_mv of 12.0, 12.1 and 10.4 mV at typ, slow and fast with LATCH at 15 ns, and
9.78, 9.25 and 8.51 mV with LATCH at 14 ns, and 8.54, 7.72 and 7.48 mV with LATCH at 13.5 ns (`make
layout`, 2026-12-21), against 14.8 mV for the row preamp_at_latch. The schematic gives 16.3, 17.3 and
13.5 mV with LATCH at 14 ns and 14.7, 15.3 and 12.2 mV at 13.5 ns (`signoff sim signoff/virta.toml
slice_step --schematic`). The row stays open with these figures. What is left is
the finger-per-cell style itself, in which every drain has a stub and a pad of its own beside a source
stub. Drains shared between neighbouring fingers would halve the stubs, which is a new generator for
the quad and the loads rather than a change of the present script.

## Drawn slice with gated trim

The slice redrawn for the closed schematic passed DRC and LVS at once, but slice_step on the
extracted slice made 4 wrong decisions at slow, with -2.8 mV at LATCH (`make layout`). At the wake edge
the steering nodes, raised to VDD in standby, discharged into the outputs through the gating
switches. Code 8 steers units 0 to 2 to one side and unit 3 to the other, and the drawn wiring made the
two sides 52 fF and 35 fF, so slice 16 carried -24 mV across the closed equaliser when CLK fell.
Removing the wiring of the steering nodes alone from the extracted netlist gave 11.6 mV at LATCH, that
of the units' nodes alone 11.6 mV, and that of the outputs alone 4.2 mV (scratch runs at slow).
Moving the gating switches into the steering row and a 2 um PMOS that joined the steering nodes while
CLK was high brought slow to 8.1 mV with every decision right.

The whole converter on that slice then missed two locked rows at typ: 2.49 mW of power and 26.4 dB of
SNDR, with the held samples moving by 13.1 mV before LATCH (`signoff sim signoff/virta.toml converter
--corner typ`). The wake bench at slow gave 9.5 ns with a 10.5 mV step on VBP. Three causes were found
in the extracted netlist. The switching nets carried about 0.3 pF of wiring a slice, with wake_buffered
at 72 fF and wake_bar at 52 fF running the full height of the slice. The VBP track lay beside
wake_buffered's over the tails (10.9 fF), and clock_bar's track beside INP's (3.6 fF, onto one held
input only). MKICK_TRIM's cancellation of the units' charge did not survive the wiring on the units'
and steering nodes.

## Ungated trim

The trim units now feed the preamplifier outputs at all times. Their drains stay near the outputs'
level, so they leave saturation neither in standby nor at the wake edge, and they neither kick VBP
nor dump charge into the outputs. The gating switches, the raises, MKICK_TRIM and the steering nodes'
switch are gone. The units draw 4.2 uA a slice in standby as well, about 0.08 mW for the converter,
which is less than the gating cost in switched capacitance (MKICK_TRIM's gate alone is about 150 fF).
The plan gated every unit with its tail; this departure is the reason.

The track order now keeps the held inputs and VBP next to the devices, and leaves an empty track
between nets that switch in opposite directions. The clock inverters sit left of the quad's second
row and the wake inverters right of it, next to the tails that they drive, and only the LATCH
inverter stays beside the StrongARM. The tails were cut from 23 to 22 uA and the standby devices from
0.3 um to 0.2 um for margin under 2 mW.

| Extracted figure | gated, first redraw | ungated, before moving the inverters | final slice |
|---|---|---|---|
| wake_buffered, wake_bar, fF | 71.8, 52.0 | 25.8, 30.3 | 19.2, 21.8 |
| clock_bar, clock_buffered, CLK, fF | 40.5, 20.7, 14.3 | 14.3, 15.2, 8.7 | 6.9, 11.6, 2.1 |
| VBP to wake_buffered, clock_bar to INP, fF | 10.9, 3.6 | 0.8, 0.0 | 0.8, 0.0 |
| converter power at typ | 2.49 mW | 2.09 mW | see the results table |
| converter SNDR at typ | 26.4 dB | 31.1 dB | see the results table |
| wake settle_ns and VBP step at slow | 9.5 ns, 10.5 mV | 0.26 ns, 2.6 mV | see the results table |

On the schematic the ungated slice gave preamp_min_mv of 19.8, 21.2 and 16.3 mV at typ, slow and fast,
against 18.6, 19.4 and 15.3 mV gated (`signoff sim signoff/virta.toml slice_step --schematic`). Its
offset sigma over 10 seeds (`trim --schematic`) was 3.31, 3.02 and 4.07 mV, against 2.80, 2.95 and
2.57 mV for the gated closure, the largest change at fast. The mismatch draws fall on other devices
once devices are removed from the netlist, so the seeds do not pair up, and a sigma from 10 seeds
carries about 24 % of uncertainty. The rise at fast is larger than that, and its cause was not found.
The residual after trim stayed at or under 1.33 mV on every seed.

## Track-and-hold with the wider quad

The wider input devices doubled the hold lines' gate capacitance, and its voltage dependence took
track_hold_thd from -75.0, -70.1 and -79.1 dBc to -58.5, -56.3 and -61.6 dBc with 0.5 pF hold
capacitors. With 1 pF it is -58.6, -59.0 and -62.5 dBc at typ, slow and fast, against -50 dBc
(`signoff sim` of the track_hold bench under a scratch configuration with the final netlists, the
bench's array load following the 28 um devices and the 2.9 um neutralisers). The larger capacitor
also lowers the hold drift by about a fifth.

## THERM margin at slow

The first sign-off run of the drawn slice (CI on a clean clone, 2026-12-21) met every converter row at
every corner but therm_margin, which was 0.13 ns at slow against 1.5 ns. The slowest decision of the
record reached THERM 4.9 ns after LATCH at 15 ns. A scratch deck of one extracted slice at slow, its
input stepped through 0.1 mV steps across its threshold with a full-scale sample before, timed each
decision node's rise through VDD/2 and the SR latch's output after it.

| Variant | Latest decision node | Latest output change | Full-scale output, falling and rising |
|---|---|---|---|
| as drawn, LATCH 15 ns | 18.83 ns | 19.65 ns | 18.28 ns, 18.94 ns |
| StrongARM tail and NOR latch doubled, LATCH 15 ns | 19.14 ns | 19.53 ns | 17.91 ns, 18.25 ns |
| the same, LATCH 14 ns | 18.03 ns | 18.64 ns | 16.98 ns, 17.32 ns |
| the same, LATCH 13.5 ns | 17.62 ns | 18.32 ns | 16.53 ns, 16.86 ns |
| as drawn, LATCH 14 ns | 18.10 ns | 18.29 ns | 17.35 ns, 18.00 ns |

Times are from the period's start. The SR latch took 1.1 ns to 1.9 ns after the decision node at
slow, since its 1 um PMOS pairs in series charge about 40 fF of output wiring and load. The
regeneration's NMOS at a shorter length (0.26 um) saved under 0.1 ns and was not kept. The StrongARM
tail (MLATCH_TAIL) is now 4 um, the NOR latch's PMOS 2 um and its NMOS 1 um. With LATCH at 14 ns the
second clean-clone CI run gave a margin of 1.40 ns at slow, 3.58 ns at typ and 4.14 ns at fast, so
LATCH now rises at 13.5 ns. The earlier LATCH costs preamplifier output: slice_step on the extracted
slice gave preamp_min_mv of 8.54, 7.72 and 7.48 mV at typ, slow and fast (`make layout`), against
12.0, 12.1 and 10.4 mV at 15 ns, with every decision right. The wake bench's settling window now ends
8 ns after the wake edge, inside the shorter WAKE pulse.

## Crossings

`make crossings` runs each block's shortest bench once beyond the three corners, on the slice as now
drawn with the comparator extracted: ss at 1.08 V and 105 C and ff at 1.08 V and 105 C (the hot
crossings), ff at 1.32 V and -40 C, and typical transistors with the resistors, capacitors and HBTs
at wcs and at bcs (benches/crossings/crossings.toml). The trim bench ran two seeds, and the converter
five periods in one piece. The track-and-hold's bench is the array-loaded record of track_hold_thd,
whose crossings run as two chains beside the others. The run of 2026-12-22 on commit 09a8303 (loads
of 10/0.5 and 2.25 um neutralisers) took 40 min 28 s of wall time and about 201 min of CPU, 132 min
of it the track-and-hold's record, and gave the figures below.

| Figure | ss 1.08 V 105 C | ff 1.08 V 105 C | ff 1.32 V -40 C | tt, passives wcs | tt, passives bcs |
|---|---|---|---|---|---|
| slice_step wrong decisions | 0 | 0 | 0 | 0 | 0 |
| slice_step preamp_gain_mv | 9.63 | 9.88 | 13.74 | 11.57 | 11.64 |
| slice_step preamp_min_mv | 7.01 | 6.86 | 9.72 | 8.23 | 8.29 |
| track_hold thd_dbc, array-loaded, worst from 2 ns to LATCH | -58.74 | -61.63 | -56.65 | -61.41 | -59.31 |
| trim residual_mv, worst of 2 seeds | 2.47 | 1.03 | 1.28 | 1.22 | 1.22 |
| trim unit at use and at 1.2 V and 27 C, mV | 1.30, 1.14 | 1.41, 1.26 | 1.13, 1.26 | 1.19, 1.19 | 1.19, 1.19 |
| converter code_errors, 5 periods | 0 | 0 | 0 | 0 | 0 |
| converter decision_errors, 5 periods | 0 | 0 | 0 | 0 | 0 |
| converter therm_margin_ns, to the CLK fall | 14.60 | 15.35 | 15.76 | 15.28 | 15.22 |
| converter hold_drift_mv | 3.29 | 5.46 | 5.41 | 2.81 | 5.65 |
| converter power_mw | 1.48 | 1.69 | 2.31 | 1.82 | 1.82 |
| wake settle_ns and VBP step | 0.22 ns, 3.62 mV | 0.13 ns, 3.81 mV | not run | not run | not run |

Every code and every decision was right, every residual lies within 2.5 mV with the codes found at
1.2 V and 27 C, and track_hold_thd holds -50 dBc with 6.7 dB to spare at the worst crossing, ff at
1.32 V and -40 C. preamp_gain_mv misses 14.8 mV at every crossing, most at the hot ones at 1.08 V,
as preamp_at_latch does at the corners (section on the LATCH sweep). hold_drift misses 1.9 mV at
every crossing, as at the corners. The run before it, on the slice with 5/1 loads, had the
track-and-hold on the fixed load of track_hold_block, and its table was replaced.

## Short converter runs

Six samples of the record at each corner (`signoff sim` of the converter bench with `--samples 6
--pieces 1`, schematic):

| Figure | typ | slow | fast |
|---|---|---|---|
| code_errors | 0 | 0 | 0 |
| power_mw | 1.798 | 1.414 | 2.433 |
| hold_drift_mv | 7.52 | 6.01 | 17.39 |
| therm_margin_ns | 3.97 | 3.53 | 4.25 |
| ngspice CPU | 274.5 s | 237.9 s | 235.3 s |

## Run times of the closure

| Run | CPU |
|---|---|
| trim bench, 10 seeds, two at a time | 1,485 s typ, 1,557 s slow, 1,071 s fast, up to 156 s a seed |
| slice_step, one corner | about 33 s |
| wake at slow | 1,370 s |
| converter, 6 samples | 235 to 275 s of ngspice a corner |
| sensitivity scratch run, one corner | about 330 s |

The trim bench now finds seven thresholds a seed instead of three, in one period each, and its worst
seed took 156 s against the bench's 5 minutes.

## Real-number model

The model (model/flash_adc_model.sv) is event-driven SystemVerilog on Icarus, with real-valued
analog nets. The track-and-hold samples the differential input at CLK's fall plus the sampling delay
d and holds g times it plus an offset. The ladder gives tap j as REFN + j (REFP - REFN) / 32, and
comparator k compares the held differential with tap k less tap 32 - k. Each comparator fires at LATCH
if the held input exceeds that difference plus its offset, less its trim correction divided by the
awake share a. The correction of a code is the sum over its four bits of plus or minus the bit's
weight, since each unit group steers its current to one load or the other, and the code saturates at
0 and 15 as the pins do. The awake share is the tail current integrated from the sampling edge to
LATCH over its full value, with the tail rising from its standby share with a time constant of a third
of the wake delay. It is 1 at the present 5.5 ns lead, and only a lead shorter than the sampling edge
moves it. The product's rtl/encoder.sv registers the code. The held value is formed 1 ns after the
sampling instant from the input's history, linear between input events, so that a delay ahead of the
clock edge, as the transistors show at typ and fast, can be modelled.

The model bench (benches/model.py, bench `model`) characterises each corner from block runs of its
own, then runs the model:

| Block run | Condition | Gives |
|---|---|---|
| track-and-hold driving the 31 slices, ladder, bias and clock buffers on the converter's sine, 2 settling periods and 10 samples (benches/hold_array.sp) | corner | hold gain, sampling delay and offset, from the held samples 50 ps before LATCH |
| slice 1 at codes 0, 1, 2, 4 and 8 | 1.2 V and 27 C, and corner | offset and the four bit weights, by superposition of single bits |
| slices 16 and 31 at codes 0 and 15 | 1.2 V and 27 C, and corner | offset and unit scale along the ladder, interpolated for the other slices |
| slice 1 on seeds 1 to 6 of the kit's mismatch, codes 7 and 8 | 1.2 V and 27 C, and corner | offset sigma at each condition, their correlation, and the carry's spread |
| slice 1 waking after 200 ns of standby (benches/slice_wake.sp) | corner | wake delay to 95 % of the active current, and the standby share |

The slice thresholds are bisected to 50 uV. The seeded slices take the corner's header with the kit's
mismatch sections, so that their draws are those of the trim bench's first six seeds. Each model
instance draws its comparators' offsets at 1.2 V and 27 C and at the corner with the measured sigmas
and correlation, and each bit weight's error with the unit finger's sigma over the square root of its
finger count. The finger sigma is the carry step's spread over the square root of 15, since the carry
is the difference of 8 fingers and 7. The search runs on the instances at 1.2 V and 27 C with an ideal
track-and-hold, since its test levels are held still, and the transfer curves are taken at the corner
from a ramp in steps of 1/16 LSB. The 200 instances come from one fixed seed, and the first 10 give
the worst-of-10 figures.

In the clean-clone CI run of commit 1b898c7 (2026-12-22) the bench gave the figures below, with the
slice runs at 1.2 V and 27 C checked against the temperature that ngspice reported.

| Figure | typ | slow | fast |
|---|---|---|---|
| hold gain and sampling delay | 1.0232, -30 ps | 1.0434, 51 ps | 0.9978, -87 ps |
| offset sigma at 1.2 V and 27 C, at the corner, and their correlation | 2.96, 2.96 mV, 1 | 3.16, 3.33 mV, 0.996 | 2.70, 2.20 mV, 0.928 |
| unit at 1.2 V and 27 C and at the corner | 1.198, 1.198 mV | 1.146, 1.028 mV | 1.268, 1.393 mV |
| unit finger sigma | 1.97 % | 2.05 % | 1.96 % |
| wake delay and standby share | 0.13 ns, 0.027 | 0.21 ns, 0.023 | 0.09 ns, 0.032 |
| trimmed INL, worst of 10, and before trim | 0.108, 0.518 LSB | 0.124, 0.543 LSB | 0.274, 0.333 LSB |
| instances within 0.5 LSB after and before trim, of 200 | 100 %, 96.5 % | 100 %, 89.5 % | 100 %, 100 % |
| SFDR after trim, worst of 10 | 43.0 dB | 43.8 dB | 41.6 dB |
| worst residual of 10 instances | 1.66 mV | 2.31 mV | 5.45 mV |
| CPU, and of it the block runs | 462 s, 353 s | 633 s, 534 s | 604 s, 505 s |

At fast the trim does little for the INL, since the offset's move between 27 C and the corner is
about as large as the offset at use (section on the residual budget). The figures of the run of
2026-12-21 that stood here (trimmed INL of 0.092 LSB at slow and 0.106 LSB at typ among them) had
the slice runs at the corner's temperature where 27 C was meant, and were dropped.

The standby share is 0.023 to 0.027, not the eighth of the first plan, since the drawn slice's
standby devices are 0.2 um wide against the tails' 2 x 4.3 um. The superposition weights of slice 1 at
typ were 1.31, 2.48, 4.81 and 9.76 mV, so the model's DAC is not binary in the same way as the drawn
slice's.

The model's tests (tests/test_model.py) drive it through Icarus: an ideal converter at code 8, offsets
and codes that move each transition by the expected amount, the search's codes against a direct
calculation, saturation at both ends, a step 20 % larger at use leaving residuals of -1.1 mV and
+0.4 mV (review finding R10), the held samples of a sine with a gain and a delay of either sign, the
trim scaled by a short wake, and garbled results, jobs and parameter files, which must fail.

## Icarus traps in the model

Three parts of the first model did not run on Icarus 13. A local variable named `before` stopped the
compile, since it is a keyword of SystemVerilog's constraints, so the track-and-hold's search of its
input history names its events earlier and later. A `case` on a string compared wrongly at run time
and sent every command of the bench to its first branch, so the bench and the parameter loader use
`if` chains. A function call with a generate index in a port connection was taken as an implicit wire,
so each comparator's taps are written as the ladder's expression with constant shares.

## Model kept a stale awake share

The first model computed the awake share at every LATCH, which took half of its run time in two
exponentials for each comparator and period. Keeping the share while the clock timing stayed the same
made the short-wake test fail: the share had been worked out at the first LATCH with the default
parameters and was kept after a parameter file changed the wake delay. The share is now recomputed
whenever the wake delay or the standby share changes, as well as when the timing does, and the test
passes. A 5,000-level ramp then took 1.3 s against 1.9 s before.

## Sign-off runs timed out beside the model's processes

The first clean-clone CI run with the model (commit 182fdf7, 2026-12-21) ended SIGNOFF FAIL. One trim
seed, typ sample 1, had not finished after its 4 minutes, so residual_offset and trim_carry_spread gave
no value there. Every other row gave its usual figure. The model bench then ran three slice processes,
the array-loaded hold run and the waking slice side by side, and the converter ran its block runs as
four processes beside its two pieces, so the machine's load stood near 15 on 8 cores while the trim
seeds ran. The seed's own CPU time was as before. The model bench now runs the hold run beside one
slice process at a time, and two model processes after them, and the converter runs its block runs one
after the other in a third process. Both finish inside their minutes with that, since the converter's
pieces take longer than its block runs, and the model bench's minutes are twice its CPU time.

## Model agreement

The converter bench runs the model on its own 64-sample record, with parameters from block runs that
it makes side by side with the record: the track-and-hold driving the comparator array as above,
slices 1, 16 and 31 at trim code 8 for the thresholds, and the waking slice. The hold gain and delay
fitted to the converter's own held samples are printed beside them and are not given to the model.
The clean-clone CI run of commit 1b898c7 on 2026-12-22, with the faster StrongARM and the encoder
that takes THERM on the next CLK fall, gave:

| Corner | Transistors | Model | Gap | Codes that differ | Hold gain, block run and record | Sampling delay, block run and record |
|---|---|---|---|---|---|---|
| typ | 31.49 dB | 31.37 dB | 0.12 dB | 3 of 64 | 1.0232, 1.0232 | -30 ps, -24 ps |
| slow | 31.15 dB | 31.42 dB | 0.26 dB | 6 of 64 | 1.0434, 1.0436 | 51 ps, 57 ps |
| fast | 31.25 dB | 31.74 dB | 0.50 dB | 5 of 64 | 0.9978, 0.9977 | -87 ps, -81 ps |

The model sits above the transistors at slow and fast and below them at typ. Its thresholds are
those of slices 1, 16 and 31 in a bench of their own, so the hold-phase drift that each code brings
in the whole converter (section on hold-phase drift) reaches the model only through the fitted gain.
The first clean-clone CI run with the model (commit 182fdf7, the StrongARM before) gave gaps of 0.40,
0.31 and 0.68 dB. At typ the block runs add about 270 s of CPU to the converter bench and no wall
time, since they finish before the record's two pieces.

## Encoder bench and flow

The encoder's self-checking bench (benches/encoder/bench.sv) drives the model's thermometer outputs
into rtl/encoder.sv with one bubble at a time flipped in, through every code and every bubble place
and then 600 random periods, and checks each registered code against the code of the input level. A
bubble next to the thermometer's edge moves the code by one step towards the flipped bit, which is
what a three-input majority does with that pattern, and a lone bubble further away must vanish. The
reset test (benches/encoder/reset_test.sv) asserts RST_N five times, at power-up, on each clock edge
and mid-period, with THERM unknown, mixed or random, and samples every CODE bit every 0.5 ns. Both gave
no failure and no unknown bit (`signoff sim signoff/virta.toml encoder`, 900 codes checked, 564 with
a bubble, 1.9 s).

The stock flow (benches/encoder_flow.py, flow/encoder) synthesises the encoder with read_slang, and
places, builds the clock tree and routes it with the slow and fast Liberty corners and a 5 % derate.
THERM arrives 17.93 ns after the CLK rise, the latest change that the converter bench measured at slow,
2.07 ns before the next rise. The routed encoder had 0.736 ns of setup slack at slow and 0.159 ns of
hold slack at fast, with no routing violation (`signoff sim signoff/virta.toml encoder_flow`, 98 s of
CPU). The kit's only slow Liberty is 1.08 V at 125 C, hotter than the slow corner's -40 C. The flow's
power at 50 MHz, at the typical Liberty with THERM toggling in 0.61 of the periods as it does over the
sine record, was 0.102 mW.

## Sign-off time

Each bench prints its CPU time: the decks through ngspice's `rusage` (its total analysis time), the
converter and the track-and-hold as ngspice_cpu_s, and the trim, model and regeneration benches as
bench_cpu_s, since ngspice runs in their own processes. The table is from the clean-clone CI run of
commit 1908e4d on 2026-12-23, which had the machine's 8 cores to itself. Wall times are from the run
folders' file times, and start times count from the start of `.ci/run`.

| Bench | Runs | CPU of one run | CPU in all | Wall time of one run | Started | minutes |
|---|---|---|---|---|---|---|
| converter, with the model's block runs | 3 corners | 1,240 s typ, 1,295 s slow, 1,246 s fast | 3,780 s | 15.1 to 15.3 min | at once | 32 |
| model | 3 corners | 444 s typ, 595 s slow, 564 s fast | 1,603 s | 8.3 to 11.6 min | at once | 30 |
| staircase | typ | 905 s | 905 s | 15.3 min | at once | 36 |
| trim | 10 seeds at each corner | 60 s to 69 s | 1,916 s | up to 2.2 min | at once | 8 |
| track_hold, array-loaded | 3 corners | 1,056 s typ, 1,084 s slow, 1,048 s fast | 3,188 s | 10.0 to 10.4 min | 17 min | 48 |
| wake | slow | 661 s | 661 s | 12.5 min | 17 min | 26 |
| track_hold_block | 3 corners | 50 s to 67 s | 179 s | 0.9 to 1.1 min | 18 min | 3 |
| end_levels | 3 corners | 156 s to 166 s | 479 s | 2.7 to 2.9 min | 19 min | 6 |
| regeneration | slow | 155 s | 155 s | 3.4 min | 19 min | 8 |
| slice_step | 3 corners | 15 s to 21 s | 53 s | | 18 min | 1 |
| encoder | once | 1.0 s of Icarus | 1.0 s | | 17 min | 1 |
| encoder_flow | once | 64 s | 64 s | 1.5 min | 17 min | 4 |

The specification's part of `signoff run signoff/virta.toml` took 1,726 s and its three planted faults
690 s, of which the trim polarity fault's three model runs took 688 s, the bootstrap fault 78 s and the
bubble fault 1 s, side by side. The comparator's configuration, with DRC, LVS, extraction and its
slice_step, took about 34 s, and the clone under a folder with capital letters ran its encoder test and
a 5-sample converter run beside the sign-off. The whole `.ci/run` took 41 min 8 s of wall time and
246 min of CPU (the machine's busy time from /proc/stat), against the plan's 30 min and 150 min. Each
converter record took 21 min of CPU, inside its 25 min. The array-loaded track-and-hold bench adds
53 min of CPU, and on 2 cores the run would take at least 123 min, past CI's 120 minutes. The run of
commit 1b898c7 on 2026-12-22, before the track-and-hold bench drove the array, had taken 40 min 16 s
and 199 min.

The run starts its benches in the order of the locked rows, so the records, the staircase, the model
and the trim seeds took the cores first, and the track-and-hold and wake benches started only
17 minutes in, when the records had finished, and set the end of the specification's part at
29 minutes. The faults then added 11.5 minutes. Starting the wake and track-and-hold benches with the
records would end the specification's part near 18 minutes, but the order of the locked rows is the
specification owner's to change. The trim polarity fault reruns the model bench at every corner, and
the model's block runs are 330 s to 480 s of its 440 s to 600 s, so fewer seeded slices or a coarser
bisection in them would take the faults from 11.5 minutes to about 5.

The CPU times of the make targets in the README come from this run (sim and model at one corner, mc
and trim from the trim bench's 10 seeds, encoder-flow, regeneration), from `make mc CORNER=typ
SEEDS=10` (627 s of CPU), `make latch-sweep` (1,043 s) and `make crossings` (201 min of CPU, 40 min of
wall time) on the dates named in the sections above.

## Trim search ran at the corner's temperature

The slice runs gave `option temp=` once, when the conditions changed, and then sent `reset` before
each decision. The reset reloads the deck with the header's `.temp`, so every decision ran at the
corner's own temperature. In the trim log of slow sample 1 all 83 analyses reported "Doing analysis
at TEMP = -40.000000", and the production search, meant for 1.2 V and 27 C, found its codes at -40 C.
The model's slice runs at the search condition, the DAC sweep and the wake-lead sweep share the same
class and had the same fault.

The slice now gives `option temp=` after every reset and reads back the temperature of each analysis
that ngspice reports. A run fails when any analysis ran at another temperature or when none was
reported. The converter's array-loaded hold run and the wake run, which stay at the corner, check their
logs the same way. Both were run once on their own at typ with the new check, and gave a hold gain
of 1.023 and a delay of -29 ps, as before, in 181 s of CPU together. After the fix the same log reads 47 analyses at -40 C for the offset and the unit at
use, 26 at 27 C for the unit at search and the code, and 10 at -40 C for the residual. A one-off run of
the composed slice deck with v(vdd) saved read 1.2 V at 27 C and 1.08 V at -40 C after the reset, so
`alterparam vdd` survives it.

`signoff sim signoff/virta.toml trim --corner slow --samples 2` on 2026-12-22, extracted slice, before
and after the fix:

| Figure | before, seed 1 | before, seed 2 | after, seed 1 | after, seed 2 |
|---|---|---|---|---|
| temperature of the search | -40 C | -40 C | 27 C | 27 C |
| unit_use_mv | 1.0354 | 1.0352 | 1.0354 | 1.0352 |
| unit_search_mv | 1.0168 | 1.0166 | 1.1531 | 1.1529 |
| trim_code | 6 | 8 | 6 | 9 |
| residual_mv at -40 C | 0.6552 | 0.6551 | 0.6552 | 1.2859 |
| bench_cpu_s | 69.3 | 73.6 | 55.7 | 56.6 |

The unit at search rose by 13 % and seed 2's code moved by one, which doubled its residual. The model
bench, the DAC sweep, the wake-lead sweep and the trim bench at typ and fast were not rerun, so
residual_offset and trimmed_inl at 27 C come from the next whole sign-off. The check reads the
circuit's temperature only. An instance with its own `dtemp`, or a model card with a fixed
temperature, would still run elsewhere under a correct report. No instance in the slice or the
converter's cells sets `dtemp`.

## Comparator decisions and the end levels

code_errors counts codes more than 1 LSB off, so a comparator stuck at 0 or 1 passes it. The
converter bench now reads each THERM output at the CLK_BUFFERED fall one period after its sampling
edge, where the encoder takes it, and prints decision_errors, the decisions that disagree with the
held sample (taken 50 ps before LATCH) when it lies more than half an LSB, 9.375 mV, from that
comparator's ideal threshold. Code 8's unit, the memory and the drawing's systematic offset put
correct thresholds up to about 6 mV off the ideal, so a smaller guard would flag a correct slice. An
output that changes only after the encoder's edge is read at its previous decision and counts as an
error. The bench also prints comparators_judged, the comparators driven more than half an LSB to each
side by the record. Row decision_errors holds the count to 0 at every corner.

The record's peaks lie only about 1.4 mV past comparators 1 and 31, so the record never judges them.
The end-levels bench (benches/end_levels.sp with benches/end_levels_post.py) runs the whole converter
on transistors from the converter's fixture with its input alternating between +0.3 V and -0.3 V
differential, two settling periods and then four samples, and reads the decisions as the
converter bench does. Every comparator flips every period, so a stuck, inverted or late output fails.
Rows end_level_errors (0) and end_levels_judged (31) hold it at every corner.

| Run, 2026-12-22, typ | decision_errors | comparators_judged | code_errors | CPU |
|---|---|---|---|---|
| `signoff sim benches/crossings/crossings.toml converter_short --corner typ`, 5 samples | 0 | 24 | 0 | 130 s of ngspice |
| `signoff sim signoff/virta.toml end_levels --corner typ` | 0 | 31 | not read | 107.6 s of analysis |

With inputs of ±0.295 V and the first loads, the end levels held +299.48, -298.07, +299.46 and
-298.00 mV, 16.8 mV past comparators 1 and 31. The loads of 10/0.5 and the smaller neutralisers leave
the held lines about 2 % low by LATCH, and at fast ±0.295 V then held only 289.4 and -288.6 mV,
8 mV past, inside the half-LSB guard, and end_levels_judged fell to 29 (clean-clone CI run of
780df1c). The input is now ±0.3 V, the full scale, at every corner. In the short record one decision
disagreed with the ideal, comparator 27 on a sample 1.19 mV above its threshold, inside the guard and
not counted. Replaying the end levels' own waveforms gave 2 errors with THERM31 forced low and 2 with
THERM1 forced high, and none with THERM31 delayed by up to 13 ns, since its latest change came 14.8 ns
before the encoder's edge. The bench took 114 s of wall time, against 1,252 s of CPU for the
staircase. It was not run at slow or fast, where the short converter runs took less CPU than at typ.

The end levels drive comparators 2 to 30 by 35 mV to 300 mV, so a middle comparator with a gross
offset, or with no preamplifier gain at all, still passes them. decision_errors on the record judges
comparators 2 to 30 within half an LSB, and residual_offset and preamp_at_latch cover the offset and
gain of slices 1, 16 and 31. A threshold error of comparator 1 or 31 between half an LSB and the end
levels' margin of 13 to 17 mV is judged only by the staircase, at typ.

## Unresolved comparator at the encoder

A decision within microvolts of a threshold can still be unresolved when the encoder takes THERM. At
slow the latest decision node of a 0.1 mV sweep crossed at 17.62 ns and the SR latch's output at 18.32
ns, with LATCH falling at 17.5 ns and the code registered at 20 ns. The encoder then turned the
corrected thermometer into a one-hot word and ORed it into binary, so one comparator still moving
reached every code bit whose weight differed between its two neighbouring codes.

The encoder bench now drives each THERM bit in turn unknown through the register edge, for every code.
Each register bit whose input the unknown bit leaves unknown may capture either value on its own, so
the bench captures every combination of them and requires a code within 1 LSB of the thermometer's.
The case was run on the encoder as it stood
(commit e504321, `signoff sim signoff/virta.toml encoder --corner typ`, 2026-12-22). encoder_bench
failed with 1,335 wrong captures of 2,524, at every code from 1 to 31. With THERM16 or THERM17
unknown at code 15, or THERM15 or THERM16 at code 16, all five register inputs were unknown and the
captures took every code from 0 to 31. The bubble and reset cases still passed.

The encoder now takes THERM on the CLK fall after the one that sampled it, 10 ns after the CLK rise
that took it before, so the SR latch has more than 10 ns after LATCH to resolve. The three-input
majority is kept, and the corrected thermometer is converted to a Gray code in which each corrected
bit reaches one Gray bit only. The Gray code is registered on that fall, converted to binary and
registered on the following CLK rise, which is CODE. RST_N clears both registers.

| Edge | Time from the sampling edge | Action |
|---|---|---|
| CLK fall, period p | 0 | the track-and-hold samples |
| LATCH rise, period p | 3.5 ns | the comparators decide |
| CLK fall, period p + 1 | 20 ns | the Gray register takes THERM |
| CLK rise, period p + 2 | 30 ns | CODE is registered |

The latency from the sampling edge to the CODE register edge is therefore 30 ns, 1.5 periods, against
10 ns before, and CODE is read 10 ns after its edge. The converter and staircase benches, the model's
bench and the encoder's vector test read each code two CLK rises after its sample, and the converter
deck runs one period longer to reach its last code. therm_margin_ns is now the time from the latest
THERM change of each period to the CLK fall that takes it.

A one-hot word cannot keep one comparator to one bit, since the unknown bit leaves two one-hot bits
unknown and with them every bit set in either neighbouring code. Gray bit b is high from comparator
(4m + 1)·2^b up to comparator (4m + 3)·2^b, so it was first written as the XOR of the corrected bits
at the odd multiples of 2^b and then as the OR of those windows. Both pass the bench. The stock flow
gave 0.161 mW for the XOR form and 0.114 mW for the window form at the typical Liberty, and the window
form was kept.

The bench also keeps every THERM bit unknown from LATCH's rise until 5 ns after the next CLK rise, so
a register that took THERM on that rise would capture it unresolved. Three altered encoders were run
through the bench in a scratch copy to check that it sees them. A Gray register on the CLK rise failed
900 codes, a binary conversion that took the Gray bits as binary failed 1,792 codes and 940 captures,
and a Gray register without reset failed the reset test once, at the CLK rise that comes before the
first fall after a release. The planted fault tests/faults/bubble_two_taps.patch, refreshed for the
new RTL, failed 622 codes and 58 captures.

| Run at typ, 2026-12-22 | Commit | Figures | CPU |
|---|---|---|---|
| `signoff sim signoff/virta.toml encoder` | 3f1f184 | 900 codes, 564 with a bubble, 1,114 captures, no failure, no unknown output | 0.95 s of Icarus |
| `signoff sim signoff/virta.toml staircase` | 4fb7802 | codes 0 0 1 2 … 31 31, code_errors 0 | 530 s of ngspice, 9.0 min of wall time |
| `signoff sim benches/crossings/crossings.toml converter_short`, in /tmp/CapCheck/Fixed | 4fb7802 | code_errors 0, therm_margin_ns 14.43, power_mw 1.819 | 139 s of ngspice |
| the same, in a clone under a temporary CapitalCheck folder | 3f1f184 | code_errors 0, therm_margin_ns 14.43, power_mw 1.819 | 153 s of ngspice |

The runs at commit 4fb7802 had the XOR form of the Gray code, which gives the same code as the window
form for every corrected thermometer without a bubble. In the 5-sample run at 4fb7802 each code
equalled the count of THERM bits high at the CLK fall that took them, for every sample. Its fourth
held sample lay 1.2 mV above comparator 27's nominal threshold and was coded 26, within 1 LSB. The
model on the same five samples, with the typical block run's hold gain and delay (1.0231 and −29 ps)
and no offsets, gave 17, 19, 8, 27 and 2 against the transistors' 17, 19, 8, 26 and 2 (a scratch
script outside the project). The model's agreement over the 64-sample record was not run again.

## Encoder timing in the flow

The flow's constraints give THERM its delays against the CLK fall. The latest THERM change that the
converter bench measured at slow in the last sign-off run came 17.93 ns after the period's start, 7.93
ns after the fall, which is its maximum input delay. No decision moves THERM before LATCH rises at
13.5 ns, 3.5 ns after the fall, which is its minimum. The routed encoder gave the following
(`signoff sim signoff/virta.toml encoder_flow --corner typ`, 2026-12-22, 72 s of CPU).

| Figure | Value | Path |
|---|---|---|
| setup_slack_ns | 5.366 ns at slow | RST_N's recovery at the Gray register |
| hold_slack_ns | 0.169 ns at fast | a CODE register to its output |
| therm_setup_slack_ns | 10.903 ns | THERM25 to Gray bit 0, slow |
| therm_hold_slack_ns | 3.407 ns | THERM16 to Gray bit 4, fast |
| route_violations | 0 | |
| power_mw, typical Liberty at 50 MHz | 0.114 mW | 0.102 mW for the encoder before |

The clean-clone CI run of commit 1b898c7, with the faster StrongARM, measured the latest THERM change
at slow 13.35 ns before the CLK fall that takes it, 16.65 ns from the period's start. The flow's
maximum input delay of 7.93 ns is therefore 1.28 ns later than the present arrival, and was kept.
The run gave the same slack, violations and power as the table.

The encoder draws 0.012 mW more than before, with five more registers. With the converter's 1.84 mW at
typ, the macro's typical power is about 1.95 mW, above the plan's 1.9 mW.

## Paths with capital letters

The decks named the encoder's compiled file as `$ROOT/build/encoder.vvp` in the d_cosim model's
sim_args, a vector of strings, which ngspice lowercases. A clone at /tmp/CapCheck/virta therefore
looked for /tmp/capcheck/virta/build/encoder.vvp ("Unable to open input file"), and
tests/test_encoder.py failed there with 46 of 50 codes wrong (2026-12-22, commit 8a286f5). The scalar
input_file of the test's d_source kept its case. A run whose Icarus image is missing went on without
it, and in 7 of 8 runs of the vector deck ngspice then hung at its end.

Each deck that holds the encoder (converter.sp, staircase.sp and the vector test's deck) now links
build/encoder.vvp into its run folder from its control block before the run, and sim_args names the
link, encoder.vvp, which has no capital letter. ngspice loads the Icarus image at the analysis's first
step, after the control block's shell commands, and signoff fills in $ROOT inside control blocks as
well. If the link's target is not a file, the deck prints "error: … is missing, make build/encoder.vvp
builds it" and quits with exit code 1 before the run, which a unit test checks. The encoder test and
the 5-sample converter run then passed in a clone at /tmp/CapCheck/Fixed. .ci/run repeats both from a
clone under a fresh temporary folder named CapitalCheck, beside the sign-off, and fails when either
does. That part of .ci/run, run alone on 2026-12-22, passed in 180 s of wall time and 176 s of CPU.

## StrongARM regeneration

The StrongARM regenerated too slowly at slow (review finding F3). Its regenerating pairs, MREGEN_NP
and MREGEN_NN at 1/0.5 and MREGEN_PP and MREGEN_PN at 1/0.26, carried 3 to 4 uA at the balanced
point at ss, 1.08 V and -40 C, and about half of each decision node's load was wiring. Inputs within
about 0.2 mV of slice 16's threshold were still unresolved when LATCH fell.

The regeneration bench (benches/regeneration.py, bench `regeneration`, `make regeneration CORNER=…`)
holds slice 16 of the extracted slice at its own taps at trim code 8, with the bias cell from its
schematic, in one ngspice session, and runs one period at a time. After every `reset` it gives the
temperature again with `option temp=`, and it fails unless the log reports the analysis at that
temperature and the supply at its value. The threshold is bisected to 20 nV on the sign of decide_p
less decide_n as LATCH falls. Each run at 2 mV, 1 mV, 500, 200, 100, 50, 20, 10, 5 and 2 uV either
side of the threshold is then timed from LATCH's rise through half the supply to the moment that
decide_p and decide_n are half a supply apart. A straight line through the decision times against
the logarithm of the input gives the regeneration time constant, and the band still unresolved when
LATCH falls is the input at which that line reaches LATCH's width of 4.0 ns. The SR latch is timed
alone, with LATCH, WAKE and CLK held low and OUT and OUTB released from a split about mid-supply.
Its balance is bisected first, since only OUT carries the encoder's 20 fF wire, and the same fit
about the balance gives its own time constant. The row unresolved_band holds the band to 10 uV at
slow.

| Figure | slow, before | slow, after | typ, before | typ, after | fast, before | fast, after |
|---|---|---|---|---|---|---|
| regeneration time constant | 0.430 ns | 0.166 ns | 0.239 ns | 0.076 ns | 0.194 ns | 0.057 ns |
| decision at 1 mV | 3.30 ns | 1.97 ns | 1.91 ns | 0.84 ns | 1.62 ns | 0.60 ns |
| decision at 10 uV | unresolved | 2.74 ns | 3.01 ns | 1.19 ns | 2.52 ns | 0.86 ns |
| decision at 2 uV | unresolved | 3.01 ns | 3.39 ns | 1.31 ns | 2.82 ns | 0.95 ns |
| unresolved band, half-width | 195 uV | 0.005 uV | 0.16 uV | under 1e-9 uV | 0.005 uV | under 1e-9 uV |
| SR latch time constant | 0.559 ns | 0.430 ns | 0.130 ns | 0.107 ns | 0.071 ns | 0.060 ns |
| slice 16's threshold at code 8 | -0.47 mV | -1.04 mV | 0.83 mV | -1.34 mV | 2.59 mV | -1.67 mV |
| bench CPU | 162 s | 150 s | 154 s | 174 s | 149 s | 145 s |

Before is the drawn slice of the clean-clone CI run, after is the slice as now drawn, both from
`signoff sim signoff/virta.toml regeneration --corner C` on 2026-12-22, one ngspice process a run.
Every level down to 2 uV decided, and decided the right way, at every corner after the change. The
band below the smallest level is the fitted line carried on, and the fit's largest residual was 4 ps
at slow. A threshold run wanders by about 0.1 mV on the decision nodes from one step to the next,
about 1 uV at the input, so levels much under 2 uV would measure ngspice's tolerance rather than the
circuit.

The band would still pass for a StrongARM whose decision nodes part quickly but whose SR latch never
follows them, and for one that decides quickly the wrong way. The SR latch's own time constant and
slice_step's decisions cover the first, and the bench fails if any level decides against its sign.

### Sizing

| Device | Before | After | Reason |
|---|---|---|---|
| MREGEN_NP, MREGEN_NN | 1/0.5 | 3/0.3 | at ss and -40 C a VT of 0.42 V against 0.38 V at 0.5 um and 0.53 V at 0.13 um, with 40 % of 0.5 um's gate capacitance per width, for 130 uS at slow |
| MREGEN_PP, MREGEN_PN | 1/0.26 | 3/0.13 | the most gm for the gate area in the 0.6 V left to them at slow, 145 uS |
| MLATCH_N, MLATCH_P | 4/0.5, 2 fingers | 4/0.36, 2 fingers | 8.6 uA into each stack at slow against 4 uA, and less gate on the preamplifier outputs |
| MLATCH_TAIL | 4/0.13 | 4/0.13, 2 fingers | drawn at the ends of the StrongARM row (below) |
| MNOR0_PA, MNOR1_PA | 2/0.13 | 1/0.13 | THERM is taken 12.5 ns after LATCH falls, so the decision nodes carry less |
| MNOR0_NA, MNOR1_NA | 1/0.13 | 0.5/0.13 | the same |
| MNOR0_PB, MNOR1_PB, MNOR0_NB, MNOR1_NB | 2/0.13, 1/0.13 | kept | the SR latch's own regeneration |
| MRESET0 to MRESET3 | 0.5/0.13 | kept | the least drain on the nodes they clear |

The first cut shortened the NMOS pair to 0.13 um and made the StrongARM slower (section below).
Wider pairs alone gave little, since the wiring was half the load: at 3/0.26 and 3/0.5 the extracted
slice gave 0.275 ns, and the same netlist with the decision nodes' wiring capacitance removed gave
0.140 ns. Twice the width again (4/0.13 and 4/0.3) gave 0.168 ns against 0.172 ns at the same
drawing, and two fingers a device gave 0.196 ns, so one finger of 3 um was kept. These were scratch
runs of the bench's first levels on 2026-12-22.

The operating points below are read on a run at the threshold, where the decision nodes' common mode
first reaches 97 % of its plateau, 1.58, 0.58 and 0.37 ns after LATCH's rise at slow, typ and fast
(2.29, 1.00 and 0.72 ns before). Currents are per device, overdrive is |VGS| less |VT|, and each
device is saturated where |VDS| exceeds VDsat.

| Device | Corner | Current | gm/ID | Overdrive | Region |
|---|---|---|---|---|---|
| MREGEN_PP, MREGEN_PN | slow | 7.3 uA | 19.7 /V | 56 mV | moderate inversion, saturated |
| | typ | 33 uA | 9.7 /V | 169 mV | strong inversion, saturated |
| | fast | 76 uA | 6.5 /V | 279 mV | strong inversion, saturated |
| MREGEN_NP, MREGEN_NN | slow | 5.5 uA | 23.5 /V | 27 mV | moderate inversion, saturated |
| | typ | 30 uA | 11.6 /V | 127 mV | moderate inversion, saturated |
| | fast | 71 uA | 6.9 /V | 244 mV | strong inversion, saturated |
| MLATCH_N, MLATCH_P | slow | 8.6 uA | 7.3 /V | 178 mV | strong inversion, triode, 51 mV across |
| | typ | 37 uA | 3.1 /V | 398 mV | strong inversion, triode, 110 mV across |
| | fast | 81 uA | 1.7 /V | 641 mV | strong inversion, triode, 178 mV across |
| MLATCH_TAIL | slow | 17.6 uA | 1.6 /V | 539 mV | triode, 11 mV across |
| | typ | 75 uA | 1.0 /V | 764 mV | triode, 38 mV across |
| | fast | 164 uA | 0.7 /V | 1000 mV | triode, 65 mV across |

Before, at slow, the PMOS pair carried 3.95 uA at a gm/ID of 12.4 and 136 mV of overdrive and the
NMOS pair 2.69 uA at 18.6 and 66 mV, for 49 and 50 uS against 145 and 130 uS now.

### Offset

A shorter regenerating device has more threshold mismatch, and its share at the input is that
mismatch times the sensitivity of the slice's threshold to it. `benches/regeneration.py
--sensitivity` shifts the threshold of one device of each pair by 10 mV through its delvto, finds
the slice's threshold again, and multiplies the sensitivity by the pair's sigma from the kit's
low-voltage mismatch library, 3.9 mV um (NMOS) and 2.2 mV um (PMOS) over the square root of each
device's gate area, added for the two devices. The current-factor mismatch is left out.

| Pair | Pair's VT sigma, before and after | Input share, slow, before and after | typ | fast |
|---|---|---|---|---|
| MLATCH_N, MLATCH_P | 2.20, 2.59 mV | 0.60, 0.71 mV | 0.76, 0.90 mV | 0.89, 1.05 mV |
| MREGEN_PP, MREGEN_PN | 6.10, 4.98 mV | 0.42, 0.24 mV | 1.39, 0.62 mV | 2.84, 1.18 mV |
| MREGEN_NP, MREGEN_NN | 7.80, 5.81 mV | 0.20, 0.14 mV | 1.10, 0.56 mV | 2.93, 1.32 mV |
| StrongARM, root sum of squares | | 0.75, 0.76 mV | 1.93, 1.23 mV | 4.17, 2.06 mV |

The wider regenerating pairs have less mismatch than the old ones although they are shorter, and the
faster regeneration refers it to the input through about the same gain at slow and through a larger
one at typ and fast, so the StrongARM's share falls to a half at fast, where the offset closure had
found it the largest single group. The shorter input pair adds 0.1 mV at slow. The runs took 316 s,
324 s and 306 s of CPU at slow, typ and fast after the change, and 293 s to 330 s before.

### Unresolved THERM at the encoder's edge

The encoder takes THERM on the CLK fall one period after sampling, 30 ns, which is 12.5 ns after
LATCH falls. An input within the band leaves the decision nodes apart by its share of the band times
half a supply when LATCH falls. Taking the SR latch's starting split as that same share, the SR
latch is still unresolved at the encoder's edge for inputs within the band times exp(-12.5 ns /
tau_SR) of the threshold. The bench prints that half-width and the share of conversions that it
gives with inputs spread evenly over the 0.6 V range and 31 thresholds.

| | slow, before | slow, after | typ, after | fast, after |
|---|---|---|---|---|
| half-width unresolved at LATCH's fall | 195 uV | 5.0 nV | 1e-21 V | 1e-29 V |
| half-width unresolved at the encoder's edge | 4.2e-14 V | 1.3e-21 V | 4e-72 V | 9e-120 V |
| share of conversions, inputs spread evenly | 4.4e-12 | 1.4e-19 | 4e-70 | 9e-118 |
| at 50 MS/s | once in 76 min | once in 4,600 years | under 1e-60 a second | under 1e-100 a second |
| a DC input at one threshold with 0.1 mV of noise, a conversion | 3.4e-10, once a minute | 1.1e-17, once in 60 years | | |

The assumptions are these. The SR latch takes the StrongARM's split one for one. The fitted line
holds below 2 uV, where the circuit's own noise in fact sets the input. The bench's slice 16 without
mismatch stands for all 31 slices. A half-supply split counts as resolved, and the encoder's
register is given no time of its own to resolve. The noise case takes the held input as still, with
a Gaussian spread of 0.1 mV, about the hold capacitors' kT/C, which puts 4,000 per volt of input at
the threshold. With the encoder's Gray code an unresolved comparator moves the code by one LSB at
most. Before the change, with THERM taken on the CLK rise 2.5 ns after LATCH fell, the same
reckoning gives 2.2 uV at the edge and 2.3e-4 of conversions.

## StrongARM drawing

The StrongARM's tail had a row of its own between the StrongARM's PMOS row and its NMOS row, so that
every trunk of the decision nodes crossed it and its two channels. MLATCH_TAIL is now two fingers of
2 um at the ends of the PMOS row, latch_tail has no trunk, and latch_bar, which the tail's fingers
now take from the PMOS row's gate channel, runs on a trunk 9.6 um left of the axis. On the axis it
lay between decide_p's and decide_n's trunks over their whole height and added 3.7 fF to each. The
decision nodes' halves sit 0.9 um and 2.6 um from the axis and the stack nodes 1.75 um, with OUT and
OUTB between the preamplifier's two trunks on each side, so that neighbouring trunks are 0.85 um
apart instead of 0.6 um. The NOR latch's input devices were moved towards the regenerating devices
in both rows, and the stack nodes' reset switches to the NMOS row's ends.

The StrongARM pair's fingers now alternate (MLATCH_N, MLATCH_P, MLATCH_N, MLATCH_P between dummies)
instead of MLATCH_N, MLATCH_P, MLATCH_P, MLATCH_N. With the right half of the row flipped, each
finger now faces its partner's across the axis (section on the StrongARM pair's drains).

Wiring from `signoff extract` (the sum of the extracted capacitors on each net), and the slice's
size from the drawing:

| Figure | Before | After |
|---|---|---|
| slice | 90.7 um by 125.7 um, 11,405 um2 | 90.7 um by 118.8 um, 10,774 um2 |
| preamp_n, preamp_p | 89.5, 90.9 fF | 87.2, 88.2 fF |
| decide_p, decide_n | 23.8, 23.5 fF | 16.5, 16.6 fF |
| stack_p, stack_n | 14.5, 15.1 fF | 12.0, 12.2 fF |
| OUT, OUTB | 22.9, 22.9 fF | 13.9, 14.0 fF |
| latch_bar, latch_tail | 12.7, 6.8 fF | 20.8, 10.7 fF |

`make layout` (here `make netlists layout-gds` and `signoff run signoff/comparator.toml -j 1`, so as
to run one process, 2026-12-22) gave no DRC error, an LVS match of 86 devices and 16 ports, the
planted input-quad gate swap caught by LVS, and slice_step with every decision right at typ, slow
and fast (preamp_gain_mv 11.86, 11.54 and 10.39, preamp_min_mv 8.60, 7.84 and 7.49). It took 110 s
of CPU, DRC 45 s and slice_step 107 s of wall time for its three corners. The planted trim polarity
fault's context was refreshed for the NOR latch's new sizes and applies with `patch -p1 --dry-run`
without fuzz, as does the gate swap. doc/comparator_layout.png is redrawn (`make layout-png`).

## StrongARM pair's drains

With the new StrongARM drawn, slice 16's threshold at code 8 without mismatch was 3.64 mV at fast
against 2.59 mV before, and 1.04 mV at typ against 0.83 mV. Averaging every extracted capacitance on
the StrongARM's nets with its mirror image moved the threshold at fast to -1.14 mV, and averaging
only the stack nodes' moved it to -0.95 mV. The pair was drawn MLATCH_N, MLATCH_P, MLATCH_P,
MLATCH_N, which is symmetric about the axis for each device on its own, not for the partners:
stack_p's drains sat 2.44 um from the axis on both sides and stack_n's 1.06 um, so the two stack
nodes had different wiring (latch_tail coupled 2.46 fF to stack_n and 1.12 fF to stack_p) and an
offset of about 5 mV at fast, divided by the preamplifier's small gain there. The alternating order
puts stack_p's drains at 1.06 um on the left and 2.44 um on the right and stack_n's the other way,
mirror images of each other. Slice 16's threshold at code 8 is now -1.04, -1.34 and -1.67 mV at
slow, typ and fast, so without its code's unit the slice's systematic offset is about 0, -0.1 and
-0.3 mV (scratch runs of the bench's threshold, 2026-12-22). The alternating order gives up the
pair's common centroid, so a linear gradient across it now acts through one finger pitch of 1.4 um
between the two devices' centroids. No gradient figure for the kit was at hand to size that term.
The drawing before this change, and the StrongARM before this work, carried the same asymmetry.

## Regenerating NMOS at 0.13 um

The first cut shortened MREGEN_NP and MREGEN_NN to 0.13 um for more gm, and the StrongARM became
slower: at 1/0.13 no input of 1 mV decided within LATCH's 4 ns at slow, and at 2/0.13 a 1 mV input
took 3.8 ns against 3.3 ns. At ss and -40 C the NMOS threshold is 0.53 V at 0.13 um against 0.38 V
at 0.5 um, so the balanced point rose, the PMOS pair lost its overdrive and both pairs carried less
current (1.2 uA in the NMOS pair at 2/0.13). 0.3 um, with 0.42 V, gave the most gm for its gate
(scratch runs of the bench's first levels and a threshold deck of single devices, 2026-12-22).

## Long wrdata lists in libngspice

A wrdata command with 42 vectors of device figures wrote names such as `@n.xslice.x95.nsg13_lv_pm`
followed by garbage and stopped with "no such vector". The regeneration bench writes six vectors at
a time.

## Slice rows with the faster StrongARM

| Run | Command | Corner | Result | CPU |
|---|---|---|---|---|
| wake | `signoff sim signoff/virta.toml wake --corner slow` | slow | settle_ns 0.221 (limit 4), VBP step 2.99 mV, as before | 645 s |
| slice_step | `signoff sim signoff/virta.toml slice_step --corner C` | typ, slow, fast | no wrong decision, preamp_gain_mv 11.86, 11.53 and 10.39 against 11.74, 11.34 and 10.29 before | 17 s, 13 s, 13 s |
| trim, 10 seeds | `make mc CORNER=slow SEEDS=10` with `-j 1` | slow | sigma 3.14 mV against 2.86 mV, mean offset 1.32 mV against 0.50 mV, range 4.91 sigma against 5.40, carry step 0.061 of its mean against 0.089, worst residual 1.17 mV against 1.27 mV | 747 s |
| trim, 10 seeds | `make mc CORNER=fast SEEDS=10` with `-j 1` | fast | sigma 3.70 mV against 5.73 mV, mean offset 2.22 mV against 3.75 mV, range 5.63 sigma against 3.65, carry step 0.056 of its mean against 0.069 | 656 s |
| converter, 5 samples | `signoff sim benches/crossings/crossings.toml converter_short --corner typ` | typ | power_mw 1.8181 against 1.8188 before, no code error, therm_margin_ns 5.20 against 4.43 | 164 s |

All were run on 2026-12-22 with the StrongARM as now drawn, the mismatch runs by `signoff sim
signoff/virta.toml trim --samples 10 -j 1` and `benches/mismatch_summary.py` as `make mc` does, so
as to run one process. The wake run made before the pair's fingers were reordered, which moves no
device of the tails or the bias line. The before figures are the clean-clone CI run's. The trim
bench still searches at the corner's temperature (its log reports -40 C throughout at slow), so only
its offsets and sigma are read here, and its units at 1.2 V and 27 C are not judged. A sigma from 10
seeds is known to about 24 %, and a redrawn slice reorders the draws, but the fall at fast is larger
than that and agrees with the StrongARM's share above.

## LATCH sweep

`make latch-sweep` moves LATCH from 13.5 ns to 16 ns in steps of 0.5 ns through the latch_at
parameter that benches/slice_step.sp and benches/converter_fixture.sp now take. WAKE still rises at
8 ns and falls 3 ns after LATCH rises. At the default of 13.5 ns the figures are unchanged:
slice_step at typ gave the same figures to nine digits with the parameter and without it, and
converter_short at typ on the StrongARM before gave 1.81878 mW, 4.4537 mV of hold drift and 4.4273
ns of THERM margin with either fixture. The target runs slice_step on the extracted slice at each
corner, then the short converter run of 5 samples at typ, the deck of converter_short, with LATCH
moved (benches/sweeps/latch_sweep.toml), and writes the table to build/latch_sweep/table.md. The
last power column adds the routed encoder's 0.114 mW from the flow's report on the encoder that
takes THERM on the next CLK fall, which the converter's d_cosim model does not draw.

| LATCH | preamp_gain_mv, typ | slow | fast | wrong decisions, all corners | power_mw, typ | with the encoder | code errors, typ |
|---|---|---|---|---|---|---|---|
| 13.5 ns | 11.86 | 11.53 | 10.39 | 0 | 1.818 | 1.932 | 0 |
| 14.0 ns | 13.45 | 13.46 | 11.77 | 0 | 1.849 | 1.963 | 0 |
| 14.5 ns | 14.94 | 15.36 | 13.08 | 0 | 1.888 | 2.002 | 0 |
| 15.0 ns | 16.38 | 17.17 | 14.31 | 0 | 1.925 | 2.039 | 0 |
| 15.5 ns | 17.75 | 18.88 | 15.49 | 0 | 1.958 | 2.072 | 0 |
| 16.0 ns | 19.07 | 20.39 | 16.62 | 0 | 2.000 | 2.114 | 0 |

The run of 2026-12-22 took 8 min 52 s of wall time and 1,043 s of CPU, with two processes at a time:
84 s, 98 s and 87 s of ngspice for slice_step at typ, slow and fast, and 762 s for the six converter
runs.

Each nanosecond of LATCH costs 0.073 mW at typ. preamp_gain_mv reaches the 14.8 mV of the row
preamp_at_latch at every corner only from 15.5 ns, where the macro would draw 2.07 mW with its
encoder, over the 2 mW limit. At 13.5 ns it already draws 1.93 mW by this run, or about 1.95 mW from
the whole record's 1.84 mW, over the plan's 1.9 mW, so no later LATCH fits and LATCH stays at 13.5 ns.
The table's last power column was first written with the earlier encoder's 0.10 mW and has been
raised by the new encoder's 0.014 mW, without a new run.
The gated trim is what could pay for a later LATCH, about 0.09 mW or a little over a nanosecond.

The StrongARM no longer sets a ceiling near 16 ns. CLK's rise at 20 ns closes the equaliser and
shorts the StrongARM's inputs, so every decision that counts must end before it. At slow every input
more than 10 uV from the threshold now decides within 2.74 ns of LATCH's rise (section on the
StrongARM's regeneration), which puts the ceiling at about 17.2 ns, against about 15.9 ns with the
4.1 ns of the StrongARM before. The sweep was not carried past 16 ns, and every decision of
slice_step was right at every swept LATCH and corner.

Typical power at 13.5 ns in the short run was 1.8188 mW with the StrongARM before and 1.8181 mW with
the faster one (`signoff sim benches/crossings/crossings.toml converter_short --corner typ`), so the
faster StrongARM costs no power that this run can see. Its larger regenerating devices are paid for
by the decision nodes' shorter wiring and the NOR latch's smaller inputs.
