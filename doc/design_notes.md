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
plan's budget left out. This stays open until the mismatch closure, where the input pair is to be
sized against the measured sigma.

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
cell, and measures 56.0 um by 108.0 um (6,050 um2). The matched groups sit on one vertical axis, from
the top down: the input quad in two rows between the two tails, the loads with the equaliser, the
StrongARM with the NOR latch, the StrongARM's tail in a row of its own, the StrongARM's NMOS half with
the wake and latch inverters beside it, the trim switches, and the trim row across the full width. The
clock inverters flank the quad's second row. Each group has its own guard ring, so the preamplifier's
n-wells and the StrongARM's are apart. The neutralising, kick and decoupling capacitors lie over the
upper half on Metal5 and TopMetal1. doc/comparator_layout.png shows the drawn slice (`make
layout-png`).

| Group | Arrangement |
|---|---|
| input quad | rows of MA_INP, MB_REFN, MB_INN, MA_REFP, the second row reversed, a dummy at each end |
| loads | MLOAD_N and MLOAD_P on one diagonal of a two by two, the cross pair on the other, one equaliser finger in each row |
| trim units | one row of the 15 unit fingers, MUNIT0 in the middle, then MUNIT1, MUNIT2 and MUNIT3 in mirrored pairs outwards |
| StrongARM pair | MLATCH_N and MLATCH_P side by side between dummies, the halves of the latch mirrored about the axis |

Each device's width, length and fingers are one line of the table at the top of the script, and the
rows, the rings and the wiring follow from the generated cells' sizes. A change of size is a change of
that line. Every finger's gate and source and drain reach a Metal3 track in the channel above or below
its row through a Metal2 stub, and tracks of one net in different channels meet on a Metal4 trunk. The
trunks' places are written against the axis, a group or a device, so they move with the layout.

`make layout` draws the slice and runs `signoff run signoff/comparator.toml`. Its run of 2026-12-21
took 64 s, with DRC and LVS clean and the planted swapped gate caught by LVS. The slice_step row
is open only because the bias cell has no layout.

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
