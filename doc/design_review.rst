Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and
the kit. They worked concrete cases through it by hand and reported the faults they could show. A
second reading of the plan added cases S1 and S2. Each row gives the failing case, its severity, the
fix taken into the plan, and the test or run that covers it now. Where the covering part is not built
yet, the row says so, and the part is listed in ``signoff/pending``.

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
     - Bench ``slice_step``, row ``slice_step`` at typ. Run once at slow with ``signoff sim``, no
       wrong decision. The converter's ``sndr`` and ``function`` rows at every corner.
   * - R2
     - Successive samples 0.56 V apart bias the next decision while the preamplifier is in standby.
     - serious
     - The output equalisation of R1.
     - Bench ``slice_step``. The datasheet's wake-lead sweep with alternating full-scale inputs is not
       built yet.
   * - R3
     - The wake edge pulls about 3 fC from VBP for each of 62 tails, and the master needs about
       100 ns to restore the line.
     - serious
     - An antiphase dummy of equal gate area at each tail, with a small capacitor from the
       complementary wake phase. The net kick stays under 1 mV.
     - Bench ``wake`` prints ``vbp_step_mv`` beside ``settle_ns``.
   * - R4
     - A wake bench whose other slices stay still sees 1/31 of the kick.
     - serious
     - The wake bench holds the bias block and all 31 slices, every tail and trim unit switching, and
       measures the first wake after 1 us of standby and one in the steady state.
     - Row ``wake_time`` at slow, on the schematic until the slice is drawn.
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
     - Not built yet: the fault needs the model.
   * - R7
     - The record's SNDR moves by up to 1.4 dB with the sampling instant, which the model lacked.
     - serious
     - The converter bench fits hold gain and sampling delay and prints the ideal SNDR of the held
       samples.
     - Bench ``converter`` prints ``hold_gain``, ``sampling_delay_ps`` and ``ideal_sndr_db``.
       ``sndr_gap_db`` needs the model, which is not built yet.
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
     - Not built yet: the model.
   * - R11
     - WAKE fell while the latch was still deciding at slow.
     - moderate
     - WAKE falls 3 ns after LATCH rises.
     - The clocks of every bench. The comparison of residuals with WAKE falling at LATCH fall is not
       run yet.
   * - R12
     - The residual budget assumed the worst of 10 seeds at 1.7 sigma.
     - moderate
     - Sigma before trim is targeted at 3.5 mV and the residual budgeted at 2.5 sigma.
     - Rows ``residual_offset`` and ``offset_sigma_untrimmed`` (bench ``trim``). The measured sigma
       is over the 3.5 mV target at every corner, which stays open in the design notes.
   * - S1
     - The agreement row fed the model with hold gain and delay fitted to the same transistor run,
       so a hold loss that the block runs miss would pass unseen.
     - serious
     - The model for the agreement row takes hold gain and delay from the track-and-hold block run
       that the model bench also uses. The values fitted from the converter run are printed only as
       a diagnostic.
     - Not built yet: the model. The rule stands in its pending entry.
   * - S2
     - Wake time measured against the current at the end of the WAKE pulse passes a tail that never
       reaches 95 % of its true active current.
     - serious
     - Active current is each tail's DC current at the same corner with WAKE held high and VBP
       settled. The slowest of the 62 tails is reported.
     - Bench ``wake``.
