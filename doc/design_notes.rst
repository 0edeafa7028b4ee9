Design notes
============

Each entry is a design failure met on the way, with its cause and its fix, and the run that showed it. Figures
from transistors are from the schematic with estimated wire loads unless the entry says otherwise.

Loop on behavioural blocks
--------------------------

Before any block was drawn in transistors, the loop was closed on a behavioural oscillator (XSPICE d_osc, 250
MHz/V), divider (d_fdiv), detector and pump, with the filter of the plan (9.4 kOhm, 47 pF, 1.6 pF, 100 uA,
``make behavioural``). Started 30 degrees off and 2 % off frequency, it settled to within 5 degrees in 1.28 us and
held 0.2 ppm and 0.001 degrees over the last 25 reference cycles. The mean phase offset of 0.8 degrees is the
reference's 50 Ohm and 200 ps edge against the slicing threshold. No failure was met here, and the filter values
were kept as a starting point for the transistor loop.

Oscillator
----------

Core pair starved by a high-threshold diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first osc mode run (tt, schematic, real bias) ib_trim sat at 0.05 V and the core tail carried 22 uA instead of 300 uA. The icore diode was a standard pfet_01v8 of 4u/1, which needs more than 1.4 V of Vsg for 50 uA, so the sink in bias fell into triode. The ideal 50 uA sink of the design bench had hidden it by pulling the node below ground. The diode and its mirror are now pfet_01v8_lvt 10u/1, which leave about 0.6 V for the sink.

OTA tails in triode
~~~~~~~~~~~~~~~~~~~

At the first sizing the OTA tails ran at 5 uA/um with 0.17 V across them (tt, design bench with ideal sources), so the tail carried 6.4 instead of 7.5 times itune and the ratio moved with vctrl. The mirror density was halved and the mirror input was moved under a replica of one input device with its gate on the tank common mode, so the diode sits at the tail voltage.

Peak comparator stuck low
~~~~~~~~~~~~~~~~~~~~~~~~~

The first comparator used a standard NMOS mirror load (Vgs 0.78 V), which left the lvt input pair 0.25 V of Vsd and a gain near 7. With pk 9 mV above the threshold amp_ok stayed low (tt, design bench, band 8, trim 15). The mirror is now lvt and a matched common-source stage with a 10 uA load drives the output inverter, so the trip sits at zero input.

Differential node names in measures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``v(ap,an)`` is refused by ``.meas`` under the sign-off ngspice settings ("no such vector"), which failed every measure of the first osc mode run. The mode uses ``when v(ap)=v(an)`` and ``par('v(ap)-v(an)')`` instead.

Amplitude pulls the frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The OTAs run well past their linear range (0.3 V of differential peak against a pair Vdsat of 0.12 V), so the frequency falls as the amplitude rises. Raising the core tail from 200 to 400 uA moved band 8 from 804 to 615 MHz, and the first trim scale (icanc up to 1.2 itune) moved it by 20 % over the code range (tt, design bench). The core tail was set to 300 uA and the trim unit to itune/24, which leaves about 13 % over the trim range.

Open switches floating in the band bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the fast corner band 3 ran 5 % above band 2 (osc mode, fast, schematic), so the bank was not monotonic. An open switch left its drain floating, the junction rectified the swing and the off capacitance and loss moved with the amplitude. Each switch drain now returns to the tank node through 100 kOhm of res_high_po, which holds the junction reverse biased. The re-run of bands 0 to 4 at the fast corner is monotonic.

Tail headroom and supply pushing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1 mA per PMOS load pair at L = 0.35 and lvt, the tank common mode sat at 0.87 V and the tails had 0.13 V at vreg = 1.39 V. The frequency then moved by -270 MHz/V of vreg at band 15 and -240 MHz/V at band 8 (tt, design bench with an ideal vreg, -+50 mV), mostly through the core and cancellation tails leaving saturation. Longer core and cancellation mirrors (L = 2) and wider PMOS loads (160 um, Vsg near 0.5 V) raised the common mode by about 50 mV, and the same bench then gave -20 MHz/V at band 15 and +31 MHz/V at band 8. A replica under the core tail was tried and dropped, because the oscillating pair's tail sits lower than a DC replica and the core current then doubled at low vreg.

Tank common mode collapsing when slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the load gates on the sensed common mode, the common mode sat one PMOS Vsg below vreg. At the slow-cold crossing (ss, -40 C, 1.71 V, vreg 1.37 V) that was 0.70 V, the tails had 8 mV across them and the frequency fell as vctrl rose (osc mode, bands 0, 8 and 15, schematic). The load gates are now driven by a common-mode loop that holds the sensed common mode at 0.65 vreg, and the same run then tuned normally from 957 to 1367 MHz in band 0.

Latch between the tail replica and the common-mode loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the tail replica's gate on the sensed common mode, the operating point at the slow-cold crossing came out with ap at 0.06 V. The replica was off, itune rose to vreg, the tails became switches and OTA2 held the tank low. The replica's gate now sits on the common-mode reference, which has no such loop.

Low end of the range when fast and hot at low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the fast-hot crossing (ff, 125 C, 1.71 V) band 15 reached only 788 MHz at vctrl = 0.45 V, so 800 MHz needed about 0.5 V of vctrl (osc mode, bands 0, 8 and 15, schematic). The bank was enlarged by 17 %, which moved that point to 700 MHz while band 0 at the slow corner still reaches 1367 MHz.

Bias and regulator
------------------

PMOS headroom in the bias mirrors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first beta multiplier used standard-vt PMOS mirrors at W/L = 2. At 10 uA these need a source-gate
voltage near 1.55 V, the PMOS diode node fell to 0.24 V and XMN2 sat in triode at a second operating point
with twice the design current (bias bench, tt, schematic). The mirrors are now pfet_01v8_lvt at W/L = 8,
which brings the diode node to 1.1 V.

Pump current follower offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a low-vt pair in the icp follower, the pair's common source sat only 0.1 V above the output node and
the output device went into triode, giving 26 mV of offset and 92 uA instead of 100 uA (bias bench, tt,
schematic). A standard-vt pair lifts the common source, and a wide low-vt follower device lowers the output
node, which restores 99 uA.

vref settling with fast_start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 5 pF on vref the 16 kOhm tap impedance gave a 110 ns time constant, and vref was still 1.7 % low when
fast_start ended (bias bench, tt, schematic). The filter capacitor is now 3 pF with 800 kOhm, which keeps
the corner below 100 kHz at the low resistor and capacitor corner and settles to 1 % in 0.32 us.

Regulator feedback sign
~~~~~~~~~~~~~~~~~~~~~~~

The Miller capacitor needs an inverting path from the first-stage output to vreg. The gate driver therefore
subtracts the controlled current from a fixed sink, and the feedback input moved to the diode side of the
first-stage mirror. With the inputs the other way round vreg ran to vdd (ldo bench, tt, schematic).

Pass device gds sets the rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A saturated pass device at 340 mV still has 1.7 to 2.9 mS of output conductance at 10 mA (pass device
sweep, ss at 125 C and -40 C, schematic), nearly independent of its width. With 60 pF at the output the
rejection at 10 MHz was 16 dB at 10 mA (ldo bench, tt). A 2.2 nF gate-oxide capacitor on vreg shunts that
current and gives 26 to 29 dB at 10 mA.

Supply ripple through the shared bias current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ib_aux is a V/R current and follows vdd. Mirrored into the 300 uA gate sink it moved the pass gate and cut
the rejection at 7 MHz to 1 dB (ldo bench with the bias block, tt, schematic). The regulator now filters
ib_aux with two 100 kOhm, 1.6 pF sections (40 dB at 10 MHz). A single 500 kOhm, 3.2 pF section also
worked but delayed start-up to 6.2 us.

Gate pole against the Miller inner loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 1/200 diode mirror the pass gate pole fell to about 3 MHz and the Miller inner loop peaked near
5 MHz, where the rejection dropped to 11 dB (ldo bench, tt, schematic). A 1/50 mirror with a long driver
device moved the peak out and removed the dip.

Width mismatch in the ib_aux mirrors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

XMB was one W = 60 device mirrored from the W = 2 reference diode. At ss and -40 C it carried 550 uA
instead of 300 uA, the first-stage output ran to within 65 mV of its top and vreg was 13 mV high (ldo
bench, slow corner at -40 C, schematic). Every ib_aux receiver in the regulator is now built from W = 2,
L = 1 units.

vreg_ok glitch threshold
~~~~~~~~~~~~~~~~~~~~~~~~

While vreg is still low the comparator output rests near 0.6 V, close to a symmetric inverter's threshold
(startup bench, tt, schematic). The first output inverter has a weak pull-down so that its threshold sits
near 1 V.

Detector, pump and filter
-------------------------

Phase window latch did not switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first PFD schematic the phase_ok latch was a plain pass gate from the error NOR into a keeper. At tt the NOR could not overpower the keeper within the 250 ps reset pulse, so phase_ok stayed low with the inputs aligned (own PFD bench, tt, 10 fF loads). An inverter now drives the pass gate and the keeper is 0.42/2, so the latch follows within the pulse.

Reset pulse too long with a gate-delay reset path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a NAND, an RC and an inverter in the reset path the pulse was 490 ps at tt (own PFD bench). The reset now comes from a NOR of the two qb nodes, each through its own res_high_po and gate-capacitance RC, which leaves three gate delays in the loop. The pulse is 165, 206 and 248 ps at fast, tt and slow (pump bench). The RC share keeps the slow to fast ratio at 1.5, where gate delay alone spreads by more than 2.

Regular PFETs too weak for the pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pfet_01v8 of 40/1 needs 1.26 V of Vsg at 100 uA at tt, and a 2/0.15 switch dropped 1 V at vctrl 0.45 V with its source above the well bias (DC pump bench, tt). The current sources are now pfet_01v8_lvt and the steering and preset switches are 10/0.15 and 20/0.15.

Long-channel mirrors could not hold the 5 % match
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With plain mirrors of L = 2 the up current fell to 73 uA at vctrl 1.25 V at the slow corner and the mismatch reached 30 % (DC pump bench, slow). A replica branch at one eighth scale and a small amplifier now set the NMOS reference so that the replica node sits at vctrl. The worst mismatch over 0.45 to 1.25 V is 1.5 %, 1.4 % and 2.5 % at slow, tt and fast (pump bench).

Replica amplifier stuck at its limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fixed part of the NMOS reference current first equalled the whole diode current, so the amplifier could only add to it and the down current sat 10 % high (DC pump bench, tt). The fixed part is now half the diode current.

Preset too slow at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 200 uA tail the preset buffer gave 0.5 mA at the slow corner and took 136 ns to settle from 0.45 V (own filter bench, slow, vmid from an ideal source behind 100 kohm). The tail is now about 400 uA at tt with larger load and output devices, and settling takes 89 ns at slow (pump bench, vmid from the bias block).

Low window threshold 30 mV high at 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PMOS comparator had a gain of about 11 at the slow corner, so the output inverter tripped 30 mV above the tap (pump bench, slow). The pair is now 4/2, the load 1/4, and the output inverter has a stronger NMOS, which puts the trip within 1 mV of the tap.

LO buffer and divider
---------------------

LO buffer duty cycle
~~~~~~~~~~~~~~~~~~~~

A plain self-biased inverter on each tank node, with 2:1 PMOS to NMOS ratios, gave an LO duty cycle of 37 % and a clk_osc duty cycle of 62 % (lo_buffer with the divider, tt, 1 GHz, 250 mV, schematic). The feedback pair holds the input at the trip point of the first stage, but that stage clips its output unevenly, so the second stage does not switch at the middle of each half cycle. The trip point also sat at 0.81 V instead of vdd/2.

Ratios of 3:1 made rise and fall equal (51 ps each). A cross-coupled pair between the two first squaring stages, as strong as their drivers, then brought the LO to 49 %. Because the even-order distortion is common to both sides, a latch that waits for the later side of every edge cancels it.

LO buffer stuck at the slow corner when cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the latch on the first squaring stages, the LO and clk_osc stopped toggling at the slow corner at -40 C with a 150 mV swing at 1 GHz and 1.4 GHz (lo_buffer with the divider, ss at 1.71 V, schematic). The first stage still swung from 0.45 V to 1.36 V, but the squaring stage could not overcome an equal latch from that partial swing. Weakening the latch to 0.6 times the drivers brought the duty cycle back to 44 % and did not cure the failure.

The latch was moved one stage later, where its drivers see full-swing inputs, and the NMOS of the input and first squaring stages became nfet_01v8_lvt, because Vtn + |Vtp| nears vdd at ss, -40 C and 1.71 V. The buffer then works from 150 mV at 1.4 GHz at that crossing, with a duty cycle of 50.9 %.

Divider bench stop time
~~~~~~~~~~~~~~~~~~~~~~~

At the slow corner the divider bench failed its measure of the fourth clk_div edge, although the count was right (divider bench, slow, schematic). The first clk_div edge falls anywhere within one output period, so 80 ns could not hold four edges of a 20 ns period. The stop time is now 105 ns at 1 GHz and 800 MHz, and five output periods in the frequency trials.

Whole transistor loop
---------------------

Oscillator points through the regulator's start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first loop bench measured each band by starting the bias and regulator with fast_start, which took 0.8 us of
simulation and about 150 CPU s per point (loop bench, tt, schematic). The bias and regulator now start from their
operating point and the tank from a kick, as in the osc bench, and a band with three vctrl levels takes 8 to 25 s.

Pump current read with the wrong sign
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first loop bench printed icp_ua = -100.2 (loop bench, tt, schematic). ngspice gives a source's current from
its positive node through the source, so the up current into the vctrl source reads positive. The bench now takes
i(vctrl) for up and -i(vctrl) for down, which also shows that up sources and down sinks.

Kvco 1.7 times the plan
~~~~~~~~~~~~~~~~~~~~~~~

The oscillator's gain at 1 GHz came out at 428 MHz/V at tt, 331 MHz/V at slow and 499 MHz/V at fast (osc bench,
schematic), about 43 %/V of the frequency against the 27 %/V of the plan, because the OTA gm follows the square
root of a steered current that is a larger share of the tail. With the plan's filter (9.4 kOhm, 47 pF, 1.6 pF) the
crossover would have been 3.2 MHz at tt. The filter was recomputed for 2.0 MHz at 440 MHz/V: 6.0 kOhm, 75.7 pF
and 2.4 pF, for 63 degrees by hand calculation with the half-period sampling delay.

Slow settling tail
~~~~~~~~~~~~~~~~~~

With 75.7 pF the first corner runs locked to 0.2 degrees at tt, but the phase was still creeping by 0.4 degrees
over the last 25 cycles, which read as 35 ppm at tt and 202 ppm at slow (loop bench, 75 cycles after release,
schematic). The creep is the slow pole-zero tail of the filter's zero at 350 kHz, charged by the 2.4 to 3 %
frequency residual of the preset band. C1 was cut to 56.8 pF, which moves the zero to 470 kHz for about 60 degrees
by hand calculation, and the run after release was lengthened to 90 cycles. By the same calculation (Icp R tracks
vdd, because icp is a V/R current) the crossover is about 1.5 MHz at slow and 2.3 MHz at fast. The model bench will
give the figures of record.

Phase error at release set by the start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench placed the reference 30 degrees ahead of the divider edge that an open-loop run had shown, but at
release the error was -6 degrees at tt and +8 degrees at slow (loop bench, schematic). The tank starts from a kick,
and its start-up phase follows every difference in the time steps, which the earlier reference edges of the other
run had changed. The reference now stays low for the first 60 ns in both runs, after the start-up.

Lock frequency read from arbitrary LO edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first locked run read 27.8 ppm while its phase held within 0.13 degrees (loop bench, tt, schematic). The
frequency was taken between the first and last LO edges inside the window, and the pump's correction moves LO edges
by several ps within each reference cycle. The count now runs between the LO edges that launch the first and last
divider edges of the window, so both ends sit at the same point of the cycle (model/edges.py, with a test whose LO
edges move within the cycle).

Band measured without the tank's loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the fast corner the loop bench measured 963.5 MHz for band 8 at vmid, but with preset holding vmid the
divider's phase walked 25 degrees a cycle, so the oscillator in the loop ran near 930 MHz (loop bench, fast,
schematic). The band measurement and the osc bench left out the tank's routing and the LO buffer's MIM bottom
plates, about 21 fF on each tank node, which the PLL parent carries. Both benches now carry the same loads.

Detector in the wrong branch at preset release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reference 30 degrees ahead of the divider, vctrl fell from 0.84 V to 0.19 V within 30 ns of preset
release at tt, and from 0.80 V to 0.26 V at slow, while the C1 node held (loop bench, schematic). dn was high for
most of every cycle. The divider runs from the start of the run, so its edges reached the detector before the
first reference edge, and the tri-state detector then paired every divider edge with the next reference edge,
which is 338 degrees of lead instead of 30 of lag. The loop slipped a cycle before it pulled in, and its tail read
89 ppm at tt and 276 ppm at slow over the last 25 cycles. The same happens whenever preset is released with the
detector in the other branch. A detector bench reproduced it with the reference starting after the divider
(pfd alone, tt). The detector now has a preset input that holds both flip-flops cleared, so the first edge after
release sets the branch, and the same bench then gives up pulses of the expected width. The settling run was also
lengthened to 110 cycles after release.

Operating point of the whole loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the fast corner the operating point of the whole loop did not converge. Gmin and source stepping failed, and
ngspice's transient fallback ran for 19 minutes without an answer (loop bench, fast, schematic). Every subset with
the divider left out converged. The TSPC stages leave nodes floating at DC, and at -40 C their leakage is too small
to define them. 1 Gohm from every node to ground (ngspice's rshunt) gives them a DC path, and the operating point
then converges at once. At tt and slow the same option sent the operating point into the transient fallback for
more than 10 minutes, so the loop bench sets it at the fast corner alone. 1 Gohm draws at most 2 nA from any node,
which is far below the pump's 100 uA and the vref filter's 800 kOhm source. A divider whose operating point is
defined at every corner (a weak keeper on the dynamic nodes) would remove the option.

CPU time and the two-run scheme
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole loop has about 410 MOS devices and runs at 20 ps steps. The first full run at tt took 1313 CPU s per
simulated microsecond on a shared machine, so its 2.36 us took 52 minutes, and it settled to 5 degrees 0.65 us after
preset was released (loop bench, tt, schematic). The bias and regulator now start from their operating point, so
preset lasts 8 reference cycles, and the settling run goes on for 110 cycles after release (2.36 us in all). In the
clean-clone CI run that took 1090 to 1230 CPU s per simulated microsecond and 47 to 53 CPU minutes a corner, which
is above the 30 minutes a corner of the specification. The two-run scheme is therefore planned:

- A settling run with a behavioural oscillator and dividers, fitted at that corner to the loop bench's own band
  measurement (frequency at vmid, Kvco, and its sensitivity to vreg) and to the divider bench's delay, with the
  reference buffer, detector, pump, filter and bias in transistors. It starts 30 degrees off, as now, and gives
  lock_ppm and lock_deg.
- Ten reference cycles on transistors alone, started in lock from the settling run's final vctrl and C1 voltages,
  with a small phase step at the start. It must show N LO cycles in every reference cycle and a pump correction of
  the sign that reduces the step.

Each figure then names its run. Until it is built, the loop bench runs the whole transistor loop at every corner,
and CI takes about 54 minutes of wall time.

Control logic
-------------

Lock together with cal_fail on a request
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cal_fail_range run, lock and cal_fail were both high for two cycles at every corner (logic bench,
model loop). A request for a channel whose search had failed changed the channel in use at once, which raised
cal_fail, while lock stayed up until the hop state two cycles later. lock now falls at the edge that takes any
request for another channel, so it always belongs to the channel that the status reports.

Register writes lost after reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first manual run released with band 8 instead of the band written (logic bench, tt). The write came on the
first edge after rst_n rose, while the internal reset was still held by its synchroniser. The logic is unchanged
and the rule is written down: registers take writes from the third edge after rst_n rises, and the manual case
writes from there on.

Oscillator over temperature
---------------------------

A band table made at one end of the temperature range and used at the other leaves three errors to the fine
range: the band's drift, the residual of the band choice (up to half a band step) and the 3.1 % resolution of the
32-cycle count. Taken as fractions of the frequency at vmid, their sum must fit in the fine range on the side that
the drift pushes, so that vctrl stays within 0.45 to 1.25 V. ``python3 -m model.band_drift COLD HOT`` works the sum
out from two tuning tables of the osc bench, over the bands that the logic would choose for 800 to 1000 MHz at
either end.

Band drift over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first osc bench runs at both temperature ends moved the bands serving 800 to 1000 MHz by +7.5 to +8.5 % at the
slow corner, by about +5 % at tt and by +12 to +13 % at fast, all upwards from -40 C to 125 C (osc bench at the slow
corner, own decks of it at tt and fast, schematic). At the slow corner the sum was 8.5 + 4.6 + 3.1 = 16.3 % against
10.3 % of range below vmid at 125 C, so a hop after warming could not lock.

The constant-gm current rises by about 60 % from -40 C to 125 C, because mobility falls faster than res_high_po
rises (+514 ppm/K). The OTAs run past their linear range, and their frequency follows that current more closely
than the constant-gm law assumes, so the band ran faster when hot.

Half of the bias resistor is now res_generic_nd (+1420 ppm/K), which makes the current rise less, and the tune's
degeneration resistor is n-diffusion too. With 50 % of n-diffusion the drift is +1.0 to +1.2 % at slow, -1.4 to
-2.4 % at tt and +1.5 to +3.3 % at fast. An 85 % share, tried with the old degeneration resistor, overshot to -4.4 % at tt.

We did not use res_xhigh_po for a negative coefficient. Its kit model gives the body resistance as an expression,
and ngspice then applies none of the model's temperature coefficient, so the simulated resistor is flat over
temperature and a design on it would rest on that gap.

Narrow diffusion resistors hide their spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At w = 0.42 um a res_generic_nd of 10 um measured 2486, 2492 and 2501 Ohm at the slow, tt and fast corners (DC
deck, -40 C). The kit's active CD corner cancels its sheet corner at that width, so the resistor looked free of
process spread. Both n-diffusion resistors are 1 um wide, where about 5 % of spread remains at the corners, so the
design does not depend on that cancellation.

Uneven band steps
~~~~~~~~~~~~~~~~~

The steps near 1 GHz alternated between 7.3 and 9.6 % at the slow corner (osc bench, 125 C). A step that sets bit
0 was smaller than one that carries into bit 1, because every open switch keeps a fixed off capacitance (its
junction, the MIM bottom plate and its 100 kOhm), which the small bits feel most. The worst residual of a band
choice was 4.6 %.

The bank is now 20 % smaller, and bits 0 to 2 are drawn 14, 10 and 2 % above their binary share of bit 3. The steps
serving 800 to 1000 MHz are 6.4 to 7.4 % at slow, and the worst residual is 3.5 %. The smaller bank raises the
lowest frequency. At the fast corner at 125 C and 1.71 V band 15 now reaches 742 MHz at 0.45 V (own deck of the osc
bench, schematic), against 700 MHz before, so the range still reaches below 800 MHz there.

Result
~~~~~~

The budget after the changes, from osc bench runs at -40 C and 125 C (schematic). Need is drift, residual and count
on the side that the drift pushes, and range is the least fine range on that side over the serving bands.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bands
     - Drift (%)
     - Residual (%)
     - Count (%)
     - Need (%)
     - Range (%)
     - Margin (%)
   * - slow, before
     - 1 to 5
     - +7.5 to +8.5
     - 4.6
     - 3.1
     - 16.3, below vmid at 125 C
     - 10.3
     - -6.0
   * - slow
     - 3 to 6
     - +1.0 to +1.2
     - 3.5
     - 3.1
     - 7.8, below vmid at 125 C
     - 11.1
     - 3.2
   * - tt
     - 6 to 10
     - -1.4 to -2.4
     - 3.0
     - 3.1
     - 8.4, above vmid at 125 C
     - 12.3
     - 3.8
   * - fast
     - 10 to 15
     - +1.5 to +3.3
     - 2.9
     - 3.1
     - 9.2, below vmid at 125 C
     - 12.5
     - 3.3

The slow tables are committed as tests/cases/band_table_slow_cold.csv and band_table_slow_hot.csv, and a unit test
holds their margin above 2 %. The budget takes the table and its use at the same supply.

The oscillator rows keep their margins. Kvco near 1 GHz is 333, 420 and 514 MHz/V at slow, tt and fast (33.5, 43.0
and 51.7 %/V, against 32.6, 42.4 and 50.0 %/V before), so the loop filter stays as it is and the spread of Kvco/f
over the corners is unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Before (tt, slow, fast)
   * - Lowest frequency, all bands (MHz)
     - at most 800
     - 504
     - 443
     - 615
     - 412, 373, 499
   * - Highest frequency, all bands (MHz)
     - at least 1000
     - 1606
     - 1374
     - 1993
     - 1541, 1336, 1914
   * - Least overlap of adjacent bands (%)
     - at least 10
     - 77.4
     - 69.3
     - 78.9
     - 70.8, 61.4, 73.0
   * - Least amplitude, ends of fine range (mV)
     -
     - 335
     - 337
     - 312
     - 337, 342, 316
   * - Current from vreg at vmid, band 8 (mA)
     -
     - 3.20
     - 3.26
     - 3.28
     - 3.19, 3.32, 3.26
   * - Change of vreg current over the control range, band 8 (uA)
     -
     - 20
     - 74
     - -0.2
     - 20, 81, -0.2

At the fast corner at 125 C and 1.71 V the range is 742 to 1913 MHz, with 319 mV of least amplitude and 139 uA of
vreg current change at band 8, against 197 uA before (own deck of the osc bench). The bias and regulator start-up
is unchanged at the slow corner and both crossings (startup bench).

Model bench
-----------

The model bench measures every block at the corner, runs the logic's band search on the oscillator, and hands
the figures to the phase-domain model. Its block figures are from the schematic and its loop figures from the
model. A hop presets vctrl to vmid, so in the model a hop up and a hop down to the same channel take the same
time, and the eight hop figures hold four distinct values.

Band counts after a band change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first band measurement switched the band bits inside one transient and counted each band after a settling
time. Band 5 at vmid read 932.6 MHz after 10 ns and 933.8 MHz after 25 ns, against 934.1 MHz in a run of its own
(tt, schematic). The tank's amplitude, and with it the frequency, takes tens of nanoseconds to follow a change of
capacitance. Each band that the search visits is now counted in its own run, 16 ns after the kick, as in the osc
bench, and the tuning points of one band share a run.

A vctrl step settles less cleanly than the plan assumed. After a 0.1 V step the frequency overshoots by about
0.4 MHz at 5 ns and then creeps by 0.1 MHz every 10 ns, and a point 16 ns after the kick reads about 0.3 MHz low
(band 5 at tt and band 3 at slow, six points in one run, schematic). Kvco from points 0.05 V either side of vmid
therefore carries about 2 to 3 % of error, which the bandwidth figures inherit. Longer settling would cost about
a minute a corner.

Supply ripple reaches the tank around the regulator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 20 mV peak-to-peak at 10 MHz on vdd the LO moves by 45 to 59 ps peak-to-peak in lock, against 15 ps (model
bench, all three corners, schematic). The regulator is not the path. It rejects 30 to 34 dB at 10 MHz and the
oscillator moves by -16 to -198 MHz/V of vreg, which gives well under 1 ps. Two runs at tt with parts of the
circuit on a quiet supply show where the rest comes in:

.. list-table::
   :header-rows: 1

   * - Run at tt, band 5 at vmid, loop open
     - Tank, ps peak-to-peak
   * - every block on the rippled vdd
     - 47.0
   * - LO buffer and peak detector on a quiet vdd
     - 29.4
   * - bias block on a quiet vdd
     - 19.8
   * - no ripple
     - 1.6

So about half comes through the bias block's outputs, which set the OTA and trim currents, and most of the rest
through the LO buffer and peak detector, whose loading of the tank moves with their supply. The buffer's own
delay adds about 7 ps after the loop. The fix is described in the next entry.

The bench fits one ripple period (100 ns) that starts 30 ns after the kick. The last row of the table is the
fit's floor, and a run of two periods at tt gives 44.0 ps for the tank against 47.0 ps from its first period alone.

Ripple paths closed at the bias gate line and the buffer's input stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We traced the paths further with copies of the model bench's ripple run (band 7 at vmid, 20 mV peak-to-peak at
10 MHz on vdd, one period fitted, loop open, tt, schematic). One block at a time was put on a quiet supply, and
for the bias block a single output was taken from a second bias block on a quiet supply.

.. list-table::
   :header-rows: 1

   * - Run at tt, band 7 at vmid, loop open
     - Tank, ps peak-to-peak
     - Buffer delay, ps peak-to-peak
   * - every block on the rippled vdd
     - 47.4
     - 7.3
   * - LO buffer on a quiet vdd
     - 29.5
     - 0.4
   * - peak detector on a quiet vdd
     - 47.4
     - 7.3
   * - ib_osc from a bias block on a quiet vdd
     - 9.1
     - 8.0

The larger path is ib_osc, which sets itune and with it the OTA tails. The other is the buffer's input stage.
The peak detector's own supply carries nothing, since its followers on the tank already run from vreg. The fix
took three attempts, all in the same run:

- The buffer's two self-biased inverters and their pass pairs were moved to vreg, with a low-threshold PMOS of
  4.5/0.35 in place of the standard 4.5/0.15. The tank moved by 29.8 ps and the buffer delay by 5.8 ps, so the
  loading path was gone and the bias path remained.
- A 200 kOhm, 1.8 pF filter was added on the gate line of XMO1 and XMO2 in the bias block, and a 100 kOhm,
  1.8 pF filter on ib_aux in the peak detector. The tank then moved by 1.7 ps and the LO by 5.1 ps. Without the
  peak detector's filter the run gave 1.6 ps, so that filter was dropped.
- With the PMOS narrowed to 3/0.35 (trip near vreg/2), the buffer alone at the slow corner at -40 C (vreg
  1.37 V, 150 mV sine at 1.4 GHz on each side) still drifted after 20 ns, because the standard pass NMOS with its
  gate on vreg was nearly off. Putting that gate back on vdd brought the tank back to 20.8 ps. The pass pair
  loads the tank through the stage's gain, so its resistance must not follow vdd either. The pass NMOS is now
  low-threshold with its gate on vreg. The tank moves by 1.4 ps and the LO by 4.5 ps. The buffer alone holds
  its period at the slow corner at -40 C and the fast corner at 125 C, and at the slow corner at -40 C also with
  120 mV on each side, below the least amplitude that the osc bench gives there (250 mV differential).

The filter on the gate line is shorted by an NMOS while fast_start is high, so ib_osc and ib_trim follow the
beta multiplier during start-up and then settle with a time constant of about 0.6 us.

The model bench after the change (schematic, model's loop transfer):

.. list-table::
   :header-rows: 1

   * - Corner
     - ripple_open_ps before
     - ripple_jitter_ps before
     - ripple_open_ps
     - ripple_jitter_ps
   * - tt
     - 47.9
     - 55.6
     - 4.49
     - 4.39
   * - slow
     - 40.7
     - 45.2
     - 5.10
     - 5.19
   * - fast
     - 48.5
     - 58.7
     - 2.53
     - 2.01

What the change moved elsewhere:

- The buffer's input stage now loads the tank a little more, and band 7 at vmid fell from 922 to 905 MHz at tt.
  Every band moved down by 0.5 to 2.8 %. The osc bench rows still hold with wide margins (table below), and the
  band tables in the test cases were made again from these runs. The temperature-hop budget from the new slow
  tables keeps its margin of 3.24 %.
- The buffer is slower by about 55 ps, and divider_delay_s at tt rose from 517 to 572 ps. The phase margin at tt
  stays at 64.4 degrees.
- The oscillator's sensitivity to vreg at tt went from -32 to +11 MHz/V, since the buffer's input stage now
  sits on vreg too.
- At rest the two input stages draw 69 uA from vreg at tt, 163 uA at the fast corner at 125 C and 11 uA at the
  slow corner at -40 C.
- Every instance of lo_buffer gains a vreg pin after vdd. The divider benches feed it from a source at 0.8 vdd,
  the regulator's level, and add its current to ibuf_ma.

.. list-table::
   :header-rows: 1

   * - osc bench after the change
     - slow
     - tt
     - fast
   * - fmin_mhz (at most 800)
     - 436
     - 492
     - 600
   * - fmax_mhz (at least 1000)
     - 1366
     - 1591
     - 1966
   * - overlap_pct (at least 10)
     - 69.4
     - 77.4
     - 79.1
   * - amp_min_mv
     - 340
     - 339
     - 318

Oscillator warmer than the plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow corner the bands run about 8 % higher at 125 C than at -40 C, against the plan's expectation of a fall
with temperature. A table made at -40 C leaves the five channels between 6.0 and 11.8 % above their targets at
vmid, and the worst of them lies beyond its band's fine range. The loop then waits for the lock timeout of 300
cycles and a new search, and that hop takes 13.3 us (model bench, slow, schematic, a table from osc runs at -40 C in the
same bench). At tt with a table from 125 C the stale hops take at most 2.0 us, and at the fast corner with a table
from 125 C at most 1.6 us. The same bench gives the oscillator's sensitivity to vreg as -198 MHz/V at the slow
corner, above the 150 MHz/V of the plan.
