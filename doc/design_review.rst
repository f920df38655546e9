Design review of the ring-amplifier MDAC
========================================

The architecture was read against its requirements for ordinary operation, for limits and mode changes, and for its budgets. The fifteen findings below are the ones the architecture now carries a fix for. This table keeps each with the test or run that must show the fix holds and where that cover stands today. A status of *open* means the covering part is not built yet and the item is listed in ``signoff/pending``.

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
     - Circuit built as fixed (``SAZp``, ``SAZn``, ``SADp``, ``SADn`` in mdac15). Budget test passes. ``residue_error_mc`` runs on 40 extracted samples and is unmet (the stage oscillates, see doc/load_bias.md), so it is listed.
   * - 2
     - A series offset-storage capacitor freezes kT(Cc+Cin)/Cc^2 on each summing node, 266 uV at 27 C for Cc = 200 fF and never under 238 uV at 85 C, so the noise row fails whatever Cc is.
     - high
     - The amplifier input is the summing node itself, self-biased in ck1, so the offset is stored on Cs and Cf. Cc becomes the output compensation load of Cc + CLA > 2 C1.
     - Noise bench ``sampled_uv`` against the kT/C hand value at tt, and ``input_noise`` at ss_hot and ff_hot.
     - Circuit built as fixed (Cc is ``CCp``, ``CCn`` in ringamp, from output to ground). The noise bench holds ck1 before SAZ opens. With the first build's sizes its sampled term at tt on the schematic was 103 uV against the 107 uV hand value (doc/scripts/noise_bench.py run on a clean copy of commit aa4f7a4). With the second-round sizes of commit 8cc8fd9 the bench printed no noise figure at tt, because the top decade of its sweep held 2.1 % of the power. With the search's sizes it prints none at tt because the output devices rest at 15 fA to 8.8 pA, under the bench's 0.1 nA floor (CI run of 1574e7a), so the test of the sampled term stands as a listed miss and ``input_noise`` is listed.
   * - 3
     - The second-stage loads see VDD/2 on their gates, so a load of 27.6 uA at tt carries 2.2 uA at ss_cold and 69.5 uA at ff_hot. At ss_cold and 1.71 V the first-stage stack leaves the tail 18 to 26 mV of drain voltage.
     - high
     - Bias points solved at all five corners from gm/ID tables, checking ff_hot current, ss_cold output turn-on slew and ss_cold stack headroom.
     - Sizing tests at each corner, ``static_current`` at ff_hot, settle at ss_cold.
     - Checks built in the sizing (``static_current``, ``turn_on``, ``tail_headroom`` at every corner). In reports/sizing.md (``echo-deadband size --commit`` at commit f13ff32) ``static_current`` fails at four corners (tt 326 uA, ss_hot 262 uA, ff_cold 382 uA and ff_hot 449 uA against 240 uA), ``tail_headroom`` at ss_hot (0.149 V against 0.207 V) and ss_cold (0.024 V against 0.139 V), and ``turn_on`` at ss_cold (34.6 ns against 1.15 ns). No size meets them together with VB = VCM. The analysis is in doc/load_bias.md and the rows stay listed.
   * - 4
     - A sizing that met the deadzone inequality by 1.2 V left a 190 mV window at the first-stage output (about 21 mV at the input), with output devices resting at 10 to 50 pA and a gain that followed gmin.
     - high
     - The input-referred deadzone is bounded by its residue share, the output rest current is kept above 50 nA, and the gain bench states gmin and is run at two values.
     - ``predict`` deadzone row, gain test at two gmin values.
     - The sizing checks the signed deadzone window and the deadzone condition on MCN and MCP at every corner (the 50 nA floor was dropped in the second round, finding 16). At commit f13ff32 (reports/sizing.md) the window fails at tt, ss_hot, ff_cold and ff_hot (2.8 to 6.9 mV at the output against 0.35 mV) and at ss_cold as an overlap (-0.32 mV), where the deadzone condition also fails by 34.9 mV. ``echo-deadband predict`` reports the input-referred deadzone and the deadzone condition on MCN and MCP at all five corners (MCP is 1 mV past its threshold at ss_cold on the schematic). The gain bench states gmin and is tested at two values.
   * - 5
     - The ck2 noise hold has no DC path, so the output devices settle near a rail and vfb follows leakage, and the noise row can pass or fail for the wrong reason.
     - high
     - A noiseless resistor across every capacitor of the hold, vfb from an ideal common-mode loop, and no noise figure printed unless the operating point is in range.
     - Noise bench range check, and a case without the common-mode loop that must fail.
     - Fixed in the noise bench: noiseless resistors across every capacitor of the ck2 hold, vfb from an ideal common-mode loop, and no figure printed unless the output common mode and each output device's rest current are in range. A hold without the common-mode loop prints nothing (tests/test_noise.py).
   * - 6
     - With ln2 dropped the sizing aims at 1.045 ns, and a check that compares the sizing with ngspice runs of the same sizing still agrees.
     - medium
     - The budget is first held to its hand values at the design point, and the settled accuracy is reported through the budget's own settling function.
     - The ``ln2_dropped`` fault, and later ``echo-deadband predict``.
     - ``echo-deadband predict`` first holds the budget to its hand values, and the ``ln2_dropped`` fault now runs ``make predict``, which stops with the tau hand value off (1.045 ns against 1.508 ns). The settled accuracy is reported through ``budget.settling_error`` in reports/predictions.md.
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
     - The sizing checks the sampling time constant at ss_cold (``sampling_tau``). A 10/20 um gate is 14 kohm there at VCM (ngspice operating point, `doc/scripts/switch_resistance.py` at commit d8004c1), and the sizing's table model, which leaves out the body effect, gives 1.82 kohm, so plain gates cannot meet it and bootstrapping is needed. The check fails and settle at ss_cold is listed.
   * - 9
     - Benches, samples and faults add up to 58 to 70 minutes on 2 cores, and CI never ran the clock source.
     - medium
     - A 90 thread-minute budget, both configurations in CI, and the settle period count fixed after timing the extracted stage at ss_cold.
     - The thread-minutes of each CI run, from signoff's report, kept in the README.
     - CI runs both configurations (clockgen has no cells yet). One extracted settle run at ss_cold took 33 s on one thread, and the whole CI run of commit 901d33c took 44.6 CPU minutes (README).
   * - 10
     - In ascending order the largest residue step is 1.48 V, while a column ADC sees full-scale steps at every image edge.
     - medium-low
     - Each full-scale input follows its opposite.
     - The settle bench input order.
     - Fixed. Settle runs two warm-up periods at +1 V, then -1 and +1 V before the rest (benches/settle.sp).
   * - 11
     - With the summing node self-biased through SAZ, 720 fC must leave through the 100 uA tail, taking up to 7.2 ns of 11.2 ns and leaving 0.7 to 1.1 mV at the output.
     - high
     - ckx ties each summing node to VCM at the start of ck1, and SAZ settles only the step to the trip point. The budget has a sampling line.
     - Settle with full-scale steps, and ``test_sampling_time_constant_hand_value``.
     - Circuit built as fixed (``SXp``, ``SXn``). Budget line tested. Settle runs with each full-scale input after its opposite and is listed as unmet.
   * - 12
     - A SAZ of about 1 kohm at ss_cold has 135 aC sigma of channel charge per node, 0.52 mV sigma at the output.
     - high
     - SAZ sized from its injection mismatch, since ckx takes the signal charge.
     - ``residue_error_mc``, and ``test_injection_term_matches_review_case``.
     - SAZ is now a transmission gate sized for settling (finding 19), 5/0.15 um and 10/0.15 um at commit 167b864, with a half-size dummy, and the sizing's ``random_terms`` check carries the injection of all four devices. The mismatch rows run and are listed as unmet.
   * - 13
     - A first-stage gain of 70 with 0.5 uA of output rest current puts the crossing at 522 MHz against a 171 MHz first-stage pole, 32 degrees of margin.
     - high
     - A 50 nA rest-current floor from gmin only, the margin at rest checked at every corner against 60 degrees, and whole-amplifier auto-zero if offset and margin cannot both hold.
     - Sizing test of the margin at each corner, and ``ringing`` at ff_hot.
     - Replaced by finding 16: the margin at rest is now reported only, and the approach margins are checked. Before that change, at commit f13ff32 (reports/sizing.md) the differential margin fails at tt (52.1 degrees), ss_hot (23.1 degrees) and ss_cold (-20.5 degrees) against 60 degrees, and the common-mode margin at the same corners (56.4, 33.6 and 3.6 degrees). Settle on the extracted stage rings by 64 to 633 mV at every corner (sign-off run in CI of commit f4216c6), so ``ringing`` is listed.
   * - 14
     - Reading v(inp, inn) in the ck1 hold gave 365 to 400 uV, a false fail, where the held charge gave 174 to 184 uV, of which 128 to 133 uV is flicker that the auto-zero cancels.
     - medium
     - The bench reads the held charge through a controlled source and weights first-stage noise by 4 sin^2(pi f dt).
     - Sampled term against the kT/C hand value at tt.
     - Fixed in the noise bench: the held charge is read through a controlled source, and the first stage's noise (found per device) is weighted by 4 sin^2(pi f dt) with dt = 12.8 ns, the mean of the two holds booked half to each term.
   * - 15
     - The residue budget had no line for Cs to Cf ratio mismatch, 3.5e-4 for 360 fF, 0.27 mV sigma and about 0.6 mV worst of 40.
     - medium
     - Systematic terms within 1.0 mV added linearly, random terms within 0.95 mV at 2.25 sigma added in power, capacitor mismatch on in the mismatch rows.
     - ``residue_error_mc``, ``test_cap_ratio_term_hand_value`` and ``test_residue_budget_adds_up``.
     - Budget built and tested. The mismatch rows run with the kit's capacitor mismatch on (tt_mm) and are listed as unmet.

The review also noted that the output NMOS width fault moves the MCN threshold by only 86 to 102 mV, so whether it rings depends on the margin at ff_hot. Its ``[[fault]]`` entry runs settle, and it stands in ``signoff/pending`` as ``mdac15:faults:mcn_width`` while the clean stage still misses ringing.

Second round, after the first build
-----------------------------------

The first build oscillated in ck2 at every corner after extraction. The findings below replace the targets of findings 4 and 13, and the table keeps them as the first fifteen are kept.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 22 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - 16
     - The loop rings on the approach, while the output stage still carries 10 to 50 uA, and a rest-current floor only pushes the rest point toward that region. With the first sizing the margin was -15 degrees at 10 uA.
     - high
     - No floor on the rest current. The sizing reports the loop's margin with the output stage forced to 1, 10 and 50 uA, for the differential and the common-mode loop, at every corner, and keeps it positive. The gain bench is held to agree within 1 dB at gmin 1e-12 and 1e-15 S.
     - ``approach_margin`` and ``cm_approach_margin`` in the sizing (tests/test_sizing.py), ``test_gain_does_not_depend_on_gmin`` in tests/test_gain.py, and settle at the five corners.
     - Built. At commit 167b864 (reports/sizing.md) the table model's approach margin is negative at every corner but ff_cold and ff_hot, and on the schematic settle rings in common mode at tt, ss_hot and ss_cold (doc/attempts/candidate-vcm.md). ``ringing`` stays listed with the extracted figures in signoff/pending.
   * - 17
     - With the outputs reset to VCM in ck1 and x1 at the trip point, the output stage drew 80 to 233 uA a side through the reset switch, and ck2 started with the output common mode 300 to 600 mV off.
     - high
     - MDP and MDN in ringamp hold vcp at VDD and vcn at VSS while ck1 is high (ports rst and rstb, from ck1 and ck1b in mdac15). The sizing counts each weak load conducting into its hold in ck1.
     - ``static_current`` at the five corners, the output common mode that settle checks, and signoff's LVS of ringamp and mdac15.
     - Built and through LVS. The sizing's ck1 current counts each weak load conducting into its hold. On the schematic the vcm candidate meets ``static_current`` at ff_cold with 239 uA and reads 312 uA at ff_hot (doc/attempts/candidate-vcm.md). A second cause of ck1 current, the first stage driving VCM through SAZ and SX while both were closed, was found in the schematic study (doc/attempts/schematic-study.md), and mdac15 now closes SAZ only after ckx has fallen.
   * - 18
     - With VB = VCM the pfet_01v8 load moves from 0.2 to 40 uA/um across the corners, so the output stage turns on too slowly at ss_cold and the deadzone is wide at ff_hot.
     - high
     - The design file names the second-stage bias (``second_stage_bias``), vcm or vcm_lvt, tried in that order and recorded at the five corners in doc/attempts. The gm/ID tables include pfet_01v8_lvt for the sizing of vcm_lvt.
     - The attempt records of each candidate, and settle at ss_cold and ff_hot.
     - Both candidates are built and recorded (doc/attempts/candidate-vcm.md and candidate-vcm_lvt.md, from doc/scripts/candidates.py at commit c0ac987). Neither meets the residue row at any corner. vcm_lvt is signed off since row E7: no vcm sizing printed settle figures at any corner after extraction, and the vcm_lvt sizing of doc/attempts/candidate-lvt-hold.md prints them at tt, ff_cold and ff_hot. The replica candidate, which sets the deadzone window by design, is the next one and is not built.
   * - 19
     - At ss_cold the first-stage tail sat at 15 mV against a 146 mV saturation voltage, and a single nfet SAZ is hundreds of kilohms at the ff_hot trip point.
     - high
     - SAZ is a transmission gate with a half-size transmission-gate dummy, sized so that the switch alone gives five time constants in the shortest ckx-to-ckaz window (2.5 ns, from the clock source's limits) at every corner. The first stage's gate capacitance is counted in the feedback factor and in the sampled noise.
     - ``saz_settling`` and ``tail_headroom`` in the sizing, settle_az_short at tt, ss_cold and ff_hot.
     - Built. With the signed-off sizes of row E7 the first stage is MN1 26.8/0.15 and MP1 18.7/0.15 um on a 66/0.5 um tail (Cin 34 to 36 fF a side in the table model), and its tail sits at 15 mV at ss_cold and 124 mV at ss_hot, out of saturation, so ``tail_headroom`` fails at both (reports/mdac15/sizing.md). The wide first stage of 60/0.15 and 90/0.15 um (run V11 of doc/attempts/schematic-study.md) is no longer the first cut. SAZ is sized by ``saz_settling`` at two time constants of the switch alone, and the table model's switch resistance leaves out the body effect, which is kept as a listed test miss (``test_switch_resistance_matches_ngspice``). settle_az_short is listed as unmet.
   * - 20
     - Whole-amplifier auto-zero under the ck1 hold stores VCM and none of the offset.
     - high
     - That scheme needs its own ck1 with the hold and the output reset released. It is built only if the offset term needs it.
     - A mismatch settle run of that scheme, if it is built.
     - Not built. The sizing still reports the margin of its ck1 loop at every corner (reports/sizing.md), and the offset term is judged by ``residue_error_mc``.
   * - 21
     - Settle counts the charge that ckx and SAZ move every period and the phase drivers, which the sizing's current check left out, so a sizing at 220 uA read 270 to 320 uA.
     - high
     - The sizing's supply figure adds the summing-node charge (each node from its trip point to VCM and back from the supply, every period) and the clock inverters' gate charge at every corner.
     - ``test_summing_node_charge_hand_value`` and ``test_drivers_hand_value``, and one settle run at ff_hot set beside the sizing's figure.
     - Built. At ff_hot on the schematic the sizing predicts 322.6 uA and settle measures 311.8 uA for the vcm candidate, and 292.5 uA against 282.7 uA for vcm_lvt (doc/attempts/candidate-vcm.md and candidate-vcm_lvt.md, sizes of commit c0ac987). For the signed-off sizing of row E7 the sizing predicts 476.5 uA and settle on the schematic measures 466.8 uA (doc/attempts/candidate-lvt-hold.md).
   * - 22
     - A search tuned at three corners can miss ringing at ss_hot, which rang about twice as much as tt.
     - high
     - Every sizing check and every settle study runs at the five locked corners.
     - The search of the next issue must use the five locked corners, and a test will hold it to them.
     - Fixed. The sizing evaluates all five corners (``test_every_corner_is_reported``), and ``echo-deadband search`` runs every candidate at the five locked corners and stops on a design file that names other or fewer (``test_fewer_or_other_corners_fail`` and ``test_five_corners_listed_in_any_order_are_read`` in tests/test_search.py).
   * - 23
     - 330 fF of first-stage gate and 25 fF of wiring make the summing node 1.075 pF, so the sampled term is 131 uV at 27 C and 143 uV at 85 C, and a 215 uV amplifier allowance overruns the row.
     - medium
     - The budget takes the sampled term from the sized node capacitance and gives the amplifier the rest of the 250 uV row in power.
     - ``test_wide_first_stage_raises_the_sampled_noise`` in tests/test_budget.py, and the noise bench at ss_hot and ff_hot.
     - Budget built and tested. With the search's sizes the noise bench prints no noise figure at tt on the schematic, because the output devices rest under the bench's 0.1 nA floor (tests/test_noise.py, a listed miss), so ``input_noise`` stays listed.

Cases from a second review
--------------------------

A second reading of the architecture and the specification raised five cases. Each was checked against what the project builds, and those that held for the architecture are kept here with their handling.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 16

   * - No.
     - Case
     - Handling
     - Status
   * - 1
     - The ck2 amplifier noise integrated only up to the amplify bandwidth misses the noise above it, which the next stage samples too. A one-pole loop integrated to its -3 dB frequency catches half the power, so a true 323 uV total could print 244 uV.
     - The noise bench integrates both holds from 1 Hz to 100 GHz and prints nothing if the top decade holds more than 2 % of the noise power. The trnoise study, not built yet, must be scaled to that total (``noise:trnoise`` in the pending list).
     - Fixed (noise bench). The trnoise part is not built yet.
   * - 2
     - Nothing observes the real common-mode loop. The gain bench and the ck2 noise hold replace it with an ideal one, and settle reports only differential figures, so the outputs could ring or sit off VCM together and still pass.
     - Settle prints none of its spec figures unless the output common mode at the end of ck2 is within 50 mV of VCM and its peak-to-peak over the last 2 ns of ck2 is within 5 mV. The sizing checks the common-mode loop's phase margin at every corner (``cm_phase_margin``).
     - Fixed. The stage itself still misses the bound, so the settle rows stay listed.
   * - 3
     - In ck1 the outputs are held at VCM while x1 sits at the first stage's trip point, so the output stage can draw current from VCM through the reset switch that a supply-only figure does not count.
     - ``static_current_ua`` adds the absolute mean current of the vcm, vrefp and vrefn sources to the supply and reference current. The sizing's current check averages the ck1 state (x1 at the trip point, outputs at VCM) with the ck2 rest point at every corner.
     - Fixed. It held: the exploration measured 80 to 233 uA a side through the reset switch at tt and ff_hot (doc/attempts).
   * - 4
     - Settle runs with nominal clock edges, while the clock rows allow a shorter auto-zero (ckx lead 3.5 ns with ckaz lead 1.0 ns) and a longer ckx lead (6 ns), so the two blocks can pass alone and fail together.
     - Two more settle benches run at the clock source's limits, 11.5 ns phases and 1.0 ns gaps: ``settle_az_short`` (3.5 and 1.0 ns) and ``settle_ckx_long`` (6.0 and 0.3 ns), with project rows ``residue_error_az_short`` and ``residue_error_ckx_long`` at tt, ss_cold and ff_hot.
     - Fixed. Both rows are listed as unmet with the rest of settle.
   * - 5
     - The next stage freezes its sample up to 1 ns before ck2 falls, but residue error and the tau budget used the full ck2 time.
     - Settle reports the larger error of two instants, 1.0 ns before ck2 falls and at its end. The budget's settling target is derived from 10.5 ns (``freeze_lead_ns`` in the design file), while the 1.508 ns bound of the architecture stays as its hand value.
     - Fixed (``test_settling_target_is_met_when_the_next_stage_samples``).

Findings of the extraction study
--------------------------------

The stage of the second round settles at two corners on its schematic and at none after extraction. The extraction study (doc/attempts/extraction-study.md, written by doc/scripts/extraction_study.py at commit a8cde9c) and the runs behind this session's changes found these causes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 16

   * - No.
     - Case
     - Handling
     - Status
   * - E1
     - The first-stage outputs carry 36 fF of wiring each after extraction, against the 5 fF that the sizing assumed. With 15 to 45 fF added to the schematic at tt, the worst per-period ringing grows from 39 mV to 68 to 170 mV.
     - x1p, x1n, vfb, vbn and iref are routed as quiet nets, with a free lane beside each track. The design file's ``x1_wiring_ff`` (35 fF) is counted in the sizing's first-stage pole and added to every netlist of ``echo-deadband search``.
     - Open. The stage still rings after extraction.
   * - E2
     - The second-stage outputs (vcpp, vcpn, vcnp, vcnn) carry 8 to 10 fF of wiring each, several times the gate they drive, and their weak loads carry a few uA. 9 fF added to each of them on the schematic takes the worst per-period residue at tt from 20 mV to 228 mV. The extracted ring amplifier without its wiring capacitors gives 20.5 mV, and with them 268 mV.
     - The four nets are routed as quiet nets too (commit 0dc3b9c). The search can add them (``vc_wiring_ff``), but with 9 fF in every netlist its best set printed settle figures at no corner after extraction, in a run on an uncommitted working copy that is not kept. The design point therefore leaves ``vc_wiring_ff`` at zero.
     - Open. The loads must carry enough current to swamp this wiring (the replica candidate of the architecture), and the floorplan must keep these nets short.
   * - E3
     - After extraction the clock complements lag. With 1 um inverters azb rose up to 1 ns after az fell at ff_cold, so SAZ's PMOS half opened after ck1 had fallen, and ck2b fell 1 ns after ck2 rose. The clock lines couple 70 to 100 fF to their complements.
     - The complement inverters are 4/8 um and the NOR that makes az is 4/16 um. At ff_cold the worst per-period residue after extraction went from 135 mV (``signoff run`` on a checkout of 7e45bd4) to 59 mV (the extraction study at a8cde9c).
     - Edges fixed. The coupling remains and adds to the supply current after extraction.
   * - E4
     - The search's worst normalised margin was decided by the per-period residue at ss_cold, hundreds of mV for every candidate, so it ranked sets by ss_cold alone.
     - Candidates are ranked first by the number of corners that withhold their settle figures, then by the margin (``test_fewer_withheld_corners_rank_first_whatever_the_margin`` and ``test_equal_withheld_corners_rank_by_score`` in tests/test_search.py).
     - Fixed.
   * - E5
     - With the search's sizes `echo-deadband predict` stopped. The rest loop has no crossing, the gain is not flat at 10 Hz, and the deadzone is wider than the +-20 mV sweep.
     - The phase margin, time constant and settled accuracy read n/a where the loop at rest stays under 0 dB (``test_a_loop_with_no_crossing_is_reported_empty``). The AC sweep starts at 1 mHz and the deadzone sweep spans +-0.1 V.
     - Fixed. reports/mdac15/predictions.md is made at commit 6f69a27.
   * - E6
     - On its schematic the stage's full-scale step is slow, or never arrives. At tt it comes within 20 mV of its target 10.4 ns into the 11.5 ns of ck2. At ss_cold MCNp's gate never passes 0.9 V in ck2, because MP3 (a pfet_01v8 at VSG = 0.81 V) carries too little to charge it. Where the stage does settle (ff_cold, ff_hot) it stops 23.9 and 70.1 mV short, the width of its deadzone.
     - doc/attempts/approach-study.md (doc/scripts/approach_study.py at commit cd86be1) tries five changes on the schematic at the five corners. Twice the output stage brings the step in 5.64 ns at tt but rings in common mode (84 mV peak to peak); with an ideal 2 pF from vfb to vss as well, a study element only, tt prints 29.6 mV of residue error and 4.99 mV of ringing. A pfet_01v8_lvt MP3 and a replica bias of the loads each turn MCNp on at ss_cold (0.499 and 1.4 ns), and neither prints figures at ss_hot or ss_cold; the replica, with MN2 and MP3 four times as wide, draws 431 and 621 uA at ff_cold and ff_hot. Two further searches of 60 candidates at commit cd86be1 (doc/attempts/search-mdac15-vcm-wide-1.md, with the output stage's ranges doubled, and doc/attempts/search-mdac15-vcm_lvt-1.md, the vcm_lvt candidate) found no set that withholds its figures at fewer than three corners, and each ranks its candidate 0 first.
     - Partly fixed by row E7. None of these variants and searched sets prints settle figures at more than two corners, and none comes near the 1.95 mV residue row.
   * - E7
     - After extraction no sizing of the vcm candidate printed settle figures at any corner. On the schematic with the extracted wiring added (37 fF on each x1, 9 fF on each second-stage output), three causes showed at tt: x1 needs about 1.5 ns to come back from near the rail to the window, so a full-scale step overshoots the deadzone before the output stage turns off; the output common mode swings 50 to 90 mV on the slew because MCP carries twice MCN's current, and the CMFB passes that swing to the tail gate and stops the leading side short; and the pfet_01v8 load MP3 cannot turn MCN on at the ss corners.
     - The vcm_lvt candidate with a first-stage tail of 33 times MB (``first_stage_ua = 330``), a MIM capacitor of 864 fF from vfb to VSS in cmfb (``vfb_ff``, device CV), stronger second-stage branches and MCN closer to MCP in drive. The sizes come from two scratch searches, on the schematic with the wiring added and on the extracted netlist with widths scaled (doc/attempts/candidate-lvt-hold.md). ``test_hold_capacitor_follows_the_design_file`` and ``test_hold_capacitor_may_be_zero_but_not_negative`` cover the new capacitor's path from the design file.
     - Partly fixed. On a working copy of commit 4cb0de5 with these sizes, extracted settle prints its figures at tt (47.7 mV residue error, 8.03 mV ringing, 486 uA), ff_cold (44.2 mV, 3.05 mV, 530 uA) and ff_hot (92.0 mV, 0.032 mV, 598 uA). ss_hot rings (196 mV worst per-period residue) and ss_cold ends 191 mV off VCM. The current is two to two and a half times its row. The sign-off runs of commit 8f1484a and, in CI, of 0fbd1d2 give the same figures, and 18 of their 40 mismatch samples at tt print theirs (38.8 to 52.1 mV residue error).
