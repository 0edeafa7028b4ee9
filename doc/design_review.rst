Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who were given only the specification and the plan.
They worked concrete cases by hand and with small phase-domain models. The table keeps each failing case, its
severity, the fix taken into the architecture, and the run or test that covers it now. A case whose part is not
built yet is listed as open with the step that will cover it, and a row that it leaves unmet stands in
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fine tuning moved the OTA bias drawn from vreg. Through the regulator's output impedance that added about
       84 MHz/V with the regulator's phase, and the crossover fell to 1.2 MHz with 3 to 48 degrees of margin.
     - serious
     - tune steers part of a fixed current between the OTA bias and a dummy branch on vreg, so the vreg load
       does not follow vctrl. Kvco is measured with the regulator in place.
     - osc bench, figure ``ivreg_delta_ua`` (change of the vreg current over the control range); loop bench
       measures Kvco with the regulator in place.
   * - R2
     - icanc was trimmed at vmid and then held, while the locked vctrl can sit 0.2 V away. The uncancelled
       loss and the amplitude then moved by 24 to 50 %.
     - serious
     - icanc is a trimmed ratio of the tuned OTA bias (trim_dac mirrors itune).
     - osc bench, figure ``amp_min_mv`` (least amplitude over both ends of the fine range of every band).
   * - R3
     - Cold start calibrated only its own channel, so the first hop needed a search, a trim and acquisition
       (11 to 12 us against 4 us).
     - serious
     - Cold start fills all five entries by binary searches that share their counts. Loss of lock searches
       again at once.
     - model bench, figure ``hop_us`` for all eight one-channel hops after a cold start at every corner, from the
       worst residual that the table allows. The logic bench's cold-start case checks that every table entry is
       valid, with the band tables of the three corners.
   * - R4
     - Four exact 16-cycle windows bound the error only to 1.6 %, so lock was declared while the LO was still
       300 to 800 ppm off, and a loop pinned 2 % off showed no flag.
     - serious
     - Lock needs four exact windows and phase_ok held for 32 cycles. A window that is not exact sets lol, and
       no lock 300 cycles after a release starts a search.
     - Logic bench cases ``pinned`` (1 % and 2 % off), ``slow_settling`` and ``cycle_slip`` with the model loop, at
       the three band tables. phase_ok comes from the pfd.
   * - R5
     - vref is filtered below 100 kHz but the sequencer waited a fixed 2 us, so the trim began with vreg at
       0.98 V instead of 1.37 V at the slow corner.
     - serious
     - fast_start shorts the vref filter resistor for 0.5 us, and vreg_ok from the regulator starts the
       sequence. A timeout sets cal_fail.
     - startup bench at the slow corner and the crossings (``make startup-slow startup-crossings``), results
       in doc/runs.
   * - R6
     - A band stored cold goes stale hot (8.5 % from the resistor's temperature coefficient) and a supply step
       moved it 5.8 %, beyond the control range.
     - serious
     - Sensitivity to vreg budgeted at 150 MHz/V, fine range of +-11 %, and a window comparator on vctrl that
       shifts the table by one code at the next hop.
     - model bench, row ``hop_stale`` of the project's own configuration (hops on a table made at the other end
       of the temperature range), and the logic bench's ``table_shift`` case.
   * - R7
     - The regulator's dropout was set for 4 mA, but the constant-gm core draws up to about 10 mA at the slow
       transistors, low resistors and 125 C, which pushed the pass device out of saturation.
     - serious
     - The pass device stays saturated with 340 mV across it at the largest core current.
     - ldo bench at the slow corner and the crossings (``make ldo-slow ldo-crossings``), figure
       ``dropout_margin_mv``, results in doc/runs.
   * - R8
     - The pass device sized for 250 mV at 4 mA was in triode at 1.71 V, so supply ripple passed almost
       unattenuated (47 ps peak-to-peak against 15 ps).
     - serious
     - Saturated pass device with its gate driven from a stage referenced to vdd, and 26 dB of rejection at
       10 MHz at every corner.
     - ldo bench, figure ``psrr_db_10mhz`` at the slow corner and the crossings. The ripple-jitter row comes
       with the model bench.
   * - R9
     - CI would take at least 60 minutes with a 4.5 us transistor transient at every corner and faults that
       rerun the long rows.
     - serious
     - The loop bench measures only its band's Kvco and Icp and starts 30 degrees off. The first loop run
       measures its CPU time per simulated microsecond, and the two-run scheme replaces it where a corner
       would take over 30 minutes.
     - loop bench, figure ``cpu_s_per_us``, and the CPU minutes in the README's results table.
   * - R10
     - At -92 dBc/Hz the slow-corner jitter was 8.5 ps, and "bandwidth" was undefined.
     - minor
     - Oscillator budget of -94 dBc/Hz at the slow corner. Bandwidth is the open-loop crossover, and the
       -3 dB bandwidth is reported beside it.
     - noise bench at the slow and typical corners, jitter at 800 and 1000 MHz; the model bench prints
       ``bw3db_mhz`` beside ``bw_mhz``.
   * - R11
     - A preset must move 45 pF by up to 0.45 V in 100 ns (about 1 mA), but the bias had 150 uA.
     - minor
     - A class-AB vmid buffer in loop_filter, on only during preset.
     - pump bench, figure ``preset_ns``, at the slow corner and the crossings (doc/runs). It is a design bench,
       not a row.

Second review
-------------

A second reading of the plan found three cases in the control logic and the oscillator's drift. They were worked by
hand. The logic is not written yet, so its rules stand in doc/control_logic.rst and its cases are open. The drift of
a band over temperature was simulated on the osc bench.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - cal_fail was set when no band's count crossed the target. A core 3 % slow at the slow corner counts 38
       or 39 against 40 in its top band, so cold start fails although the fine range could reach the channel.
       The fast corner mirrors this at the bottom band.
     - serious
     - cal_fail is set only when the nearest band's count differs from the target by more than the fine
       range can correct.
     - Logic bench cases ``end_band`` and ``cal_fail_range`` at the three band tables.
   * - S2
     - After warming from -40 C to 125 C a locked channel drifts 8 % inside the window, so no shift is marked,
       and the next one-channel hop needs 13 % against the 11 % fine range.
     - serious
     - About half of the beta multiplier's resistor and the tune block's degeneration are now n-diffusion, whose
       temperature coefficient cancels the oscillator's drift, and the band bank has even steps. The drift at the
       slow corner fell from 7.5 to 8.5 % to about 1 %.
     - osc bench at the slow corner at -40 C and 125 C (tests/cases/band_table_slow_cold.csv and
       band_table_slow_hot.csv, budget by ``model.band_drift``), and the model bench's ``hop_stale`` row at
       every corner.
   * - S3
     - The amplitude trim is made once, cold. Hot, the loss relative to gm doubles and a low trim stops the
       oscillator, after which every count is zero and cal_fail is set for good.
     - serious
     - While locked, trim rises by one code when amp_ok falls, and the trim is repeated before every search
       that lol or a timeout starts.
     - Run: the osc bench at trim 15 gives a least amplitude of 246 mV at the slow corner at -40 C and 346 mV at
       125 C (schematic), so in this design the margin shrinks cold rather than hot. The rule covers both. Logic
       bench case ``trim_cold_hot``.

Review of the first loop
------------------------

The first transistor loop was read at a design review with its CI run. The cases and what covers them now:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The whole transistor settling run took 47 to 53 CPU minutes a corner, and CI 54 minutes against its aim of
       30.
     - serious
     - Two runs at every corner. The settling run has the reference buffer, detector, pump, filter, window
       comparator and bias on transistors, with a behavioural oscillator and divider fitted at the corner, and
       pll_control in Icarus. The transistor run is the whole loop for 12 cycles, started in lock.
     - loop bench, CPU figures of both runs; the README states the CI wall time. ``make loop-full`` keeps the
       whole transistor settling run as a recorded target.
   * - L2
     - Bandwidth and phase margin looked thin at the corners by a hand calculation with the half-period
       sampling delay (54 to 57 degrees at fast).
     - serious
     - A sampled z-domain model with the measured loop delays. It shows that the hand calculation overstated
       the lag, so the filter was kept.
     - model bench, ``bw_mhz`` and ``pm_deg`` for every channel at every corner. The fault ``half_c1`` must fail
       ``phase_margin``.
   * - L3
     - vreg_ok comes 3.6 us after enable at the slow corner, which left little of the cold-start budget.
     - serious
     - The model's cold start takes the measured time to vreg_ok and the logic's own step lengths.
     - model bench, ``cold_start_us`` at every corner.
   * - L4
     - A hop from a stored band leaves up to half a band step plus the count resolution for the integral path.
     - serious
     - The model's hops start from the worst residual that the table allows.
     - model bench, ``hop_us`` for every one-channel hop, up and down.
   * - L5
     - The whole loop's operating point needed ngspice's rshunt at the fast corner.
     - minor
     - Keepers on every TSPC stage of the prescaler and counters. No bench sets rshunt. Newton starts from node
       sets taken from the operating points of the loop without its divider and of the divider alone, so the
       whole loop converges without the transient fallback.
     - loop bench at every corner (figures ``op_method`` and ``start_filter_mv``); design bench ``operating`` at
       the fast corner and the crossings (doc/runs).
   * - L6
     - The swallow count was decoded from the program counter.
     - minor
     - A swallow counter of its own in TSPC, loaded once per output cycle.
     - divider bench, row ``divider_count`` of the project's own configuration, at every corner, the crossings
       and with the passives against the transistors. The fault ``swallow_bits_swapped`` must fail it.
   * - L7
     - The loop deck ran its transient twice.
     - serious
     - Every deck has one analysis, and a control block that runs one ends with quit.
     - Every bench deck; the README's CPU figures are from the CI run.

Review of the plan for the remaining work
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A short transistor run cannot carry the lock rows, and a run started from the behavioural loop's vctrl
       starts with a frequency error that the model would not see.
     - serious
     - lock_ppm and lock_deg come from the settling run. The transistor run prints its count in every cycle and
       the sign of its correction, and the model is given that run's own frequency offset.
     - loop bench, rows ``loop_count`` and ``loop_sign`` of the project's own configuration and
       ``model_agreement``.
   * - P2
     - The band drift over temperature and the band residual did not fit the fine range at the slow corner.
     - serious
     - The drift is cancelled in the bias and tune resistors (case S2).
     - model bench, row ``hop_stale``; ``model.band_drift`` on the two slow tables.
   * - P3
     - CI could not be shown to fit its 30 minutes.
     - serious
     - The behavioural oscillator and divider give the divided edge directly, every bench has a CPU budget, and
       the settling run was measured first.
     - README, CPU minutes of every bench and the CI wall time.
   * - P4
     - The swallow counter was planned after the corners were closed.
     - serious
     - Built first, with the keepers.
     - divider bench at N = 16 to 20, the crossings (doc/runs).
   * - P5
     - The logic never acted in a closed loop, and the model's cold start and hops used a copy of the
       sequencer.
     - serious
     - pll_control runs in the settling run through d_cosim and releases preset and raises lock there. The logic
       bench counts the logic's own cycles for cold start and every hop and compares them with
       ``model.sequence``.
     - loop bench (settling run) and logic bench.

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - pll_control releases preset just after a rising edge of clk_ref. A divider that lags the reference by a
       few degrees at that moment reaches the detector first, and the loop starts in the 330-degree branch.
     - serious
     - preset passes through a flip-flop on the falling edge of clk_ref, so it rises and falls half a period
       from the edges that the detector compares.
     - logic bench case ``preset_release`` (divider 2 and 10 degrees behind at release, three band tables, cold
       start and three hops, one divider edge in every cycle up to lock), the check in every case that preset
       changes only while clk_ref is low, and the unit tests of ``TimeLoop.release``. Against the previous RTL
       the case fails at every corner.
   * - B2
     - The filter's preset buffer leaked 1.6 uA into C1 at the fast corner at 125 C and 1.71 V, so the locked
       offset (322 ps) left phase_ok low in every cycle.
     - serious
     - Every PMOS source of the preset buffer sits behind a standard-threshold header, and a tail switch holds
       the buffer off while preset is low. The leakage at that crossing fell to 0.64 nA and the spur to -76 dBc,
       and the preset settles in 76 ns at the slow corner.
     - pump bench (figures ``filter_leak_na`` and ``preset_ns``) and spur bench at the slow corner and the
       crossings (doc/runs).
   * - B3
     - After every hop lock rose again at edge C + 6 for one cycle, from the old channel's windows, while the LO
       was still on the old channel.
     - minor
     - The edge that takes a request clears the windows and the phase run with lock.
     - logic bench, row logic_hop_lock (``hop_locks``), checked in every case.
   * - B4
     - The trim kept code 1, its lowest passing code, while the benches ran 15 from a forced start. Channel 16
       failed at fast.
     - serious
     - Keep 14 codes above it. Decks start as the chip does.
     - rows trim_code and band_search_served

Review of the built loop
------------------------

The loop as built (logic, model, corners and the drawn core) was read at a design review with a clean-clone CI
run. Its cases and what covers them now:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The jitter at the slow corner was 29.7 ps against 9 ps. Slow noise of the current that sets the OTA tails
       dominates, because the frequency follows the tail current directly.
     - serious
     - In two steps. The first flattened and widened the loop (T2) and split the tail current. The second filters
       the fixed share at the core's tail gates, gives the steered share its own diode, doubles the tank and
       splits the capacitor of cmref. The row fell from 23.1 to about 10 ps and stays open (the README gives the
       CI figure).
     - noise bench at slow (``jitter_ps``, ``osc_slow_jitter_ps``, ``osc_white_jitter_ps``), signoff/pending,
       doc/noise.rst (Budget at the slow corner, What is left).
   * - T2
     - The crossover spread 1.8 to 1 over corners and channels, with the slow corner the narrowest.
     - serious
     - The pump current is the beta multiplier's current across n-diffusion of R_deg's width, put across
       res_high_po of the filter's width, so Icp R (Kvco/f) goes as a ratio of like resistors. The pump unit
       sets the crossover near 2.3 MHz.
     - model bench, ``bw_mhz``, ``pm_deg``, ``kvco_pct_v`` and ``icp_r_mv`` of every channel at every corner;
       ``make model-crossings`` (``doc/runs/model-*.txt``).
   * - T3
     - The fine range is three to four times what the band steps need.
     - serious
     - The gain stays at slow and hot for the temperature budget (V1) and is made flat instead, through the loop
       gain (T2). FINE_RANGE_PER_64 follows the least measured fine range less one count.
     - osc bench (range and overlap); ``tests/test_band_drift.py`` (the parameter against the corner tables);
       model bench row ``hop_stale``.
   * - T4
     - Nothing tested the whole noise estimate on a circuit with a known answer.
     - serious
     - An ideal LC tank run through the bench's own kick, hold, .noise and combination steps. It showed an ISF
       error at kicks near a crossing, and the kicks now run with both signs.
     - ``tests/test_noise_known.py`` (ISF within 0.02 of the cosine, L(df) within 1 dB of the closed form).
   * - T5
     - CI took four times the CPU on the developers' machines, near the limit for a machine of two cores.
     - serious
     - The osc bench counts only the ends of each band, the core bench five bands, the faults rerun the shortest
       benches, and the divider and spur benches run only what their rows read.
     - README, CPU time of CI and of every bench from the landing run.
   * - T6
     - The transistor run held 7 cycles after the phase step, too few for the undershoot.
     - minor
     - A design run of 45 transistor cycles, compared with the model in the same way, with the late cycles
       judged apart.
     - ``make loop-step`` (doc/runs/loop_step.txt, three corners).
   * - T7
     - The estimate left out the LO buffer, divider, reference buffer and detector.
     - minor
     - Their in-band floor from small .noise decks in the noise bench and a bound for the sampled noise.
     - noise bench (``jitter_800_edges_ps``, ``jitter_800_buffer_ps`` and the same at 1000 MHz) and doc/noise.rst.

Review of revision 3
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A fine-tuning gain of about 20 %/V breaks the reuse of a table made at the other temperature end.
     - serious
     - Kvco/f is left as it is (33 to 36 %/V at slow and hot). The budget gains a term of 1 % for the supply.
     - ``model.band_drift`` on the slow tables at both ends, ``tests/test_band_drift.py`` at 2 % margin (2.24 %);
       model bench row ``hop_stale``.
   * - V2
     - With a lower gain the window comparator's thresholds would sit inside the band residual.
     - serious
     - The gain stays, and so do the thresholds.
     - logic bench case ``fresh_table`` (entries 6.3 % fast and 4 % slow: no shift mark, every hop within 4 us).
   * - V3
     - Neither the band nor a count predicts Kvco within the window.
     - serious
     - The loop gain is flat by design (T2).
     - model bench at the corners and ``make model-crossings`` (``doc/runs/model-*.txt``).
   * - V4
     - A filtered fixed share bypassed for 25 cycles alone keeps most of its error at the trim and the search.
     - serious
     - fast_start holds the bypass until vreg_ok has been seen and 64 more cycles, which ib_osc needs at slow with
       low passives, and drops before the trim.
     - startup bench at the three corners, the crossings and both passives corners (``doc/runs/startup-*.txt``, the
       tail current and each share at the first trim step and the end of the search, within 0.2 % except at slow
       with low passives, 0.34 %, in signoff/pending); the logic bench's check of the fall of fast_start in every
       cold start; ``model.sequence``.
   * - V5
     - The draft budget left the bias out of the slow part.
     - serious
     - The budget by source includes the bias, and the bench prints the slow and white parts.
     - noise bench at slow; ``tests/test_noise.py`` (slow and white parts by hand, not swapped).
   * - V6
     - FINE_RANGE_PER_64 was wider than a reduced fine range, and a band that pins was searched again forever.
     - minor
     - The parameter follows the least measured range less one count (4 with the tables of 113c944), and a second
       lock timeout after a new search marks the entry failed and ends in cal_fail.
     - ``tests/test_band_drift.py``; logic bench cases ``pinned`` and ``end_band_8pct``. With the new tables
       ``fresh_table`` fails at the three corners and one ``end_band_8pct`` run locks; they stand as listed misses
       (doc/control_logic.rst) and in signoff/pending.
   * - V7
     - The LC tank's known answer cannot catch a factor of 2 or a sign in the low-frequency path.
     - serious
     - A behavioural gyrator whose gm follows a tail current with a known noise density, on both tails and on
       one.
     - ``tests/test_noise_known.py`` (within 1 dB, one tail 6.0 dB below both).
   * - V8
     - A cascode below the tails does not fit at slow and cold.
     - minor
     - No cascode. The tails keep L = 0.5, and the fixed share sits on a filtered gate line. A split capacitor on
       cmref holds the tank's common mode to 0.4 of vreg ripple above about 3 MHz.
     - osc bench figures ``tail_vds_min_mv`` and ``kvreg_hz_v`` at the crossings (``doc/runs/osc-*.txt``, extracted
       core): 117 mV and +149 MHz/V at slow and -40 C, -46 MHz/V at slow with low passives, +106 MHz/V at fast with
       high passives, and -396 MHz/V at fast, 125 C and 1.71 V, where the ripple jitter still meets its row
       (10.1 ps pp); that crossing stands in signoff/pending.

Review of the built specification
---------------------------------

The design as built (the flat loop gain, the split tails, the doubled tank, the redrawn core and the flow) was read
at a design review with a clean-clone CI run of 7422c06 on a slower 8-core machine. That run gave the landing run's
figures and took 38.3 minutes of wall time and 169 CPU minutes. The review numbered its cases R1 to R7. They are
listed here as U1 to U7 to keep them apart from the cases of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - model_agreement, met at 8 % before, misses at 23.5, 17.0 and 32.0 % (tt, slow, fast). The transistor run
       starts 536 to 1325 ppm off the fitted oscillator, and the offset keeps moving while the filtered tail gate and
       the regulator settle. The model is given only the start offset. At fast the measured phase leads the model's
       by more than a degree before the step, and the gap decays slowly after it.
     - serious
     - Two transistor runs from the same start state, one with the 4 degree step and one without. Their
       difference is compared with the model's response to the step from lock, and the drift that both runs
       share drops out. loop_count and loop_sign stay on the stepped run. The second run is paid for by a CPU cut
       elsewhere.
     - Met. Loop bench at every corner in the CI run of a6c1d2f (model_error_pct 7.2, 4.0 and 7.6 % at tt, slow
       and fast, loop_count and loop_sign 0), and tests/test_agreement.py, where a ramp or offset common to both
       runs of a synthetic pair leaves the agreement unchanged while half the loop gain, swapped runs or pairs
       from two start states are caught.
   * - U2
     - The jitter at slow is 10.2 ps against 9 (estimate), and 12.7 ps at slow and -40 C, where the regulator
       gives 4.0 ps and the bias 4.9 ps. No group dominates the slow part (8.5 ps). The common-mode loop with its
       sense resistors holds 34 % of it, the fixed tails 16.5 %, the steered diode 12 % and the trim DAC 10 %.
     - serious
     - Tails at L = 1 um were dropped (W3). The common-mode loop gets a sense node fast enough for larger and
       quieter pairs, the tank takes up to 1.43 times its power within 20 mW at tt, and the noise of the regulator
       and bias block at cold is lowered. The budget is 8.1 ps at slow (W6), with 9 ps at slow and -40 C as a goal.
     - Met. The tank takes 1.5 times its power by finger counts, and the noise bench at slow gives 8.74 ps in the
       CI run of a6c1d2f (estimate, extracted core). At slow and -40 C the record is 11.3 ps on the schematic core
       (doc/runs/noise-slow-cold.txt), short of the 9 ps goal; the regulator and bias noise at cold are left to
       the regulator step.
   * - U3
     - A table made at -40 C fails at 125 C at fast with 1.71 V and at slow with low passives. The hop takes 13.2
       us, because the loop pins, waits out the 300-cycle timeout and searches again. Bands 3 to 6 run 3.3 to 3.7 %
       faster hot than cold, against about 1 % before the doubled tank, and ``model.band_drift`` leaves -0.72 % of
       margin against 2 %.
     - serious
     - The drift is cancelled again at its source. The n-diffusion share of the bias and tune resistors is set
       from measured tables at both temperature ends of slow and fast. It moves f by about 6 % at most, and what
       it cannot reach is mended by the counted move of W3.
     - Partly met. Four fifths of the bias resistor is n-diffusion, and the band tables at both temperature ends
       (make band-drift, cd87dfb, extracted core) leave 0.99 % of margin at slow and 2.48 % at fast, so
       ``tests/test_band_drift.py`` holds the slow case as a strict expected failure (band-drift-margin in
       signoff/pending). The counted move, the model bench's ``hop_stale_us`` at the four crossings and a logic
       bench case of a stale entry are covered by a later step (hops at every temperature and the fast-lock mode).
       hop-stale-hot-crossings stands in signoff/pending.
   * - U4
     - The ripple jitter at slow and -40 C is 16.2 ps pp against 15. The regulator rejects 30.4 dB at 10 MHz and
       leaves 0.60 mV pp on vreg, about 2.2 ps pp at 900 MHz. The open and closed figures agree (16.4 and 16.2 ps),
       so most of the ripple reaches the LO by another path. The regulator's own noise gives 4.0 ps of the 12.7 ps
       of jitter at that crossing.
     - serious
     - The path is traced at slow and -40 C one block at a time on a quiet vdd, as it was at tt, and closed. The
       regulator's rejection is raised to the 40 dB stretch, and its noise at cold is lowered.
     - Covered by a later step (the regulator, the crossings and the release), with the model bench's
       ``ripple_jitter_ps`` and ``psrr_db`` at every corner and at slow and -40 C, and the trace in the design
       notes. Today ripple-jitter-slow-cold stands in signoff/pending.
   * - U5
     - The oscillator moves -396 MHz/V of vreg at fast, 125 C and 1.71 V against the budget of 150 MHz/V, and
       +149 MHz/V at slow and -40 C. The ripple row is met there, but the change of sign shows a sensitivity that
       is left over rather than designed.
     - minor
     - The mechanism is found (the tails' headroom, the split of cmref to vreg, the steered diode's replica), and
       the sensitivity is held within 150 MHz/V at every crossing.
     - Covered by a later step (the regulator, the crossings and the release), with the osc bench's
       ``kvreg_hz_v`` at the four crossings (``doc/runs/osc-*.txt``). Today kvreg-hot-crossings stands in
       signoff/pending.
   * - U6
     - On the slower machine CI took 38.3 minutes against its aim of 30, with 169 CPU minutes. signoff starts the
       runs in the order of the limits' rows, and the flow rows came last. The flow's route runs on one thread
       (the first of its two detailed-route passes took 7.4 minutes) and ran alone after every bench had ended.
     - serious
     - The locked limits list the flow and the closed-loop rows first, and the longest runs start first. On the
       same machine and commit the spec phase fell from 31.2 to 23.0 minutes (28.2 minutes for the PLL's whole
       signoff run, 171 CPU minutes). The benches' total CPU stays budgeted.
     - CI wall time and total CPU in the README (CI time and CPU), from the CI run of a6c1d2f on this machine,
       against 3355e63 run on the same machine.
   * - U7
     - The whole transistor settling run (loop_full) and the 45-cycle step run (loop_step) predate the flat loop
       gain, the tail split and the doubled tank. No recorded run shows the final design locking with every block
       on transistors.
     - serious
     - Both are run again on the final design and recorded, with their figures in the README and the datasheet.
     - Covered by a later step (the regulator, the crossings and the release), by ``make loop-full`` and
       ``make loop-step`` with their records in doc/runs. The records there today are of 62da6d6 and f371baa, and the
       README (Results) states that both predate this oscillator. No row of signoff/pending holds them.

Review of revision 4
--------------------

The draft of revision 4 was read for faults between its parts, by reading and by arithmetic on the recorded runs,
with no simulation. Each case was checked against the records (design notes, Oscillator noise, second step, attempt
I, the model bench's records at the crossings, and the ripple trace at tt), and the revision was changed. It keeps
the tails at L = 0.5 um, runs fast lock at a lower gear as a mode that is off by default, mends a stale entry by a
counted move, and aims the ripple fix at the path that carries the ripple.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Fast lock at twice the crossover (four times the pump current, R/2) left the boosted loop near 50 degrees
       of margin at slow and -40 C and at slow with low passives (5.2 and 4.5 MHz), below 55 degrees and above
       2.8 MHz. pm_deg is computed for the locked loop only, and CI would pass it.
     - serious
     - A gear of about 1.41 (twice the pump current, R / sqrt 2), which keeps about 57 degrees, with pm_deg
       printed for both states and the 55 degree row applied to both. The boosted crossover (about 3.7 MHz) lies
       above the bandwidth row, so fast lock is a mode behind a control bit and off by default. The specification's
       rows are judged with it off, and the mode has rows of its own. The hop with it on is expected near 1.9 us.
     - Covered by a later step (hops at every temperature and the fast-lock mode), with the model bench's
       ``pm_deg`` and ``bw_mhz`` in both states at every corner and crossing, and the mode's own rows. The mode is
       not built and has no row in signoff/pending.
   * - W2
     - At fast, 125 C and 1.71 V and at slow with low passives Icp is 180 to 185 uA and Icp R 988 mV. A 5 ns pulse
       at four times the current into R/2 moves vctrl by 1.14 V, beyond 0.45 to 1.25 V, and the pump's switches
       drop 0.52 and 0.26 V at 740 uA. The model holds the pump current fixed at any vctrl, and its hop is that of
       an ideal loop.
     - serious
     - The boost has a pump branch of its own, sized for its current. The model takes the pump current and the
       tuning curve over vctrl from 0 V to vdd. A settling run at fast, 125 C and 1.71 V from the worst residual
       with fast lock on is compared with the model's hop.
     - Covered by a later step (hops at every temperature and the fast-lock mode), with the pump bench in both
       modes over 0 V to vdd and a recorded settling run with fast lock on. Nothing stands in signoff/pending for
       it.
   * - W3
     - Tails at L = 1 um do not fit the reuse of a table over temperature. Attempt I (fixed tails at L = 1) gave
       8.7 ps, but the bands at slow moved 15 to 28 % between -40 and 125 C, against 0 to 5.3 % today. An
       all-n-diffusion bias resistor buys about 6 % of f, and one band step (4 to 9 %) cannot close the rest,
       because the overlap at two crossings is 64.2 and 66.2 %, not above 69 %. Without L = 1, 1.3 times the tank
       power gives 8.95 ps, with no margin.
     - serious
     - No L = 1 tails. The jitter comes from the common-mode loop (34 % of the slow part) and 1.43 times the tank
       power (about 19 mW at tt), and ``model.band_drift`` is run at both temperature ends before a change is
       kept. A stale entry is mended by a counted move in place of a blind band step. The filter is preset, one
       32-cycle count is made, the stored counts are scaled and the nearest band is loaded (about 3.2 to 3.8 us).
     - Noise bench at slow (8.74 ps, CI run of a6c1d2f) and band tables at both temperature ends of slow and fast
       (cd87dfb). The counted move, the model bench's ``hop_stale_us`` at the four crossings and a logic bench
       case of a stale entry are covered by a later step (hops at every temperature and the fast-lock mode).
       hop-stale-hot-crossings stands in signoff/pending.
   * - W4
     - The draft's ripple fix acted on the regulator, which carries about 2.2 ps pp of the 16.2 ps pp at slow and
       -40 C (30.4 dB, +205 MHz/V). At 40 dB about 14.7 ps pp would remain. At slow and 125 C the same rejection
       and sensitivity give 5.3 ps pp.
     - serious
     - The path is traced at slow and -40 C one block at a time on a quiet vdd, and the one found is closed. The
       LO buffer's vdd chain is the first suspect, since its delay moved 5.8 ps at tt with an ideal vreg. If it is
       the buffer, every stage but the last can run from vreg.
     - Covered by a later step (the regulator, the crossings and the release), with the model bench's
       ``ripple_jitter_ps`` at slow and -40 C and the trace in the design notes. Today ripple-jitter-slow-cold
       stands in signoff/pending.
   * - W5
     - Under the draft's logic a loop pinned at a pump rail 2 % off never ends. The window flag holds, the entry
       moves twice and a search starts, which counts at vmid and returns the same band. Every preset restarts
       since_release and only a timeout sets retried, so neither lock nor cal_fail is raised.
     - serious
     - since_release runs from the hop's first release, a search started by a move sets retried, and any later
       flag or timeout gives up with cal_fail. A move asked for at code 0 or 15 starts the search at once.
     - Covered by a later step (hops at every temperature and the fast-lock mode), with the logic bench's
       ``pinned`` cases (1 and 2 % off) ending in cal_fail within a bounded count. On today's logic, which has no
       move, ``pinned`` passes at the three band tables.
   * - W6
     - At 1.3 times the tank power the white part is 4.82 ps, not 4.6, and the draft's budget summed to 8.18 ps.
     - minor
     - The budget is restated at 1.43 times the tank power with the common-mode loop's share halved. The slow
       part is 6.5 ps, the white part 4.6 ps and the rest 1.2 ps, 8.1 ps in all.
     - Noise bench at slow (``jitter_ps``, ``osc_slow_jitter_ps``, ``osc_white_jitter_ps``): 8.74, 7.44 and 4.41
       ps in the CI run of a6c1d2f. The slow part misses its 6.5 ps share, because the common-mode loop could not
       grow (it squegged at -40 C), and the white part meets its 4.6 ps share.
   * - W7
     - The hop budget's 0.1 us of preset leaves out the lead. The release comes about 0.25 us after the channel
       change.
     - minor
     - The budget counts the lead (0.25 us) and the settling apart.
     - Model bench, ``hop_us``, timed from the channel change with the logic's own cycles (preset rises after 7.5
       cycles and falls after 12.5, ``model.sequence``). The logic bench's ``every_hop`` case checks those cycles
       against pll_control.
   * - W8
     - At 1.43 times the tank power the vreg load at slow with low passives rises from 8.69 mA to about 12.4 mA,
       above the 10.5 mA that the regulator is sized for.
     - minor
     - The pass device and the regulator's loop margin are sized for the new largest load.
     - Met on the design runs. The regulator's gate sink has 46 units for a 12.5 mA load, and the ldo bench at
       slow with low passives gives 164 mV of dropout margin and 73.3 degrees of loop margin, and at slow and -40
       C 74.8 degrees (75ab208, schematic, not recorded in ``doc/runs``). The records in ``doc/runs/ldo-*.txt``
       predate the larger tank.
