Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and
the kit. They worked concrete cases through it by hand and reported the faults they could show. A
second reading of the plan added cases S1 and S2, and the first converter on transistors and the
revised plan were reviewed in the same way (rows D1 to D9 and E1 to E5 below), and so were the
drawn slice, the model and the encoder (rows F1 to F9) and the plan revised for them (rows G1 to G6).
Later findings on a sign-off bench and the documents are rows H1 to H3.
Each row gives the
failing case, its severity, the fix taken into the plan, and the test or run that covers it now. Where
that test is not met, the row says so, and the row is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Gain and time constant are tied by gm/C, so a preamplifier with 20 dB of static gain has a time
       constant of 2.4 to 7 ns and keeps most of the previous decision at LATCH.
     - serious
     - The preamplifier outputs are shorted while CLK is high. The budget is the integrated gain at
       LATCH, 10 dB at slow, with 14 dB of static gain at every corner.
     - Bench ``slice_step``, row ``slice_step`` at typ and row ``preamp_at_latch`` at every corner,
       on the extracted slice. ``preamp_at_latch``, now on ``preamp_gain_mv`` (G2), is unmet on the
       extracted slice (11.61, 12.52 and 10.17 mV against 14.8 mV, LATCH at 13.5 ns, CI run of
       1908e4d), and stays in ``signoff/pending``. The
       converter's ``sndr`` and ``function`` rows at every corner, and the crossings table in the
       design notes.
   * - R2
     - Successive samples 0.56 V apart bias the next decision while the preamplifier is in standby.
     - serious
     - The output equalisation of R1.
     - Bench ``slice_step``, and the wake-lead sweep with alternating full-scale inputs
       (``make wake-lead``, run once at each corner and recorded in the design notes), which gives a
       required lead of 4.0 ns against the 5.5 ns of the timing.
   * - R3
     - The wake edge pulls about 3 fC from VBP for each of 62 tails, and the master needs about
       100 ns to restore the line.
     - serious
     - An antiphase dummy of equal gate area at each tail, with a small capacitor from the
       complementary wake phase. The net kick stays under 1 mV.
     - Bench ``wake`` prints ``vbp_step_mv`` beside ``settle_ns``. On the extracted slice the step is
       3.0 mV at slow, over the plan's 1 mV, while the tails settle in 0.22 ns (design notes).
   * - R4
     - A wake bench whose other slices stay still sees 1/31 of the kick.
     - serious
     - The wake bench holds the bias block and all 31 slices, every tail and trim unit switching, and
       measures the first wake after 1 us of standby and one in the steady state.
     - Row ``wake_time`` at slow, on the extracted slice. The bench finds each tail's devices in the
       simulated netlist.
   * - R5
     - The CI run exceeds signoff's 30-minute run limit.
     - serious
     - Rows run longest first, each bench sets ``minutes`` from its measured time, and faults aim at
       their shortest catching rows.
     - Measured times in the design notes. The seconds of every bench from a whole CI run.
   * - R6
     - A trim unit at half width leaves the model's trimmed INL unchanged, so the fault is never
       caught.
     - serious
     - The planted slip is trim steering with its polarity swapped.
     - Fault ``trim_polarity`` (tests/faults/trim_polarity.patch), caught by ``trimmed_inl`` on the
       model at every corner.
   * - R7
     - The record's SNDR moves by up to 1.4 dB with the sampling instant, which the model lacked.
     - serious
     - The converter bench fits hold gain and sampling delay and prints the ideal SNDR of the held
       samples.
     - Bench ``converter`` prints ``hold_gain``, ``sampling_delay_ps`` and ``ideal_sndr_db``, and
       row ``model_agreement`` at every corner. The model takes its sampling delay from a block run.
   * - R8
     - Codes compared with the input at the nominal edge count errors for any delay over 0.47 ns.
     - serious
     - ``code_errors`` compares each code with the ideal quantisation of its own held sample.
     - ``tests/test_measure.py``: a delayed ideal record counts no error, one flipped code counts one.
   * - R9
     - A search at the exact tap leaves a one-sided residual of up to one step.
     - moderate
     - The search runs with the test input half a step above the tap.
     - ``tests/test_trim.py``: +6.9 mV gives the +7 mV code and -6.9 mV the -7 mV code.
   * - R10
     - The model trimmed at the use condition, hiding the step's drift.
     - moderate
     - The model is characterised at 1.2 V and 27 C for the search and at the corner for use.
     - ``tests/test_model.py``: a step 20 % larger at use leaves the expected residuals. The model's
       worst residual at slow was 1.61 mV against the trim bench's 1.27 mV (design notes).
   * - R11
     - WAKE fell while the latch was still deciding at slow.
     - moderate
     - WAKE falls 3 ns after LATCH rises.
     - The clocks of every bench. The trim bench at slow with WAKE falling 3 ns after LATCH and at
       LATCH's fall gave the same code and residual (design notes, R11 section).
   * - R12
     - The residual budget assumed the worst of 10 seeds at 1.7 sigma.
     - moderate
     - Sigma before trim is targeted at 3.5 mV and the residual budgeted at 2.5 sigma.
     - Rows ``residual_offset`` and ``offset_sigma_untrimmed`` (bench ``trim``), with the residual
       budget of each corner in the design notes.
   * - S1
     - The agreement row fed the model with hold gain and delay fitted to the same transistor run,
       so a hold loss that the block runs miss would pass unseen.
     - serious
     - The model for the agreement row takes hold gain and delay from the track-and-hold block run
       that the model bench also uses. The values fitted from the converter run are printed only as
       a diagnostic.
     - Row ``model_agreement`` at every corner. The converter bench gives the model only the block
       runs' values and prints its own fit beside them.
   * - S2
     - Wake time measured against the current at the end of the WAKE pulse passes a tail that never
       reaches 95 % of its true active current.
     - serious
     - Active current is each tail's DC current at the same corner with WAKE held high and VBP
       settled. The slowest of the 62 tails is reported.
     - Bench ``wake``.

The first converter on transistors was read at its schematics, benches, logs and sign-off figures,
and the revised plan by one more reviewer. Their findings follow in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The encoder's XSPICE devices cut trtol to 1 for the whole circuit, and the 68-period record
       took 2,433 to 2,960 s of CPU at each corner.
     - serious
     - Decks that hold the encoder set xtrtol to 7 after a comparison of held samples and codes, and
       the record runs as two pieces side by side.
     - The 5-period comparison at typ and slow and the CPU table of the whole CI run, in the design
       notes.
   * - D2
     - Sigma before trim of 4.42, 3.95 and 6.19 mV left a trim range of 3.5 to 4.1 sigma, and the
       preamplifier's integrated gain at LATCH was about 8 dB.
     - serious
     - LATCH at 15 ns, a wider quad, larger loads and StrongARM pair, chosen from the closure table.
     - Stretch row ``offset_sigma_untrimmed`` with ``make mc``'s range in sigma, row
       ``preamp_at_latch`` at every corner, and the crossings table in the design notes.
   * - D3
     - The carry step's sigma was about 25 % of a step, so the DAC could be non-monotonic at 4 sigma.
     - serious
     - Fifteen equal unit devices of 0.6 um by 4.2 um in one symmetric row.
     - Row ``trim_carry_spread`` at every corner, and the 16-code sweeps of the schematic and of the
       extracted slice in the design notes. On the extracted slice with the 10/0.5 loads the row is
       met at every corner (0.091, 0.094 and 0.082, CI run of 1908e4d). The carry is still 12 to 18 %
       short of two units, from the units' coupling to the outputs, with six attempts in the design
       notes.
   * - D4
     - The model's hold gain and delay would come from a track-and-hold run without the
       comparators' kickback.
     - serious
     - The model takes them from the track-and-hold driving the real comparator array.
     - Row ``model_agreement`` at every corner, with ``model_hold_gain`` and
       ``model_sampling_delay_ps`` of the block run beside the converter's own fit. At typ the block
       run gave 0.9845 and -5.1 ps against the record's 0.9844 and -5.4 ps (CI run of 1908e4d).
   * - D5
     - The wake bench probed tail currents by schematic device names, which an extracted slice
       renumbers.
     - moderate
     - The wake bench reads the simulated netlist and finds each tail's devices by their nets, in
       either orientation.
     - Row ``wake_time`` at slow on the extracted slice, met (0.22 ns).
   * - D6
     - Input devices were single 14 um fingers, which the drawn quad would split.
     - moderate
     - Every MOS finger is at most 5 um wide in the schematics.
     - LVS of ``signoff/comparator.toml``, which compares finger counts.
   * - D7
     - Clock nodes overshoot VDD by up to 37 mV at fast for a few tens of picoseconds.
     - noted
     - Within the kit's limits. Recorded, not mended.
     - The design notes, section on clock edges above the supply.
   * - D8
     - The trim rows run slice 1 alone.
     - noted
     - Slice 1's pairs sit at the two ends of the input range, the headroom's worst case.
     - Rows ``residual_offset`` and ``trim_carry_spread``.
   * - D9
     - The held differential moved by up to 2.9, 9.2 and 12.7 mV between sampling and LATCH, from
       the 31 preamplifiers' output swing.
     - serious
     - Neutralisation, MOS neutralisers and 1 pF hold capacitors were tried, seven attempts in all.
       The drift is still over 0.1 LSB, since the outputs swing rail to rail and the conducting
       input devices enter triode.
     - Row ``hold_drift`` at every corner, unmet and listed in ``signoff/pending``.
   * - E1
     - The unit's drift from search to use at fast could take the residual to about 6.9 mV.
     - serious
     - The residual budget is worked at slow and fast from the units measured at search and use.
     - Stretch rows ``trim_unit_search`` and ``trim_unit_use``, row ``residual_offset`` at fast, and
       the budget in the design notes. With the search at 27 C (F1) the unit moves by -10 % at slow
       and +10 % at fast, and the offset's own move sets the budget at fast: 4.9 mV by root sum of
       squares on the slice with 5/1 loads (CI run of 1b898c7), and 3.40 mV for the worst seed on the
       present slice (CI run of 1908e4d).
   * - E2
     - A later LATCH spends the power margin that the offset closure needs.
     - serious
     - The closure was chosen from one table of sigma share, output capacitance and power.
     - The closure table in the design notes and the converter's ``power_mw`` at typ on the extracted
       slice. The drawn wiring first took it to 2.49 mW, and the ungated trim, the track order and
       22 uA tails brought it under 2 mW (design notes).
   * - E3
     - Restoring trtol alone cannot bring the record under 15 minutes.
     - serious
     - Targets of 25 minutes for a record at each corner and 150 minutes for the whole sign-off,
       with the record in pieces side by side.
     - The CPU table of the whole CI run in the design notes. The CI run of 1908e4d took 41.1
       minutes of wall time and 246 minutes of CPU, and each record 21 minutes of CPU. The record
       meets its 25 minutes. The targets for the whole run are missed, and the notes say what would
       bring it inside 30 minutes.
   * - E4
     - With a 0.9 mV unit at slow, 3.5 mV of sigma gives a range of only 3.86 sigma.
     - moderate
     - The range is stated in sigma at every corner.
     - ``make mc`` prints the range in sigma at its corner. On the extracted slice the range is 5.9,
       4.7 and 5.6 sigma at typ, slow and fast (CI run of 1908e4d, design notes).
   * - E5
     - Nothing checked the time left to the encoder when LATCH moves later.
     - moderate
     - The converter prints the latest thermometer change before the CLK fall that takes it (F3).
     - Row ``therm_margin`` at every corner (13.82 ns at slow in the CI run of 1908e4d), and 14.60 ns
       at ss, 1.08 V and 105 C in the crossings run of the design notes. The encoder flow gives THERM
       the input delay measured at slow, and rows ``encoder_setup_slack`` and ``encoder_hold_slack``
       judge it.

The drawn slice, the model and the encoder, with their sign-off figures, and then the plan revised
for them, were reviewed in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The trim search sent ``option temp=27`` and then ``reset``, which reloads the corner's
       ``.temp``, so every search ran at the corner's temperature (all 83 analyses of slow sample 1 at
       -40 C) and no code was found at 27 C.
     - serious
     - The slice runs give the temperature after every reset, and each run fails when a temperature
       that ngspice reports differs from the one asked for, or none is reported.
     - tests/test_deck.py, and rows ``residual_offset`` and ``trimmed_inl`` at every corner with
       codes found at 27 C, met with 1.25, 2.00 and 3.40 mV and 0.109, 0.172 and 0.204 LSB at typ,
       slow and fast (CI run of 1908e4d, whose trim logs report the search at 27 C).
   * - F2
     - code_errors allows 1 LSB, so a comparator stuck at 0 passes it: replayed records with
       comparator 16 stuck gave 0 code errors and 29.4 to 30.1 dB.
     - serious
     - The converter prints decision_errors, each THERM decision where the encoder takes it against a
       held sample more than half an LSB from that comparator's threshold.
     - Row ``decision_errors`` at every corner, 0 at each in the CI run of 1908e4d, and
       tests/test_decisions.py with a stuck, a stuck end and a late comparator.
   * - F3
     - An input within microvolts of a threshold reached the register unresolved, and the one-hot OR
       tree turned one moving comparator into a code of 0 or 31 at mid-scale.
     - serious
     - The encoder takes THERM on the next CLK fall in Gray code and registers the binary code on the
       CLK rise after it, and the StrongARM's regenerating devices are sized for a faster time
       constant at slow.
     - Row ``encoder_bench`` with the unresolved-bit case, which the encoder before failed with
       codes of 0 and 31 at the 15/16 boundary. Row ``unresolved_band`` at slow on the extracted
       slice, 0.00035 uV with a time constant of 0.155 ns against 0.43 ns before, and the share of
       unresolved outputs at the encoder's edge in the datasheet (CI run of 1908e4d).
   * - F4
     - The trim DAC is not gated with the tail, as the specification asks.
     - serious, specification
     - Not built yet. The gated form, a drain switch beside each unit with antiphase dummies on VBP,
       is the next step.
     - Listed in ``signoff/pending`` as ``ungated_trim``.
   * - F5
     - The drawing halves the preamplifier's output at LATCH through about 90 fF of wiring on each
       output, and makes the carry step 28 % short.
     - moderate
     - Not built yet. The slice is to be redrawn with rows of shared diffusion. The StrongARM's
       drawing was changed with its devices (F3), which took 2 to 3 fF off each preamplifier output.
     - Row ``preamp_at_latch``, listed in ``signoff/pending``, and row ``trim_carry_spread``, now met
       at every corner.
   * - F6
     - The model's linear track-and-hold misses the kickback's bend at the ends of the range.
     - moderate
     - Not built yet. The model is to take the held input as a function of the input.
     - None yet. Listed in ``signoff/pending`` as ``model_held_function``.
   * - F7
     - No comparator noise figure.
     - moderate
     - Not built yet.
     - None yet. The datasheet gives only the calculated kT/C noise. Listed in ``signoff/pending``
       as ``comparator_noise``.
   * - F8
     - The power row leaves out the encoder, so the macro draws about 1.94 mW, not 1.84 mW.
     - moderate
     - The README and the datasheet give the routed encoder's power beside the row, and LATCH moves
       only within 1.9 mW for the macro.
     - Row ``power`` with the flow's figure beside it, 1.84 mW and 0.114 mW, 1.95 mW for the macro
       and above the plan's 1.9 mW (CI run of 1908e4d), and the LATCH sweep in the design notes.
   * - F9
     - ngspice lowercases the encoder's path, so a clone whose path holds a capital letter cannot
       convert.
     - moderate
     - The decks link the encoder's compiled file into their run folder under a lower-case name,
       and stop with a clear error when it is missing.
     - .ci/run runs the encoder test and a short converter run from a clone whose path holds capital
       letters.
   * - G1
     - LATCH has a ceiling near 16 ns, and power allows little of it.
     - serious
     - The ceiling is stated, and the gain comes first from less output capacitance.
     - The LATCH sweep with power and preamp_gain_mv at every corner, in the design notes. 14.8 mV
       is reached at every corner only from 15.5 ns, at 2.07 mW for the macro, so LATCH stays at
       13.5 ns. With the faster StrongARM the ceiling is about 17.2 ns.
   * - G2
     - preamp_at_latch measured the trim's shift as well as the gain.
     - serious
     - The row holds preamp_gain_mv, the output for 4.69 mV about each slice's own threshold.
     - Row ``preamp_at_latch``, unmet and listed in ``signoff/pending``.
   * - G3
     - A 3 mV guard flags good converters and misses the end comparators.
     - serious
     - decision_errors uses half an LSB, and a short bench drives every comparator past both sides.
     - Rows ``decision_errors``, ``end_level_errors`` and ``end_levels_judged`` at every corner, met
       in the CI run of 1908e4d.
   * - G4
     - The gated trim, as first described, cannot avoid the kick on VBP.
     - serious
     - The drain-switch form with antiphase dummies, accepted on each slice's net charge.
     - Not built yet, with F4.
   * - G5
     - Three thresholds cannot see a bend in the held function.
     - serious
     - The model's held function is to be checked at seven or more levels.
     - Not built yet, with F6.
   * - G6
     - With THERM taken on CLK's fall, codes after a standby are stale.
     - moderate
     - The standby mode is to give CODE a valid flag.
     - Not built yet. The standby mode is beyond the specification and follows it.
   * - H1
     - track_hold_thd held the array's inputs at fixed bias, hiding kickback that bent the held
       lines to about -40 dBc.
     - serious
     - The bench drives the real array, and 10/0.5 loads with 8 fF neutralisers end the bend.
     - Row ``track_hold_thd`` at every corner.
   * - H2
     - The datasheet allowed 0.33 V a pin, past the kit's 1.6 V, and omitted the references' drive,
       the record's level and wake_time's timing point.
     - moderate
     - Each is stated where a reader looks.
     - The datasheet and README.
   * - H3
     - The shipped datasheet and the README's results still gave the former slice's words and figures.
     - moderate
     - Both are written again from the latest whole sign-off run.
     - doc/results, the datasheet and the README's results table.
