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
     - Open: the control logic and the model's hop run are not built yet (signoff/pending).
   * - R4
     - Four exact 16-cycle windows bound the error only to 1.6 %, so lock was declared while the LO was still
       300 to 800 ppm off, and a loop pinned 2 % off showed no flag.
     - serious
     - Lock needs four exact windows and phase_ok held for 32 cycles. A window that is not exact sets lol, and
       no lock 300 cycles after a release starts a search.
     - phase_ok is built into the pfd. Open: the logic bench cases (pinned 1 % and 2 % off, slow settling,
       cycle slip) come with the control logic.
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
     - window_comparator is built. Open: the model's hop at 125 C with a table made at -40 C, and the logic
       case for the shift.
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
     - Open: the noise bench and the model.
   * - R11
     - A preset must move 45 pF by up to 0.45 V in 100 ns (about 1 mA), but the bias had 150 uA.
     - minor
     - A class-AB vmid buffer in loop_filter, on only during preset.
     - The buffer is built. Open: the loop filter bench's preset settling time at the slow corner is printed by
       the pump bench, which is not yet a row.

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
     - Open: logic bench with the slow and fast band tables, including end bands short of the target.
   * - S2
     - After warming from -40 C to 125 C a locked channel drifts 8 % inside the window, so no shift is marked,
       and the next one-channel hop needs 13 % against the 11 % fine range.
     - serious
     - Not fixed yet. The band residual plus the whole temperature and supply drift must fit the fine range,
       either by compensating the OTA bias resistor's temperature coefficient or by a wider fine range.
     - Run: the osc bench at the slow corner at -40 C and at 125 C (schematic). At a fixed band and vmid the
       frequency rises by 7.5 to 11 % from cold to hot, so the case holds with the opposite sign. Open: the
       fix, and the model's hop row with a table made at the opposite temperature.
   * - S3
     - The amplitude trim is made once, cold. Hot, the loss relative to gm doubles and a low trim stops the
       oscillator, after which every count is zero and cal_fail is set for good.
     - serious
     - While locked, trim rises by one code when amp_ok falls, and the trim is repeated before every search
       that lol or a timeout starts.
     - Run: the osc bench at trim 15 gives a least amplitude of 246 mV at the slow corner at -40 C and 346 mV at
       125 C (schematic), so in this design the margin shrinks cold rather than hot. The rule covers both. Open:
       the logic case with a trim made at one end of the range and used at the other.
