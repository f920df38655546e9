Design review of the ring-amplifier MDAC
========================================

The plan was read against its requirements for ordinary operation, for limits and mode changes, and for its budgets. The fifteen findings below are the ones the plan now carries a fix for. This table keeps each with the test or run that must show the fix holds and where that cover stands today. A status of *open* means the covering part is not built yet and the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - 1
     - Both SAZ switches closed onto a shorted pair of summing nodes store only the common-mode trip point. The first-stage offset (4 to 8 mV sigma in tt_mm) reaches the output as 10 to 22 mV.
     - high
     - One SAZ per side, each from its summing node to its own first-stage output, with a half-size dummy. The summing nodes are never joined. The later stages' offsets over A1 are a line of the random budget, and A1 is a sizing target.
     - ``residue_error_mc`` over 40 samples, and ``test_offset_gain_matches_worked_example`` in tests/test_budget.py.
     - Circuit built as fixed (``SAZp``, ``SAZn``, ``SADp``, ``SADn`` in mdac15). Budget test passes. ``residue_error_mc`` is open until the settle bench exists.
   * - 2
     - A series offset-storage capacitor freezes kT(Cc+Cin)/Cc^2 on each summing node, 266 uV at 27 C for Cc = 200 fF and never under 238 uV at 85 C, so the noise row fails whatever Cc is.
     - high
     - The amplifier input is the summing node itself, self-biased in ck1, so the offset is stored on Cs and Cf. Cc becomes the output compensation load of Cc + CLA > 2 C1.
     - Noise bench ``sampled_uv`` against the kT/C hand value at tt, and ``input_noise`` at ss_hot and ff_hot.
     - Circuit built as fixed (Cc is ``CCp``, ``CCn`` in ringamp, from output to ground). Noise bench open.
   * - 3
     - The second-stage loads see VDD/2 on their gates, so a load of 27.6 uA at tt carries 2.2 uA at ss_cold and 69.5 uA at ff_hot. At ss_cold and 1.71 V the first-stage stack leaves the tail 18 to 26 mV of drain voltage.
     - high
     - Bias points solved at all five corners from gm/ID tables, checking ff_hot current, ss_cold output turn-on slew and ss_cold stack headroom.
     - Sizing tests at each corner, ``static_current`` at ff_hot, settle at ss_cold.
     - Open. The first-cut sizing is square law at tt only. A tt run of the first cut showed the same failure mode (a pfet_01v8 load near threshold and a starved tail).
   * - 4
     - A sizing that met the deadzone inequality by 1.2 V left a 190 mV window at the first-stage output (about 21 mV at the input), with output devices resting at 10 to 50 pA and a gain that followed gmin.
     - high
     - The input-referred deadzone is bounded by its residue share, the output rest current is kept above 50 nA, and the gain bench states gmin and is run at two values.
     - ``predict`` deadzone row, gain test at two gmin values.
     - Budget bound built (``deadzone_width_bound``, 0.16 mV at beta 0.46). Predictions and gain bench open.
   * - 5
     - The ck2 noise hold has no DC path, so the output devices settle near a rail and vfb follows leakage, and the noise row can pass or fail for the wrong reason.
     - high
     - A noiseless resistor across every capacitor of the hold, vfb from an ideal common-mode loop, and no noise figure printed unless the operating point is in range.
     - Noise bench range check, and a case without the common-mode loop that must fail.
     - Open (noise bench not built).
   * - 6
     - With ln2 dropped the sizing aims at 1.045 ns, and a check that compares the sizing with ngspice runs of the same sizing still agrees.
     - medium
     - The budget is first held to its hand values at the design point, and the settled accuracy is reported through the budget's own settling function.
     - The ``ln2_dropped`` fault, and later ``echo-deadband predict``.
     - Fault caught by ``make check-budget`` (the hand-value tests in tests/test_budget.py). The prediction command is open.
   * - 7
     - With a feedback factor of 0.369, a gain of 2048 and the tau bound, a 1 V residue already carries 1.81 mV before the deadzone and injection.
     - medium
     - One residue budget with the feedback factor from the sized capacitances, and about 76 dB of gain as the target.
     - ``test_feedback_factor_hand_value`` and ``test_gain_target_near_76_db``.
     - Fixed and tested.
   * - 8
     - A 10/20 um transmission gate is 4.36 kohm at ss_cold, so the input switch and the summing-node switch in series on 720 fF give 6.3 ns where about 1.5 ns is needed.
     - medium
     - Input and ckx switches sized at ss_cold or bootstrapped, with the sampling time constant checked at ss_cold and their gate charge in the mismatch runs.
     - Budget test of the sampling time constant, and settle at ss_cold.
     - Budget line built and tested (0.66 ns over the 7 ns ckx window). The first cut still uses the 10/20 um gate, and the ss_cold check is open.
   * - 9
     - Benches, samples and faults add up to 58 to 70 minutes on 2 cores, and CI never ran the clock source.
     - medium
     - A 90 thread-minute budget, both configurations in CI, and the settle period count fixed after timing the extracted stage at ss_cold.
     - The thread-minutes of each CI run, from signoff's report, kept in the README.
     - CI runs both configurations (clockgen has no cells yet). Timing of settle open.
   * - 10
     - In ascending order the largest residue step is 1.48 V, while a column ADC sees full-scale steps at every image edge.
     - medium-low
     - Each full-scale input follows its opposite.
     - The settle bench input order.
     - Open (settle bench not built).
   * - 11
     - With the summing node self-biased through SAZ, 720 fC must leave through the 100 uA tail, taking up to 7.2 ns of 11.2 ns and leaving 0.7 to 1.1 mV at the output.
     - high
     - ckx ties each summing node to VCM at the start of ck1, and SAZ settles only the step to the trip point. The budget has a sampling line.
     - Settle with full-scale steps, and ``test_sampling_time_constant_hand_value``.
     - Circuit built as fixed (``SXp``, ``SXn``). Budget line tested. Settle open.
   * - 12
     - A SAZ of about 1 kohm at ss_cold has 135 aC sigma of channel charge per node, 0.52 mV sigma at the output.
     - high
     - SAZ sized from its injection mismatch, since ckx takes the signal charge.
     - ``residue_error_mc``, and ``test_injection_term_matches_review_case``.
     - Budget term tested. SAZ is a small first-cut switch (0.84/0.15 um). Mismatch rows open.
   * - 13
     - A first-stage gain of 70 with 0.5 uA of output rest current puts the crossing at 522 MHz against a 171 MHz first-stage pole, 32 degrees of margin.
     - high
     - A 50 nA rest-current floor from gmin only, the margin at rest checked at every corner against 60 degrees, and whole-amplifier auto-zero if offset and margin cannot both hold.
     - Sizing test of the margin at each corner, and ``ringing`` at ff_hot.
     - Open (corner sizing not built).
   * - 14
     - Reading v(inp, inn) in the ck1 hold gave 365 to 400 uV, a false fail, where the held charge gave 174 to 184 uV, of which 128 to 133 uV is flicker that the auto-zero cancels.
     - medium
     - The bench reads the held charge through a controlled source and weights first-stage noise by 4 sin^2(pi f dt).
     - Sampled term against the kT/C hand value at tt.
     - Open (noise bench not built).
   * - 15
     - The residue budget had no line for Cs to Cf ratio mismatch, 3.5e-4 for 360 fF, 0.27 mV sigma and about 0.6 mV worst of 40.
     - medium
     - Systematic terms within 1.0 mV added linearly, random terms within 0.95 mV at 2.25 sigma added in power, capacitor mismatch on in the mismatch rows.
     - ``residue_error_mc``, ``test_cap_ratio_term_hand_value`` and ``test_residue_budget_adds_up``.
     - Budget built and tested. Mismatch rows open.

The review also noted that the output NMOS width fault moves the MCN threshold by only 86 to 102 mV, so whether it rings depends on the margin at ff_hot. That fault needs the settle bench and stands in ``signoff/pending`` as ``fault:mcn_width``.
