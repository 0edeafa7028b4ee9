Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who were given only the specification and the plan.
They worked concrete cases by hand and with small phase-domain models. The table keeps each failing case, its
severity, the fix taken into the architecture, and the run or test that covers it now. A case whose part is not
built yet is listed as open, with the part that will cover it, and stands in signoff/pending.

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
       ``make model-crossings`` (doc/runs/model-*.txt).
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
     - model bench at the corners and ``make model-crossings`` (doc/runs/model-*.txt).
   * - V4
     - A filtered fixed share bypassed for 25 cycles alone keeps most of its error at the trim and the search.
     - serious
     - fast_start holds the bypass until vreg_ok has been seen and 64 more cycles, which ib_osc needs at slow with
       low passives, and drops before the trim.
     - startup bench at the three corners, the crossings and both passives corners (doc/runs/startup-*.txt, the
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
     - osc bench figures ``tail_vds_min_mv`` and ``kvreg_hz_v`` at the crossings (doc/runs/osc-*.txt, extracted
       core): 117 mV and +149 MHz/V at slow and -40 C, -46 MHz/V at slow with low passives, +106 MHz/V at fast with
       high passives, and -396 MHz/V at fast, 125 C and 1.71 V, where the ripple jitter still meets its row
       (10.1 ps pp); that crossing stands in signoff/pending.
