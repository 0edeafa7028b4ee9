TOKLA integer-N LO PLL
======================

TOKLA is an integer-N charge-pump PLL that makes the local oscillator of a narrowband transceiver in SKY130 at
1.8 V. It covers 800 to 1000 MHz in 50 MHz channels (N = 16 to 20) from a 50 MHz reference. The oscillator is an
inductorless gyrator-C resonator. Two differential OTAs form its active inductor, each with its output
conductance cancelled by a cross-coupled pair, and a third cross-coupled pair restores the tank's loss. A 4-bit
MIM bank sets the band, the OTA bias sets the fine frequency, and the oscillator runs from the PLL's own
low-dropout regulator.

For jitter the tank was scaled 1.5 times from the earlier design, in the finger counts of every osc_core device
and in the bank's MIMs and switches, and the sense resistors went to 6.7 kOhm. The oscillator takes about
14.6 mW at slow (noise bench, CI run of 0287040), and the regulator's gate sink holds vreg under a 12.5 mA load.
Records below that predate this larger tank say so.

A small controller in SystemVerilog (pll_control) starts the PLL, trims the oscillator amplitude, fills a band
table for all five channels and reports lock. A hop loads the stored band of the new channel and needs no new
search, and a loss of lock starts one.

Features
--------

- 800 to 1000 MHz in five 50 MHz channels from a 50 MHz reference, with a 2/3 prescaler and counters
  (N = 2P + S, P = 8, S = 0 to 4).
- Inductorless gyrator-C oscillator with 16 bands. Every band that serves a channel tunes at least 9.6 % either
  side of vmid over the 0.45 to 1.25 V control range at the three corners (band tables of d117cf4).
- Amplitude trim of the cancellation bias on the chip, which keeps the full cancellation (code 15) at every corner
  and crossing.
- Own PMOS-pass regulator for the oscillator.
- Four fifths of the bias block's beta-multiplier resistor is n-diffusion, whose temperature coefficient
  cancels most of the oscillator's drift, so a band table made cold still serves hot at the three corners.
- One-channel hop to 50 ppm and 5 degrees in at most 2.60 us, and a cold start with amplitude trim and band
  search in at most 15.9 us (model, worst corner, CI run of 0287040).
- Rail-to-rail LO into a 100 fF load, lock and sticky loss-of-lock flags, and a 16-address register interface.
- 18.67 mW in lock at tt, regulator and LO buffer included (CI run of 0287040).
- Oscillator core drawn and extracted, 18573 um^2.

Block diagram
-------------

::

    ref ──50Ω──> ref_buffer ──clk_ref──> pfd ──up/dn──> charge_pump ──vctrl──> loop_filter ──> window_comparator
                     │                    ^  └─phase_ok                          │                 └─vctrl_low/high
                     v                    │ clk_div                              v
                pll_control            divider <──clk_osc── lo_buffer <── osc (osc_core, band_bank x2,
     (sequencer, trim, band table,  (prescaler, counters)      │ lo           tune, trim_dac, peak_detector)
      lock detect, registers)                                  v                ^ vreg
        band, trim, swallow, preset,                         100 fF             │
        enable, fast_start ──> analog                        bias ──> ldo ──────┘──vreg_ok

The analog part is the SPICE subcircuit ``pll``, and the logic is ``pll_control``. The loop filter is a
second-order passive filter (R in res_high_po, C1 and C2 in cap_mim_m3_1) of about 6.0 kOhm, 57 pF and 2.4 pF,
and the pump current is about 113 uA at tt (loop bench, CI run of 0287040). The pump current is the bias block's
constant-gm current across a reference of three fifths p-diffusion and two fifths n-diffusion, put across
res_high_po. It moves against the tank's Kvco/f, so the loop gain Icp R (Kvco/f) stays nearly flat. In the CI run
of d117cf4 Icp R is 844 to 847 mV at slow, 680 mV at tt and 559 mV at fast, while Kvco/f of the five channels' bands
rises from 29.5 to 35.0 %/V at slow to 53.0 to 55.6 %/V at fast (model bench). The p-diffusion
share, with its wider process spread, narrows the crossover's spread over the corners.

Pins
----

============================================ ====== ===========================================================
Pin                                          Dir    Function
============================================ ====== ===========================================================
vdd, vss                                     supply 1.8 V, 5 % either way
ref                                          in     50 MHz reference, driven through 50 Ohm with 200 ps edges
lo                                           out    rail-to-rail LO, 800 to 1000 MHz, into a 100 fF load
rst_n                                        in     asynchronous reset, low active
channel[4:0]                                 in     channel word N, 16 to 20, asynchronous
reg_write, reg_addr[3:0], reg_wdata[7:0]     in     register write, sampled on the rising edge of clk_ref
reg_rdata[7:0]                               out    register at reg_addr
lock                                         out    locked on the channel in use
lol                                          out    sticky loss of lock
cal_fail                                     out    calibration cannot reach the channel in use
============================================ ====== ===========================================================

The analog part and the logic are joined by these signals, which are not pins of the IP.

============================================== ============= ===============================================
Signal                                         From          Function
============================================== ============= ===============================================
clk_ref                                        ref_buffer    buffered reference, the logic's clock
clk_div                                        divider       divided LO, counted during the band search
amp_ok, phase_ok, vctrl_low, vctrl_high        pll           amplitude, phase window and vctrl window flags
                                                             (vctrl below 0.55 V or above 1.15 V at 1.8 V)
vreg_ok                                        ldo           vreg within 2 % of vref
enable, fast_start                             pll_control   bias and regulator start-up
preset                                         pll_control   holds vctrl and C1 at vmid, pump and PFD off
band[3:0], trim[3:0], swallow[2:0]             pll_control   band code, cancellation trim, N - 16
============================================== ============= ===============================================

Registers
---------

====== ============= ====== ===================================================================== =========
Addr   Name          Access Bits                                                                  Reset
====== ============= ====== ===================================================================== =========
0x0    CHANNEL       R/W    [4:0] channel in use (N). A write requests a hop                      16
0x1    CONTROL       R/W    [0] manual. [1] recalibrate: write 1 to rerun the start-up, reads 0   0x00
0x2    STATUS        R/W1C  [0] lock, [1] lol (W1C), [2] cal_fail, [3] bad_channel (W1C),         0x10
                            [4] busy, [5] table shift marked, [6] manual in use
0x3    BAND          R      [3:0] band output                                                     8
0x4    TRIM          R      [3:0] trim output                                                     15
0x5    MANUAL_BAND   R/W    [3:0] band in manual mode                                             8
0x6    MANUAL_TRIM   R/W    [3:0] trim in manual mode                                             15
0x7    COUNT         R      [7:0] last band count                                                 0
0x8    TABLE16       R      [3:0] band, [6] searched, [7] failed (0xc for channel 20)             0x08
to 0xc
0xd-f  none          R      reads 0                                                               0x00
====== ============= ====== ===================================================================== =========

Writes are ignored for two reference edges after rst_n rises, while the internal reset is held.

Operation
---------

The start-up runs by itself when rst_n rises. The logic raises enable and fast_start and waits for vreg_ok. It
holds fast_start for 64 reference cycles more, while ib_osc settles and the filtered fixed share of the OTA tail
current follows it, and drops it before the trim. It then searches the cancellation trim at band 8 for the lowest
code that gives amp_ok and keeps the code 14 above it, capped at 15, which is code 15 on the transistors at every
corner and crossing (trim bench). It then counts divider edges to find the band of every channel. A band search takes 5 to 7 counts of 41 reference cycles for all five channels. The stored band
of the channel in use is loaded, preset is released half a reference cycle away from the compared edges, and lock
detection starts.

A new channel word (from the pins, held for two samples, or from the CHANNEL register) loads its stored band and
swallow code and presets the filter to vmid for 5 cycles. Preset is released 12.5 reference cycles after the
change. lock is set after four windows of 16 reference cycles with exactly 16 divider edges each and 32 cycles of
phase_ok.

Once locked, a window that is not exact sets lol and starts a new trim and search of that channel. A release
with no lock within 300 cycles starts one too. A fall of amp_ok raises the trim by one code while one is left below
15, and vctrl held near an end of its range for 64 cycles shifts the whole table by one band at the next hop. A failed trim, a vreg_ok timeout or
a channel out of reach sets cal_fail, and lock is never set with it. Manual mode takes band and trim from the
MANUAL_BAND and MANUAL_TRIM registers and skips the trim and the search. The cycle-by-cycle sequence is in the
note Control logic.

Operating conditions
--------------------

The rows below are judged at up to three corners, which hold the process, supply, temperature and passives
together.

====== ======= ======== ============ ================== ===================
Corner Process Supply   Temperature  Resistors          MIM capacitors
====== ======= ======== ============ ================== ===================
tt     tt      1.80 V   27 C         typical            typical
slow   ss      1.71 V   125 C        high               high
fast   ff      1.89 V   -40 C        low                low
====== ======= ======== ============ ================== ===================

The other crossings of the specified range were run once for every block, on its shortest bench and outside CI,
and are recorded in doc/runs. Slow-cold is ss at 1.71 V and -40 C, fast-hot-low is ff at 1.71 V and 125 C, and
the two passives corners hold ss at 1.71 V and 125 C with low resistors and capacitors, and ff at 1.89 V and
-40 C with high ones. The runs are ``signoff sim`` of the benches (make targets such as ``make trim-crossings``,
``make osc-crossings``, ``make osc-passives``, ``make model-crossings`` and ``make pump-crossings``), on schematics
with the extracted oscillator core wherever the bench holds the oscillator.

The trim, osc and model runs are of d117cf4, with the oscillator at the code that the trim keeps and started as
the chip starts it. The trim keeps code 15 at every crossing and the band search serves every channel. The model
bench meets every row there but two, the stretch row of regulator rejection and the ripple jitter at slow-cold
(15.65 ps pp against 15, Rows not met).

The other records predate the present design and were not run again:

- startup (1336562) predates the larger tank and the regulator's gate sink of 46 units.
- ldo and spur (5cd8ba1) and pump (bec7208) predate this oscillator and the pump reference's p-diffusion share.
  The ldo runs load the regulator with a 10 mA stand-in, while the oscillator now draws up to 11.5 mA at the
  crossings (osc bench, d117cf4). The regulator's gate sink is now sized for a 12.5 mA load.
- divider, divider_speed and operating (655176e and before) predate this oscillator.
- The noise run at slow-cold used the core of 113c944, before the larger tank, and is not given here.

.. list-table::
   :header-rows: 1
   :widths: 24 30 12 12 12 12

   * - Blocks
     - Bench, run and figure
     - slow-cold
     - fast-hot-low
     - ss, passives low
     - ff, passives high
   * - trim, extracted core
     - trim (d117cf4), lowest code with amp_ok, kept code
     - 1, 15
     - 7, 15
     - 1, 15
     - 2, 15
   * - oscillator, extracted core
     - osc (d117cf4), range (MHz)
     - 430 to 1540
     - 722 to 1956
     - 738 to 1835
     - 397 to 1725
   * - oscillator, extracted core
     - osc (d117cf4), least band overlap (%)
     - 80.2
     - 66.5
     - 62.2
     - 76.8
   * - oscillator, extracted core
     - osc (d117cf4), least differential amplitude (mV)
     - 273.7
     - 336.9
     - 376.4
     - 295.7
   * - oscillator, extracted core
     - osc (d117cf4), least OTA tail voltage over the cycle (mV)
     - 110
     - 225
     - 140
     - 252
   * - oscillator, extracted core
     - osc (d117cf4), current from vreg at vmid, band 8 (mA)
     - 6.17
     - 10.78
     - 11.54
     - 6.32
   * - oscillator, extracted core
     - model (d117cf4), sensitivity to vreg (MHz/V)
     - 249
     - -361
     - -119
     - 145
   * - bias, ldo, tune
     - startup (1336562), enable to vreg_ok (us)
     - 3.59
     - 2.24
     - 2.07
     - 3.72
   * - bias, ldo, tune
     - startup (1336562), itune off its settled value at the first trim step and after the search, worst (%)
     - 0.052
     - 0.049
     - 0.072
     - 0.045
   * - bias, ldo
     - ldo (5cd8ba1), rejection at 10 MHz (dB)
     - 27.7
     - 28.0
     - 28.1
     - 27.8
   * - bias, ldo
     - ldo (5cd8ba1), phase margin (deg)
     - 74.9
     - 72.8
     - 72.5
     - 76.5
   * - bias, detector, pump, filter, window comparator
     - pump (bec7208), current (uA)
     - 68.5
     - 180.2
     - 186.5
     - 74.7
   * - bias, detector, pump, filter, window comparator
     - pump (bec7208), up and down mismatch (%)
     - 1.88
     - 2.86
     - 1.88
     - 2.39
   * - bias, detector, pump, filter, window comparator
     - pump (bec7208), preset settling (ns)
     - 77.4
     - 52.6
     - 60.3
     - 49.1
   * - bias, detector, pump, filter, window comparator
     - spur (5cd8ba1), reference spur (dBc)
     - -56.4
     - -72.7
     -
     -
   * - whole loop, model
     - model (d117cf4), channels that the band search does not serve
     - 0
     - 0
     - 0
     - 0
   * - whole loop, model
     - model (d117cf4), crossover of the five channels (MHz)
     - 1.82 to 2.56
     - 1.92 to 2.25
     - 1.71 to 1.97
     - 2.24 to 2.61
   * - whole loop, model
     - model (d117cf4), worst phase margin (deg)
     - 62.1
     - 62.3
     - 61.2
     - 62.3
   * - whole loop, model
     - model (d117cf4), pump current times filter resistor (mV)
     - 483
     - 892 to 896
     - 899 to 901
     - 542 to 543
   * - whole loop, model
     - model (d117cf4), cold start (us)
     - 15.5
     - 13.2
     - 13.2
     - 14.8
   * - whole loop, model
     - model (d117cf4), worst hop after a cold start (us, at most 4)
     - 2.42
     - 1.60
     - 1.80
     - 2.48
   * - whole loop, model
     - model (d117cf4), worst hop on a table from the other temperature end (us, at most 4)
     - 2.34
     - 2.40
     - 2.02
     - 2.50
   * - whole loop, model
     - model (d117cf4), ripple jitter (ps pp, at most 15)
     - 15.65 (missed)
     - 11.25
     - 8.30
     - 3.59
   * - whole loop, model
     - model (d117cf4), regulator rejection at 10 MHz (dB)
     - 28.4
     - 26.9
     - 26.8
     - 28.1
   * - lo_buffer, prescaler, counters
     - divider (655176e), periods of the wrong length
     - 0
     - 0
     - 0
     - 0
   * - lo_buffer, prescaler, counters
     - divider_speed (655176e), highest count frequency (MHz)
     - 2600
     - 3000
     -
     -
   * - whole loop
     - operating (655176e and before), how the operating point was found
     - gmin stepping
     - Newton
     -
     -

The spur runs at the two temperature crossings are the spur bench with the extracted core and no mismatch
sample. The operating bench finds the whole loop's operating point from node sets (Newton from the start, or gmin
stepping). An empty cell is a crossing at which that bench was not run.

Performance
-----------

.. generated by doc/tables.py from /work/ci-final/build/signoff/tokla/spec and /work/ci-final/build/signoff/osc_core/spec, CI run of 0287040; edit doc/tables.py, not this table

Every figure in this section comes from the CI run of 0287040, extracted core, which is
``signoff run`` on each configuration in a clean clone. In that run the oscillator core is drawn and extracted
(capacitance only) in every bench, and the other blocks are schematics with junction areas and estimated wire
loads. Figures marked model come from the phase-domain model, whose parameters the model bench measured on the
same circuits at the same corner. Random jitter, phase noise and the figure of merit are estimates from simulated
sensitivities (the ISF from charge kicks) and device .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. Every bench runs the oscillator at the trim code that pll_control keeps on the
transistors (15 at every corner, trim bench) and starts it as the chip leaves it after fast_start.

The margin is the distance from the worst value to the limit, at the corner named. An empty cell is a corner at
which the row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 15 20

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Least margin
     - Run
   * - Lowest frequency, all bands, MHz (range_low)
     - at most 800
     - 515.5
     - 457.8
     - 626.2
     - 173.8 (fast)
     - osc bench, extracted core
   * - Highest frequency, all bands, MHz (range_high)
     - at least 1000
     - 1708.8
     - 1496.2
     - 2034.6
     - 496.2 (slow)
     - osc bench, extracted core
   * - Least overlap of adjacent bands, % of a band's span (band_overlap)
     - at least 10
     - 75.9
     - 66.2
     - 80.1
     - 56.2 (slow)
     - osc bench, extracted core
   * - Highest frequency, all bands, core configuration, MHz (core_range_high)
     - at least 1000
     - 1709.3
     - 1497.8
     - 2034.6
     - 497.8 (slow)
     - core bench, extracted core
   * - One-channel hop after a cold start, worst of eight, us (hop_lock)
     - at most 4
     - 2.04
     - 2.60
     - 1.52
     - 1.40 (slow)
     - model bench, model
   * - One-channel hop on a table made at the other end of the temperature range, us (hop_stale)
     - at most 4
     - 1.88
     - 2.48
     - 1.48
     - 1.52 (slow)
     - model bench, model
   * - Cold start, trim and band search included, us (cold_start)
     - at most 20
     - 14.24
     - 15.92
     - 13.02
     - 4.08 (slow)
     - model bench, model
   * - Bandwidth (open-loop crossover), five channels, MHz (bandwidth)
     - 1.2 to 2.8
     - 2.12 to 2.47
     - 1.89 to 2.21
     - 2.33 to 2.43
     - 0.330 (tt)
     - model bench, model
   * - Channels that the band search does not serve (band_search_served)
     - 0
     - 0
     - 0
     - 0
     - met
     - model bench, search on the extracted core
   * - Trim code that pll_control keeps less the benches' code (trim_code)
     - 0
     - 0
     - 0
     - 0
     - met
     - trim bench, pll_control on the extracted core
   * - Phase margin, worst channel, degrees (phase_margin)
     - at least 55
     - 63.2
     - 62.4
     - 63.1
     - 7.4 (slow)
     - model bench, model
   * - Integrated jitter, 10 kHz to 25 MHz, worse of 800 and 1000 MHz, ps rms (jitter)
     - at most 9
     -
     - 8.7
     -
     - 0.3 (slow)
     - noise bench, estimate, extracted core
   * - Integrated jitter, stretch, ps rms (jitter_stretch)
     - at most 7
     -
     - 8.7
     -
     - missed by 1.7 (slow)
     - noise bench, estimate, extracted core
   * - Ripple jitter, 20 mV pp at 10 MHz on vdd, ps pp (ripple_jitter)
     - at most 15
     - 5.81
     - 7.12
     - 3.72
     - 7.9 (slow)
     - model bench, regulator and oscillator on transistors with the model's loop transfer
   * - Regulator rejection at 10 MHz, dB (psrr_stretch)
     - at least 40, stretch
     - 28.0
     - 29.0
     - 26.1
     - missed by 13.9 (fast)
     - model bench, bias and regulator on transistors with a current sink at the oscillator's current
   * - Reference spur, worst sideband, no pump trim, dBc (reference_spur)
     - at most -35
     - -67.4
     - -71.1
     - -63.5
     - 28.5 (fast)
     - spur bench, detector, pump and filter on transistors
   * - Reference spur, five mismatch samples at tt, dBc (reference_spur_mismatch)
     - at most -35
     - -69.5 to -67.6
     -
     -
     - 32.6 (tt, sample 1)
     - spur bench, as above
   * - Oscillator figure of merit at 1 MHz, worse of 800 and 1000 MHz, dBc/Hz (oscillator_fom)
     - none, stretch
     - -133.1
     -
     -
     -
     - noise bench, estimate, extracted core
   * - Lock frequency error, last 25 cycles, ppm (lock_tt_ppm, lock_ppm)
     - at most 50
     - 4.90
     - 5.08
     - 0.36
     - 44.9 (slow)
     - loop bench, settling run
   * - Lock phase error, last 25 cycles, degrees (lock_tt_deg, lock_deg)
     - at most 5
     - 0.028
     - 0.035
     - 0.013
     - 4.96 (slow)
     - loop bench, settling run
   * - Reference cycles without exactly N LO cycles (loop_count)
     - 0
     - 0
     - 0
     - 0
     - met
     - loop bench, transistor run, extracted core
   * - Cycles whose pump charge does not act against the phase step (loop_sign)
     - 0
     - 0
     - 0
     - 0
     - met
     - loop bench, transistor run, extracted core
   * - Model against transistors after a 4 degree step, % of the step (model_agreement)
     - at most 20
     - 9.0
     - 8.6
     - 7.2
     - 11.0 (tt)
     - loop bench, transistor run and model
   * - Supply power in lock, mW (power)
     - at most 24 at tt
     - 18.67
     -
     -
     - 5.3 (tt)
     - loop bench, transistor run, extracted core
   * - Divider periods of the wrong length, N = 16 to 20 (divider_count)
     - 0
     - 0
     - 0
     - 0
     - met
     - divider bench, schematic
   * - Failed checks of the logic bench, 53 cases (logic_bench)
     - 0
     - 0
     -
     -
     - met
     - logic bench, pll_control in Icarus around the model
   * - Outputs unknown after reset (logic_reset)
     - 0
     - 0
     -
     -
     - met
     - logic bench, Icarus
   * - Rises of lock between a taken channel request and its release (logic_hop_lock)
     - 0
     - 0
     -
     -
     - met
     - logic bench, pll_control in Icarus around the model
   * - Routing and antenna violations of the logic (flow_violations)
     - 0
     - 0
     -
     -
     - met
     - flow bench, routed layout
   * - Worst setup or hold slack at the slow corner, 5 % derate, ns (slack_slow)
     - at least 0
     -
     - 0.234
     -
     - 0.234 (slow)
     - flow bench, routed layout, ss_100C_1v60
   * - Worst setup or hold slack at the fast corner, 5 % derate, ns (slack_fast)
     - at least 0
     -
     -
     - 0.120
     - 0.120 (fast)
     - flow bench, routed layout, ff_n40C_1v95

.. end of the table generated by doc/tables.py

The settling run of the loop bench runs the reference buffer, detector, pump, filter, window comparator and bias
on transistors, with a behavioural oscillator and divider fitted at the same corner to the bench's own
measurements of them, and pll_control in Icarus. Its transistor run starts the whole loop in lock and runs it for
12 cycles. A common run goes up to the phase step, and two runs go on from its state, one with a 4 degree step of
the reference and one without. The model is compared with the difference of the two, so the start error and the
slow settling of the filtered tail gate and the regulator, which both runs share, drop out. The cycle count and
the pump's sign are judged on the stepped run. All runs are at N = 20.

The whole transistor settling run is a recorded make target outside CI (``make loop-full``, 2026-12-21, commit
62da6d6). It predates the flat loop gain, the tail split, the larger tank, the kept trim and the chip's start, and
was not run again, so its figures below describe the earlier design. Every analog block is on transistors with the
extracted core. The loop starts at N = 20 from its operating point with the band that the bench's search found,
preset high and the tank kicked, and preset is released after 8 reference cycles with the reference 30 degrees away
from the divider.

====== ================ ================ ========================== ================
Corner Frequency error  Phase error      Settling to 5 degrees      Supply power
====== ================ ================ ========================== ================
tt     2.7 ppm          0.017 deg        0.55 us                    9.16 mW
slow   4.2 ppm          0.023 deg        0.13 us                    8.30 mW
fast   1.1 ppm          0.008 deg        0.37 us                    10.53 mW
====== ================ ================ ========================== ================

The errors and the power are taken over the last 25 of 110 reference cycles, and the settling time is counted
from preset release.

Rows not met
~~~~~~~~~~~~

Every row of the specification is met at the three corners in the CI run of 0287040, which ends in SIGNOFF PASS
for both configurations. The integrated jitter is 8.74 ps rms at slow against 9 ps (estimate), and the model meets
the transistor loop's step response within 9.0, 8.6 and 7.2 % of the step at tt, slow and fast against 20. What is
not met:

- The stretch row of 7 ps rms of jitter is missed by 1.7 ps at slow (estimate).
- The stretch row of 40 dB of regulator rejection at 10 MHz is missed at every corner (26.1 to 29.0 dB) and at
  every crossing (26.8 to 28.4 dB, model bench, d117cf4).
- At slow and -40 C the ripple jitter is 15.65 ps pp against 15 (model bench, d117cf4, extracted core). It was
  14.93 ps pp from the old forced start at trim 15 (dd95356), so it misses by what the chip's start moves.

These cases also stand open:

- The oscillator moves 249 MHz/V of vreg at slow and -40 C and -361 MHz/V at fast, 125 C and 1.71 V (model bench,
  d117cf4, extracted core) against the 150 MHz/V that the regulator's rejection was planned for. At the three
  corners it moves 29, -106 and 101 MHz/V (CI run of 0287040).
- The band tables of d117cf4 (tuning design bench, extracted core) leave 1.68 % of fine-range margin at slow against
  the 2 % that the band drift test holds, and 2.38 % at fast. The slow case is a listed miss.
- With ``FINE_RANGE_PER_64`` at 4 (6.25 %) the logic bench's fresh_table case, whose ladder places channel 20's
  entry 6.3 % fast, parks that channel with cal_fail at the three tables, and end_band_8pct locks on the end band at
  the bottom end at tt, where it counts 34 against 32. These are the four listed misses of the logic bench, which
  runs 53 cases with 0 failed (CI run of 0287040).
- fixgate keeps the charge of the chip's start, and in lock it relaxes to its diode over about 0.1 ms, which moves
  the tuning curve by up to about 2 % at band 0. No bench runs that long.
- The whole transistor settling run and the 45-cycle step run (``make loop-step``, f371baa) predate the flat loop
  gain, the tail split, the larger tank, the kept trim and the chip's start, so no recorded run shows the present
  design locking on transistors alone.
- The preset buffer's random offset is 3.4 mV (one sigma, 20 samples at slow), so about one sample in ten ends
  outside the pump bench's 5 mV window. The pump bench has no mismatch samples yet.
- The OTA tail current moves 0.32 % at slow and 0.49 % at slow with low passives during the band search
  (startup bench, 75ab208, larger tank) against the 0.2 % that the settled trim and counts were given, because
  the filtered fixed share cannot follow the regulator's last settling. It was not run again with the bias
  block's present n-diffusion share.

Further figures
~~~~~~~~~~~~~~~

These figures come from the CI run of 0287040 and carry no limit. Rows without a note use the extracted core.

======================================================= ============= ============= ============= ==========================
Figure                                                  tt            slow          fast          Run
======================================================= ============= ============= ============= ==========================
Closed-loop -3 dB bandwidth, five channels (MHz)        3.29 to 3.94  3.00 to 3.60  3.58 to 3.77  model bench, model
Kvco/f of the five channels' bands (%/V)                40.6 to 47.7  29.5 to 35.0  53.0 to 55.6  model bench
Pump current times filter resistor (mV)                 680           844 to 847    559           model bench, pump and filter
Band for N = 20 (code)                                  6             4             10            loop bench
Kvco of that band at vmid (MHz/V)                       462           322           546           loop bench
Pump current up and down (uA)                           113.3, 113.7  119.6, 120.9  110.3, 109.8  loop bench
Settling to 5 degrees after preset release (us)         0.59          0.27          0.31          loop bench, settling run
Lock flag after preset release (us)                     1.43          1.27          1.27          loop bench, settling run
Supply power in lock (mW)                               18.67         17.34         20.61         loop bench, transistor run
Least differential amplitude, ends of fine range (mV)   354           355           337           osc bench
Current from vreg at vmid, band 8 (mA)                  8.41          8.48          8.56          osc bench
Change of that current over the control range (uA)      80            206           104           osc bench
Sensitivity to vreg (MHz/V)                             29            -106          101           model bench
LO duty cycle at 1000 MHz (%)                           51.3          52.4          50.3          divider bench, schematic
LO rise time, 20 to 80 %, at 1000 MHz (ps)              52.8          63.1          45.8          divider bench, schematic
======================================================= ============= ============= ============= ==========================

Tuning curves
-------------

.. figure:: plots/tuning_tt.png

   Tuning curves of the 16 bands at tt (band table of d117cf4, tuning design bench, extracted core, kept trim 15,
   decks started as the chip starts). Band 0 is the highest. The grey band is the output range of 800 to 1000 MHz.

.. figure:: plots/tuning_corners.png

   Tuning curves of the 16 bands at tt, slow and fast (tuning design bench at 113c944, ``make tuning-tables``,
   extracted core, trim 15 with the old forced start). This plot predates the larger tank, the bias block's present
   n-diffusion share and the chip's start, and was not redrawn.

The curves are measured with the regulator in place, at 0.45 V, at vmid and 50 mV either side of it, and at
1.25 V, each run starting at vmid and moving through the levels as the loop moves vctrl. Kvco rises with frequency.
Over vmid and 50 mV either side, the band table of d117cf4 at tt gives 308 MHz/V for band 15 and 554 MHz/V for band
0. In the CI run of 0287040 Kvco/f of the bands that the search keeps stays between 40.6 and 47.7 %/V over the five
channels at tt (model bench).

A band found at one temperature end is reused at the other, so each served band's drift from -40 to 125 C must
leave room in the fine range. The band tables of d117cf4 at both temperature ends (``make band-tables``, extracted
core) give:

============================== ============== ==============
Figure                         slow           fast
============================== ============== ==============
Served bands                   4 to 8         10 to 15
Drift of the served bands (%)  -3.08 to -2.57 -1.65 to 0.35
Least fine range, hot (%)      9.64           10.93
Fine-range margin (%)          1.68           2.38
============================== ============== ==============

The band drift test holds 2 % of margin, so the slow corner stays a listed miss (Rows not met). The band search
marks a channel failed when the kept band's count lies further from the target than ``FINE_RANGE_PER_64`` / 64.
That limit follows the least fine range of the tables (9.64 %, below vmid at slow), so it is 4.

Oscillator figure of merit
--------------------------

The figure of merit is L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW), where L is the free-running phase noise and
P is the oscillator's current from vreg taken at vdd. The noise bench runs at slow and tt, at 800 and 1000 MHz on
the bands that the search keeps there. These are estimates (noise bench in the CI run of 0287040, extracted core).
At tt the bench runs only the decks of the figure of merit, so the LO in lock is given at slow alone.

======= ====== ====== ======================= ======================== ========== ===============
Corner  f0     Band   Free-running L(1 MHz)   LO in lock, L(1 MHz)     P          FoM at 1 MHz
======= ====== ====== ======================= ======================== ========== ===============
tt      800    10     -86.8 dBc/Hz                                     15.14 mW   -133.1 dBc/Hz
tt      1000   6      -86.1 dBc/Hz                                     15.16 mW   -134.3 dBc/Hz
slow    800    7      -89.2 dBc/Hz            -94.6 dBc/Hz             14.56 mW   -135.7 dBc/Hz
slow    1000   4      -88.6 dBc/Hz            -93.7 dBc/Hz             14.48 mW   -137.0 dBc/Hz
======= ====== ====== ======================= ======================== ========== ===============

The PLL's jitter-power figure of merit of Gao, Klumperink, Geraedts and Nauta ("Jitter Analysis and a
Benchmarking Figure-of-Merit for Phase-Locked Loops", 2009), 10 log((sigma / 1 s)^2 (P / 1 mW)), is -208.8 dB at
the slow corner, with 8.743 ps (estimate) and 17.34 mW in lock (loop bench) from the same run.

Regulator rejection
-------------------

.. figure:: plots/rejection.png

   Rejection from vdd to vreg against frequency at tt, slow and fast (ldo design bench, run by
   ``make datasheet-plots``, schematic of bias and regulator with a kit current sink drawing 10 mA in place of
   the oscillator). The dashed line is the stretch row of 40 dB. This plot predates the larger tank and the
   regulator's gate sink of 46 units, and was not redrawn.

Below about 100 kHz vreg follows vdd, because vref is 0.8 vdd filtered below 100 kHz by design, so the
rejection there is only a few dB. Above it the regulator's loop and then its output capacitance take over.

The model bench measures the psrr_stretch row on the schematic of bias and regulator, with a current sink at the
oscillator current that it measured at that corner. It gives 26.1 to 29.0 dB at 10 MHz at the three corners (CI
run of d117cf4) and 26.8 to 28.4 dB at the crossings (d117cf4). The ldo design bench now loads the regulator
with 12.5 mA, the largest core current over the corners and crossings. At slow with low passives it gives
26.5 dB at 10 MHz and 73.3 degrees of phase margin (75ab208).

Phase noise and jitter
----------------------

.. figure:: plots/phase_noise_slow.png

   Phase noise of the LO in lock by source at the slow corner, 800 and 1000 MHz (noise bench in the CI run of
   d117cf4, extracted core). Estimate from the ISF and device noise, with the model's loop transfers.

The reference is taken as a typical 50 MHz crystal oscillator, not a measured part, with -150 dBc/Hz at 10 kHz,
-155 dBc/Hz at 100 kHz and a floor of -157 dBc/Hz from 1 MHz. The jitter is integrated from 10 kHz to 25 MHz,
and its split by source below is an estimate from the noise bench in the CI run of 0287040. The LO buffer and the edge blocks (reference
buffer, detector and divider) come from their own .noise at a bias point (doc/noise.rst).

==================================== ============== ===============
Source, slow corner (ps rms)          800 MHz        1000 MHz
==================================== ============== ===============
oscillator (osc)                      8.29           7.23
  slow part, with bias and regulator  7.45           6.62
  white part                          4.42           3.67
bias block                            1.59           1.40
regulator (ldo)                       1.87           1.69
pump                                  1.13           1.11
filter resistor                       0.60           0.59
reference, assumed                    0.14           0.14
LO buffer                             0.18           0.16
reference buffer, detector, divider   0.06           0.06
total                                 8.74           7.66
==================================== ============== ===============

Lock and hop
------------

.. figure:: plots/lock_tt.png

   vctrl and phase error per reference cycle at tt after preset release at N = 20 (loop bench, settling run in
   the CI run of 0287040, with the behavioural oscillator and divider fitted to the extracted core). The dashed
   lines are 5 degrees either side of the locked phase, and the red line marks the settling time.

.. figure:: plots/hop_tt.png

   A hop from N = 18 to N = 19 at tt in the model, with its parameters from the model bench in the CI run of
   5cd8ba1 (extracted core). The LO starts at the worst residual that the band table allows and the starting
   phase is the worst of six, as in the hop_lock row. The red line marks 50 ppm and 5 degrees. This plot
   predates the present oscillator and was not redrawn.

The vctrl trace starts at the lock voltage of N = 18 and is held at vmid from the rise of preset, 7.5 cycles after
the channel change, until its release 5 cycles later.

Power
-----

The power row is the mean supply power of the whole transistor loop in lock. In the CI run of 0287040 it is
18.67 mW at tt, 17.34 mW at slow and 20.61 mW at fast (loop bench, extracted core), and the oscillator's own
power at slow is about 14.6 mW (noise bench). The split by block below comes from the power design bench
(``make sim BENCH=power CORNER=tt``, extracted core, with the circuits of d4e686b, 2026-12-21). It predates the
larger tank and the regulator's gate sink of 46 units and was not run again, so it does not add up to the
present row. The bench starts the whole loop from its operating point at band 4 and N = 20, kicks the tank and
runs the reference, while preset holds vctrl at vmid. The currents are averaged over the five reference cycles
from 100 to 200 ns, with the LO at 1146 MHz. A block on vreg is charged its vreg
current at vdd, because the pass device drops the rest, and the regulator row holds its own current alone.

================================== ============= ============== ===========
Block                              vdd (mA)      vreg (mA)      Power (mW)
================================== ============= ============== ===========
osc_core                                         4.153          7.47
tune                                             1.685          3.03
loop_filter, preset buffer on      1.159                        2.09
lo_buffer                          0.628         0.055          1.23
ldo, own current                   0.656                        1.18
charge_pump, off                   0.294                        0.53
trim_dac                                         0.266          0.48
divider (prescaler, counters)      0.194                        0.35
bias                               0.105                        0.19
peak_detector                      0.047         0.009          0.10
window_comparator                  0.011                        0.02
ref_buffer                         0.004                        0.01
pfd, held cleared                  0.000                        0.00
total                                                           16.68
================================== ============= ============== ===========

The filter's preset buffer is off in lock. Without it the sum is 14.59 mW, against the 14.29 mW that the power
row gave for the same circuits in the CI run of 3355e63, in which the pump also runs its short pulses. The bias
currents of the oscillator return to vss through the bias block, so they count in tune and trim_dac. tune also
holds the dummy branch that keeps the vreg current steady over the control range.

Area
----

Area is reported and is not binding.

================ ============== ======================================================================
Part             Area           Source
================ ============== ======================================================================
osc_core         18573 um^2     drawn, 120.8 by 153.75 um (osc_core.area_um2, CI run of 0287040)
pll_control      61939 um^2     routed core of the stock flow, 27491 um^2 of cells (flow bench, same run)
other blocks     not drawn      schematic
================ ============== ======================================================================

The drawn core carries 2245 fF of wiring capacitance in the same run (osc_core.wiring_fF). The tank nodes ap, an,
bp and bn carry 74.8, 73.4, 66.9 and 65.2 fF of it (``signoff run`` of the core at b377051, the same drawing).

Logic flow
----------

pll_control goes through the kit's stock OpenROAD flow for sky130hd (``make flow``, the flow bench) from its
SystemVerilog, read by Yosys's slang front end, to a routed layout with filler cells. Both corners are repaired in
the one run, and the routed layout is then timed with OpenRCX parasitics, one Liberty corner at a time, with a
5 % derate.

============================================ ========================================================
Constraint                                   Setting
============================================ ========================================================
clk_ref                                      20 ns
clk_div                                      8 ns, above the 105 MHz that the band search counts
Gray count from clk_div to clk_ref           at most 8 ns for setup, latency ignored, no hold check
rst_n, the five flags and channel             no timed path, since each enters through a synchroniser
reg_write, reg_addr, reg_wdata               input delay 10 ns (max) and 1 ns (min) on clk_ref
outputs                                      output delay 5 ns (max) and 0 ns (min) on clk_ref
============================================ ========================================================

The figures below come from the flow bench in the CI run of 0287040, routed layout, on one thread. The flow took
406 s of wall time and 393 CPU s.

=============================================== ============ ============
Figure                                          slow         fast
=============================================== ============ ============
Worst slack, setup or hold (ns)                 0.234        0.120
Worst setup slack (ns)                          1.325        3.903
Worst hold or removal slack (ns)                0.234        0.120
Routing DRC violations                          0
Antenna violations                              0
Cells, taps and fill left out                   2885
Cell area (um^2)                                27491
Core area (um^2)                                61939
=============================================== ============ ============

The worst hold paths of this run were not traced. In the CI run of 5cd8ba1 the worst hold slack at both corners
was the removal check of the divider counter's reset. The worst setup path at slow was not traced either. In ``make flow`` of 0d1e7a6, before the hold of fast_start, it ran from reg_addr
through the read-back multiplexer to reg_rdata with 0.814 ns.
