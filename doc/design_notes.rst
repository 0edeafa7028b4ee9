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

The latch was moved one stage later, where its drivers see full-swing inputs, and the NMOS of the input and first squaring stages became nfet_01v8_lvt, because Vtn plus the magnitude of Vtp nears vdd at ss, -40 C and 1.71 V. The buffer then works from 150 mV at 1.4 GHz at that crossing, with a duty cycle of 50.9 %.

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

Each figure then names its run. The loop bench now works this way (Loop bench in two runs, below), and the whole
transistor settling run is kept as the loop_full mode, run at the three corners by ``make loop-full``.

Loop bench in two runs
----------------------

The loop bench follows the two-run scheme of the specification. Every deck of it runs one analysis.

- The settling run has the reference buffer, detector, pump, filter, window comparator and bias in transistors,
  a behavioural oscillator and divider (``benches/behavioural/vco_divider.sp``), and pll_control in Icarus
  through d_cosim. A wrapper (``benches/logic/manual_control.sv``) resets the logic and writes manual mode with
  the band and trim that the bench found, so the logic holds preset through its start-up and releases it. The
  run goes on for 110 reference cycles after release, and the lock flag must rise and hold through the last 25,
  from which lock_ppm and lock_deg are taken.
- The transistor runs are the whole loop, started in lock from the settling run's vctrl and C1 voltages, for 12
  reference cycles (16 before CI's wall time was cut, see CI wall time). pll_common runs the first four edges and
  stops a quarter period before the fifth. From its state two runs go on side by side: pll, whose reference
  moves 4 degrees later from the fifth edge on, and pll_unstepped, whose reference stays. The stepped run gives
  the count of LO cycles in every reference cycle, the cycles whose pump charge does not act against the step,
  and the power. Each run writes the phase and charge of every cycle (``pll_cycles.csv`` and
  ``pll_unstepped_cycles.csv``).
- The measured response to the step is the stepped run's phase less the unstepped run's at every edge. The
  model (``model.loop.TimeLoop``) runs the same pair with this corner's tuning curve, pump currents, filter
  values, detector and divider delay and reset width, from the LO offset that the runs show before the step,
  and model_error_pct is the largest difference of the two responses after the step, in % of the step (Step
  response as the difference of two runs).

The behavioural block is fitted by the bench at its own corner:

- the tuning curve of the band at seven control levels from vmid - 0.2 V to vmid + 0.2 V, with the regulator,
  bias, LO buffer and prescaler load in place, so the shift of vreg with vctrl is inside the curve;
- the delay from the tank to clk_div, from a 70 ns run of the LO buffer and divider driven at the band's
  frequency, swing and common mode, which the block applies as a lag of the control voltage;
- the edge of the counters' inner node div_b, which drives a copy of the counters' output inverter.

The phase is integrated at the divided frequency, so the time step follows the reference (400 ps at most) and
not the LO. The tune pole is not fitted and stays out of both the behavioural block and the model.

pll_control releases preset just after a reference edge. A divider edge that lags the reference by a small angle
then comes after the release while its reference edge came before it, and the detector pairs it with the next
reference edge, 330 degrees away. The settling run therefore places the divider 30 degrees ahead of the
reference at release, so that the first edge after release is a divider edge whose reference edge follows.

The three corners gave these figures (``signoff sim signoff/tokla.toml loop``, schematic). CPU minutes are
ngspice's analysis time on a shared machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - slow
     - fast
   * - lock_ppm (last 25 cycles)
     - settling
     - 1.89
     - 2.18
     - 1.00
   * - lock_deg (last 25 cycles)
     - settling
     - 0.017
     - 0.036
     - 0.015
   * - Settling to 5 degrees after release (us)
     - settling
     - 0.44
     - 0.28
     - 0.50
   * - Lock flag after release (us)
     - settling
     - 1.28
     - 1.28
     - 1.32
   * - Cycles without N LO cycles
     - transistor
     - 0
     - 0
     - 0
   * - Cycles with a pump charge of the wrong sign
     - transistor
     - 0
     - 0
     - 0
   * - LO offset before the step (ppm)
     - transistor
     - 511
     - 863
     - 265
   * - model_error_pct
     - transistor and model
     - 3.97
     - 6.21
     - 4.08
   * - power_mw
     - transistor
     - 9.29
     - 8.55
     - 10.87
   * - CPU minutes: block runs, settling run, transistor run
     -
     - 2.6, 2.4, 5.9
     - 2.6, 2.2, 5.4
     - 2.2, 2.6, 7.9
   * - CPU minutes of the bench
     -
     - 10.8
     - 10.2
     - 12.7

The LO offset before the step falls from cycle to cycle while the oscillator settles from its kick (at tt its
period went from 999.0 to 999.8 ps over the first 100 ns), and the model starts from the offset of the cycles
before the step.

Phase integrator of the behavioural oscillator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first block drove the divided edge from XSPICE's ``square`` oscillator at the divided frequency. The settling
run at tt stopped with a time step too small at 216 ns in its pre-run and at 343 ns in its main run, each time
while the control voltage moved. XSPICE's ``d_osc`` does not integrate phase at all: it times each half period
from the control voltage at three quarters of it, and its edges drifted 0.2 ns a microsecond on a frequency ramp
(design deck, 50 to 60 MHz in 2 us). The block now integrates the phase on a capacitor through a behavioural
current, and a tanh of its sine gives the edge. On a ramp of 50 to 55 MHz its edges stay within 4 ps of the exact
integral, apart from the fixed delay of its output stage.

Expressions in braces of a behavioural source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first phase integrator ran 3.3 times too fast. A term written ``{s2-s1}*uramp(...)`` in a behavioural
source gave 4e8 where the slopes were equal, although ``{s2-s1}`` alone gave 0 (design deck, tt). Every
coefficient is now a parameter of its own, and the behavioural lines hold only bare names in braces.

Preset low at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first settling run held vctrl at 1.8 V at its operating point (settling pre-run, tt). A bridge output is low
until the logic's first event, so preset was low there and the pump ran to the rail. The wrapper now gives preset
inverted and one kit inverter drives the preset net, so preset is high from the start.

pll_control never reset in Icarus
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With rst_n raised at the first falling clock edge, every output of pll_control stayed unknown and the band bits
sat at the bridges' 0.9 V (settling pre-run, tt). The step from x to 0 of clk_ref at time 0 counts as a falling
edge, so rst_n rose before any rising edge had taken the reset. The wrapper raises rst_n after the first rising
edge.

Repeated time points with XSPICE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The edge analysis refused the settling run's waveforms because time did not increase. ngspice writes a time point
again while XSPICE events settle at it. The reader now keeps the last sample of each time point and still refuses
time that goes back (model/edges.py, with tests).

Error lines of ngspice logs ignored
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A transistor pre-run that asked for the vector ``up`` ran on, although its log said "Error: no such vector up"
(transistor pre-run, tt). The scan of the log matched error lines with ``\b``, which is a backspace in Tcl's regular
expressions, so no error line had ever voided a run. It now uses ``\y``.

Whole loop started from the transient operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With preset low the operating point of the whole loop failed gmin and source stepping at tt, with or without the
tank kick, and ngspice's transient fallback dropped every .ic, so vctrl started at 0.17 V instead of 0.854 V
(transistor pre-run, tt). The run now starts with uic from a state that the bench writes: node voltages after a
4 ns run from the operating point with preset high, in which preset falls, with vctrl, C1 and the tank then
set. No rshunt is used at any corner.

Preset release moving C1
~~~~~~~~~~~~~~~~~~~~~~~~

When preset fell at the start of the transistor run, vctrl and C1 rose by 2.3 mV within 5 ns, the charge of the
preset switches and buffer, and the run began 1176 ppm off (loop bench, tt). The release now happens in the state
run, before the filter voltages are set.

Model started at the step
~~~~~~~~~~~~~~~~~~~~~~~~~

Started at the step with the run's offset and its filter at rest, the model missed the transistor run by 18.6 % of
the step, and by 10.5 % with no offset (transistor run, tt). The transistor run is pulled in from its offset during
the four cycles before the step, and the model now runs those cycles too, which gives 7.6 %.

Sagging dynamic node in the divider delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first edge time of div_b came out at 5.7 ns (divider run, tt). The node sags below 90 % of vdd at every
clk_pre edge while it is high, and each sag started an edge of its own. Each edge is now timed back from its
crossing of 10 % to the latest crossing of 90 % before it.

Operating point of the transistor run at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the final circuits the whole loop's operating point with preset high failed gmin and source stepping at the
slow corner, and ngspice's transient fallback had not finished after 20 CPU minutes (loop bench, slow, the CI run on
a clean clone, schematic), which would have passed the bench's time limit. The same deck with 500 Newton iterations
for the operating point and 200 for source stepping (itl1 and itl6) still reached the transient fallback, but it
finished in 32 CPU seconds. At the fast corner the same options made the fallback take over 5 CPU minutes,
against 45 s with the defaults (same deck by hand), so the loop bench's whole-loop decks carry them at the slow
corner alone. The case stays open in signoff/pending (loop-operating-point), because the operating point is still
found only through the fallback, whose time depends on the solver's path.

The operating point that the slow corner's fallback gives is not settled. In the CI run with the extra iterations the
transistor run at the slow corner started with the LO about 2 % off (two cycles counted 21 and the phase drifted by
7 degrees a cycle before the loop caught it), so loop_count and model_agreement (154 %) missed there, while the
settling run still locked (27.7 ppm, 0.13 degrees). The fallback ramps the sources and stops before the slow RC
nodes (the vref filter and the bias gate filters) settle. A true DC solution at the slow corner, for example by
node sets taken from the settling run's bias and reference nodes, is the next step; both rows stand in
signoff/pending until then.

Operating point from node sets of the loop's pieces
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole loop's operating point is now found without the transient fallback at every corner. The loop bench, the
operating bench and loop_full take it from three operating-point decks, each its own run:

- pll_core is the whole loop with a 10 kOhm resistor from clk_div to ground in place of the divider.
- pll_divider is the divider alone, with its clock held at the clk_osc level that pll_core gives.
- pll_op is the whole loop, with every node voltage of the two runs as a node set.

Only the divider's clock gates and clk_div join the two pieces, so the node sets lie within microvolts of the
answer, and Newton converges from them in 7 iterations at the three corners. At the slow corner at -40 C
(operating bench) pll_op needed gmin stepping, which still ends in a DC solution. The pieces may need gmin or source
stepping, and the divider alone needed the transient fallback at that crossing, which is harmless because it has no
slow nodes and pll_op corrects what it left. The release of preset runs for 4 ns from pll_op's node voltages with uic,
in a deck of its own, so every deck keeps one analysis. The itl1 and itl6 options of the slow corner were dropped.

The bench stops if pll_op needed source stepping or the transient fallback (op_method), or if more than 1 mV stands
across the vref filter, the gate filter of ib_osc and ib_trim, or the regulator's bias filter in the start state
(start_filter_mv). The loop bench also compares vref and the filtered gate line with the settling run's, whose bias
is on transistors and whose own operating point converges by gmin stepping (start_bias_offset_mv). Figures from the
loop bench (``signoff sim`` at each corner, schematic, transistor run), with the CI run before the change in the
last column:

========================================= ============== ============== ============== ================
Figure                                    slow           tt             fast           Before (slow)
========================================= ============== ============== ============== ================
pll_core, pll_divider                     gmin, gmin     gmin, gmin     gmin, source   -
pll_op, method and CPU s                  Newton, 0.7    Newton, 0.7    Newton, 0.6    fallback, 32
Operating-point decks, CPU s              4.4            3.5            8.9            32
start_filter_mv                           0.048          0.051          0.080          -
start_bias_offset_mv                      0.038          0.039          0.044          -
transistor_offset_ppm                     1194           32             -182           about 20000
count_errors                              0              0              0              2
model_error_pct                           9.7            4.5            14.0           154
========================================= ============== ============== ============== ================

With the LO 0.12 % off instead of 2 %, every cycle of the slow corner's transistor run counts 20. The 1194 ppm that
remain lie between the settling run's behavioural oscillator and the transistor loop at the locked vctrl, and the
model takes them from the run as its starting offset.

The operating bench kicks the tank by 0.2 V on both sides of its operating point, set with uic. At the slow corner
at -40 C the first clk_osc edge then came 8.3 ns after the first nanosecond, where it had come after 2.4 ns when
the kick was held through the operating point (operating bench, slow-cold crossing). The LO buffer's coupling
capacitors keep their operating-point charge, so the kick appears as an offset on in_a and in_b, which the
40 kOhm pass pairs remove over several nanoseconds. Until then the input stage's out_a stayed between 0.54 and
1.36 V and its squaring stage hardly switched, although the tank swung about 0.25 V differential. The bench now
runs for 12 ns. The loop bench's transistor run starts the tank at its settled swing, and every cycle of it counts
20 at the three corners.


Control logic
-------------

Lock together with cal_fail on a request
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cal_fail_range run, lock and cal_fail were both high for two cycles at every corner (logic bench,
model loop). A request for a channel whose search had failed changed the channel in use at once, which raised
cal_fail, while lock stayed up until the hop state two cycles later. lock now falls at the edge that takes any
request for another channel, so it always belongs to the channel that the status reports.

Lock from the old channel after a request
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After every one-channel hop, lock fell at edge C + 5 as documented, rose again at C + 6 for one reference cycle
and fell at C + 7 (pll_control in Icarus, tt, eight hops by the channel port, 8 rises). For that cycle lock was
high on the new channel word while the LO was still on the old channel. At edge C + 5 the request cleared lock
and set hop_pending, but the TRACK branch still read the old hop_pending, so the state stayed TRACK for one more
edge. The exact windows and the phase run still held the old channel's full counts, so ``locking`` was true again
at C + 6. The every_hop case had checked lock only after the release.

The edge that takes a request now clears the exact windows and the phase run with lock, so nothing of the old
channel can lock again. Every case of the logic bench now checks that lock stays low from that edge to the
release, and the bench prints the rises as ``hop_locks`` (row logic_hop_lock). Before the change the row read 149
and the 17 cases that hop failed, and after it both read 0 with the five listed misses unchanged.

Register writes lost after reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first manual run released with band 8 instead of the band written (logic bench, tt). The write came on the
first edge after rst_n rose, while the internal reset was still held by its synchroniser. The logic is unchanged
and the rule is written down: registers take writes from the third edge after rst_n rises, and the manual case
writes from there on.

Preset released on the rising edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

preset fell just after a rising edge of clk_ref, so the PFD, cleared until then, missed that reference edge. A
divider edge that lagged it by a few degrees came first, and the loop started with the pump down for almost a
whole period and slipped a cycle before it pulled in. The logic bench had passed with it, because its plant started
the closed loop on the falling edge after every release and measured the phase to the next reference edge.

The plant now reads the outputs just after each falling edge and looks at preset again just after the rising edge,
and a release there reruns the step from that instant. The case ``preset_release`` holds the divider 2 and 10
degrees behind the reference until the release. Against the old RTL it failed at all three band tables, with a
cycle that held no divider edge after 23 of 24 releases (logic bench, model loop). preset now passes through a
flip-flop on the falling edge of clk_ref, half a period from the compared edges, and the case passes with one
divider edge in every cycle from release to lock.

End band 8 % out locks instead of failing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The end_band_8pct case puts band 0 8 % below 1000 MHz, or band 15 8 % above 800 MHz, and expects cal_fail. It
failed in five of its six runs (logic bench of 66e85b6, model loop). The band counted 37 against 40 at the top
and 34 against 32 at the bottom, which ``FINE_RANGE_PER_64`` of 5 keeps, and the corner tables give band 0 12.9 to
15.4 % of range above vmid and band 15 13.0 to 18.0 % below it, so the loop locked 8 % out. Only the bottom run at
fast counted 35, which the search marks failed.

The parameter is left at the value that the tables give, because a lower one would also drop bands that the loop
can reach (the 6.3 % fast entry of fresh_table counts up to 3 over 40). The five runs are listed misses. The
second lock timeout, which the case was meant to reach, is covered by the pinned case.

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

First divider period in the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow corner the model bench stopped because the divider counted 19.0 instead of 18 (model bench, slow, the
CI run on a clean clone, schematic). Its divider-delay deck ran for 2.2 output periods and timed the last two
clk_div edges, which were the first two after power-up. With the swallow counter of its own, the first output
period can be one count long, since the counter starts from whatever state its dynamic nodes take. The deck now
runs for 3.2 output periods, so the last two edges bound a steady period.


Noise bench
-----------

Kicks bunched in phase
~~~~~~~~~~~~~~~~~~~~~~

The first ISF deck placed its kicks at shares of a period taken from the expected frequency (hand-run deck at tt,
band 4, 16 kicks on the tank pair). The real period was 1.4 ps longer, and over six cycles between kicks the
error added up, so the 16 kicks landed on only eight distinct phases. The bench now runs the unkicked deck first
and places every kick on a crossing of that run.

Step size of the ISF runs
~~~~~~~~~~~~~~~~~~~~~~~~~

The ISF runs take 50 steps a cycle rather than the 200 used for jitter, because at 200 steps the two runs of one
channel took about 200 CPU s. The same 16-kick deck (tt, band 4) was run both ways: the rms of the ISF was 0.02176
and 0.02195 rad/fC, and the first harmonic moved by 1.5 %. The kicked and unkicked runs share their integration
error, which cancels in the phase difference.

Held decks stuck in gmin stepping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A held deck with six copies of the oscillator, regulator and bias spent 15 s in gmin stepping, against 1.5 s for a
single copy. Seeding all six copies with the operating point of one copy at the first held point brought the
first deck to 4 s, but the deck of the next point, seeded from the first, did not converge in two minutes (held
decks at tt, 800 MHz). Each held point now has its own single-copy operating point deck, whose node voltages seed
the six copies, and every held deck converges in about 3.5 s.

Band search that skipped a band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow corner the first candidates were bands 1, 2, 4 and 5, and the search then only extended past the
highest and lowest codes measured, so 1000 MHz never had band 3 measured beside band 2 (noise bench, slow). The
search now asks, for each channel, for the code below the highest code still at or above the target.

Pump flicker counted at the gate's duty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first estimate scaled the pump's whole noise with both sides on by the share of the cycle that both conduct
(about 1 %), and the pump then set the LO noise below 30 kHz at -95 dBc/Hz (noise bench, slow). Noise that is
slow against the reference cycle is averaged by the gate, so it keeps the duty squared, and only the white floor
keeps the duty. With that split the pump's share of the jitter fell from 1.9 to 1.1 ps at slow and 800 MHz.

Divider counters
----------------

The divider is the TSPC 2/3 prescaler, a program counter of three ripple stages (P = 8) and a swallow counter of
its own. The swallow counter has three synchronous stages on clk_pre. It takes the swallow code while the program
counter holds 7, counts down once per prescaler cycle and stops at zero, and mc is high while the count is not
zero. Every output cycle therefore holds exactly S divisions by 3, and N = 16 + S. Codes 5 to 7 still fit in the
eight prescaler cycles and give N = 21 to 23. The count needs no reset, since the program counter passes through
7 once per output cycle from any state and the swallow count reaches zero before the next load.

========== ================ ======================================
Cell       Devices before   Devices with swallow counter, keepers
========== ================ ======================================
prescaler  26               36
counters   75               172
========== ================ ======================================

Operating point of the whole loop without rshunt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without rshunt the operating point of the whole loop at the fast corner failed gmin and source stepping and fell
back to ngspice's transient operating point, which had not finished after 90 s (operating bench, fast,
schematic, divider without keepers). The TSPC stages left nodes with no DC path. The loop with a dummy in place of
the divider converges at once by gmin stepping at the same corner, so the divider alone is at fault. Its clock
sits mid-rail at DC (clk_osc is 0.99 V at fast), because the LO buffer's input stages are self-biased, and every
TSPC stage is then half on.

We tried three keeper schemes:

- A private inverter and a weak feedback inverter on every dynamic node, twelve devices a stage. The divider
  alone converged at every corner, but the whole loop at fast still fell back to the transient operating
  point, and the divider simulated 2.7 times slower than before.
- Four devices a stage that hold the high x and the high y of the clock-high phase, through PMOS devices gated
  by y and by the output, and the output both ways from its inverse. The output's pull-down keeper runs through
  the stage's own y device, so it lets go as soon as y falls, and no keeper is gated by a node that changes
  after the clock edge, so none of them races the stage it holds. This is the design.
- The same four devices, plus a private inverter and a weak NMOS (0.42/1) for a low x and a low y. The
  operating point then converged by gmin stepping at every condition but fast, but the divider stopped at the
  slow corner at -40 C (no clk_div edge at 1 GHz, divider bench, slow-cold crossing), and with 4 or 8 um long
  NMOS devices it divided by 24 and 16 instead of 20 at 1.9 GHz there. It was dropped.

With the design's keepers the whole loop's operating point converges without rshunt in every run of the
operating bench, which sets clk_osc to 0 V as a node set that ngspice releases for the final solution
(schematic):

=========================== ================== ==========================
Condition                   Method             CPU s, whole bench
=========================== ================== ==========================
tt                          gmin stepping      26
slow                        gmin stepping      18
fast                        transient op       43
slow, -40 C                 source stepping    36
fast, 125 C, 1.71 V         source stepping    33
=========================== ================== ==========================

Without the node set the fast and hot crossing at 1.71 V was still in the transient operating point after 11
CPU minutes. A low x or low y in the high clock phase is held only by leakage, which is what leaves the cold
corners to source stepping or the transient operating point. Note that the transient operating point drops the
tank's .ic kick, so at fast the LO had not started 6 ns later.

Swallow count one high at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the keepers in place, the divider counted N + 1 for every code from 1 to 4 at 1.9 GHz at the slow corner,
while N = 16 and the tt corner were right (divider bench, slow, schematic). mc was retimed on the rising edge of
clk_pre, which left it one input period to reach the prescaler's decision, and the y keeper slows the falling
edge of mc. That edge missed the decision, so every output cycle held one division by 3 too many. mc is now
retimed on the falling edge of clk_pre, which follows the decision by one stage, and has two input periods to
reach the next one. The count and zero detect settle within the high half of clk_pre.

Swallow lost at 2.2 GHz at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the low keepers of the third scheme, the highest frequency at which N = 20 counted at the slow corner fell
from 2.5 to 1.9 GHz (divider bench, slow, schematic), and at 2.2 GHz one swallow was lost in every output cycle
(the bench's deck with N = 20 alone at 2.2 GHz, slow, schematic). The count, the zero detect and the first stage
of the mc retiming must settle within the high half of clk_pre, one input period. clk_mc now comes through three
inverters, about 150 ps at the slow corner, which moves that much slack from the decision side, where mc has two
input periods. N = 20 then counted at 2.2 GHz at the slow corner, and the delay was kept when the low keepers
were dropped.

LO rise time read across two edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow corner at -40 C the divider bench stopped with an LO rise time of -933 ps (divider bench, slow-cold
crossing, schematic). The timing window opened inside a rising edge, so the first 80 % crossing came before the
first 20 % crossing. The bench now takes the next 80 % crossing when the first one comes too early.

Reference spur
--------------

The spur bench runs the reference buffer, detector, pump, filter, window comparator and bias on transistors in
lock at N = 20, with the PLL's wire loads. The reference comes from a 50 Ohm source with 200 ps edges. The
oscillator and divider are the behavioural ``vco_divider``, given the band nearest 1 GHz as the bench measures it
at the corner with the regulator in place (vmid and 50 mV either side), so the gain is that of the corner and of
the mismatch sample. The pump has no trim. A first run of 30 reference cycles at 50 steps a cycle finds the static
phase offset, and the measured run of 30 cycles at 200 steps a cycle starts on it. The spur is taken from the
first ten harmonics of vctrl over the last 10 cycles, after a straight line is removed, as the narrowband FM
sideband 20 log10(Kvco V_k / (2 k fref)). The worst of them is ``spur_dbc``, and in every run it is the first.

All figures below are from the schematic with estimated wire loads (``make spur-runs``). The phase offset is the
mean time from the reference edge to the divider edge at the detector inputs, so a negative offset means the
divider leads.

.. list-table::
   :header-rows: 1

   * - Run
     - Band
     - Kvco (MHz/V)
     - Ripple at fref (uV)
     - Spur (dBc)
     - Phase offset (ps)
     - CPU (s)
   * - tt
     - 6
     - 427
     - 39
     - -75.6
     - -33.6
     - 89
   * - tt, sample 1
     - 5
     - 462
     - 57
     - -71.6
     - -48.2
     - 70
   * - tt, sample 2
     - 5
     - 446
     - 37
     - -75.7
     - -24.3
     - 68
   * - tt, sample 3
     - 4
     - 459
     - 51
     - -72.5
     - -36.1
     - 52
   * - tt, sample 4
     - 6
     - 446
     - 37
     - -75.5
     - -24.0
     - 113
   * - tt, sample 5
     - 5
     - 436
     - 40
     - -75.1
     - -12.0
     - 78
   * - slow
     - 3
     - 343
     - 48
     - -75.6
     - -41.2
     - 83
   * - fast
     - 10
     - 520
     - 80
     - -67.6
     - -35.6
     - 139
   * - slow at -40 C
     - 3
     - 585
     - 289
     - -55.4
     - -49.2
     - 77
   * - fast at 125 C and 1.71 V
     - 10
     - 304
     - 50
     - -76.4
     - -41.3
     - 151

The ripple is a glitch of a few millivolts and about 150 ps at every reset, so its harmonics fall off slowly (80,
80 and 79 uV at fref, 2 fref and 3 fref at the fast corner). The static offset of 34 to 41 ps at the three corners
means a net up charge of 3 to 4 fC a cycle that the divider's lead nulls. The pump's DC mismatch (1.4 to 2.5 %
over a reset of 165 to 248 ps, pump bench) accounts for at most 0.3 to 0.5 fC of it, so most of it comes with the
switching edges, which the bench does not separate. CPU time is ngspice's analysis time and includes the band
measurement, which takes one run for each pair of bands tried. Sample 3 needed one pair, slow, the slow-cold
crossing and samples 1, 2 and 5 two, tt and sample 4 three, and the fast corner and the fast-hot crossing four.
Every run stays within 3 CPU minutes. The table was rerun with the fixed preset buffer, after the band bank had
changed, so the band differs from the first runs at every corner.

Square-model oscillator stopped the run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the XSPICE square model in ``vco_divider``, the closed loop stopped with Timestep too small at the model's
own edges, between 90 and 720 ns into the run (spur bench, tt and every mismatch sample, 100 ps steps). A reference
built from an expression without breakpoints only moved the failure later. The shared model now integrates the
phase with B-sources and runs clean. Against a run at 20 ps steps it gives the spur within 0.4 dB and the phase
offset within 2 ps at the fast corner (-61.1 against -60.7 dBc, -36.4 against -34.8 ps), without trtol=1.

Spur read before the loop had settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench forced C1 to the lock voltage and started the divider on the reference. At the slow corner it
read -70.8 dBc after 45 cycles, while a run of 150 cycles settled at -68.2 dBc (spur bench, slow, schematic). At
125 C the filter's leakage holds C1 0.34 mV above the mean of vctrl in lock, so about 50 nA flows in R, and the
phase offset that balances it and the pump's charge builds up through the slow pole-zero tail of the loop.
Until it has, the net charge of every cycle reads as ripple at fref. C1 is now left to the operating point, which
puts it where the leakage balances the current in R, and a short run at 50 steps a cycle finds the phase offset
that the measured run then starts on. The slow figure then holds within 0.1 dB from the fifth to the last cycle
of the measured run.

Preset buffer leakage when fast and hot at low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the fast-hot crossing (ff, 125 C, 1.71 V) the filter's preset buffer leaked 1.57 uA into C1 through its
low-threshold PMOS output device XMPo, which was off with zero Vgs (operating point of the filter, pump and bias,
vctrl at 0.76 V). The pump leaks 0.2 nA. In lock the divider had to lead by 322 ps (5.8 degrees) to return that
charge, phase_ok was low in every cycle, and the spur rose to -38.1 dBc with 4.2 mV of ripple (spur bench at that
crossing, schematic). The logic could never have declared lock there, because phase_ok opens at about 150 ps.

The first two trials put a standard-threshold PMOS header of 40/0.35, gated by presetb, in a copy of the filter:

- A header between vdd and the source of XMPo alone cut the leakage into C1 to 0.5 nA (same operating point) and
  gave -77.8 dBc with a phase offset of -37 ps at the crossing, in a run with an earlier phase-node oscillator
  model. But XMPo then no longer mirrors XM3, and at the slow corner the preset from 0.45 V stopped 39 mV short
  of vmid (pump bench, slow).
- One header shared by the sources of XM3, XM4, XM5 and XMPo kept the preset working, at 104.6 ns against
  100.6 ns without it (pump bench, slow), but cut the leakage only to 187 nA. XMPa and XMPc hold the gates and
  drains of XM3 and XM4 at vdd, so both feed the shared node in reverse (123 nA each) around the header.

The later trials were run on the filter alone with the bias block. The leakage is the current that holds vctrl
at 0.45 to 1.25 V with preset low (DC sweep, ff, 125 C, 1.71 V), and the preset time is the pump bench's preset
deck at the slow corner run by hand on each version. Each row keeps the changes of the rows above it, and the last row is the filter as it stands.

.. list-table::
   :header-rows: 1

   * - Change
     - Leakage (nA)
     - Preset (ns)
     - Offset at slow (mV)
   * - Headers 8/0.15 and 40/0.15 on XM3 and XMPo
     - 115
     - 109.4
     - 3.0
   * - Headers at L = 0.25 on XM3, on XM4 with XM5, and on XMPo, sized 1 : 2 : 5
     - 0.61
     - 103.8
     - 1.2
   * - XMPa and XMPc removed, tail switch XMNt added
     - 0.80
     - 92.6
     - 1.2
   * - Tail source 80/0.5 from an 8/0.5 reference
     - 0.80
     - 81.6
     - 0.2
   * - XM6 and XMNo doubled
     - 0.64
     - 75.6
     - 0.9

A standard PMOS of L = 0.15 leaks 24 nA/um at that crossing with 1 V across it, and the low-threshold loads of
L = 0.5 leak 41 nA/um, while a standard PMOS of L = 0.25 leaks 4 pA/um (device sweep, same crossing). The 0.15
headers therefore still passed 115 nA, and the lower pa of the headed side gave XM1 less Vds than XM2, which is
the 3.0 mV offset. Headers on all four PMOS sources, scaled with the currents they carry, give equal drops at
balance, so the five-times mirrors and the offset are as before.

The pull-ups XMPa and XMPc had to go, because any pull-up from vdd on pa or pb feeds a header node in reverse
through the diode loads, which was the flaw of the shared header. With preset low the tail switch XMNt now holds
the tail at ground, and the input pair, whose gates still see vmid and C1, pulls pa and pb down. XMPo then
conducts, but only the leakage of its header XMHo, and XMNc still holds XMNo off. What reaches C1 is XMHo's
channel leakage and the junctions of the vddo node, against the channel leakage of XMNo in the other direction.
Over 0.45 to 1.25 V at the fast-hot crossing XMNo takes 0.74 to 0.86 nA from C1 and XMPo brings 0.31 to 0.47 nA,
and the preset switches XMPs and XMNs, with 0.8 V or more of reverse Vgs, leak less than 1 fA. At 1.89 V and 125 C
the net leakage is the same within 10 %.
The same change sped up the preset (next entries). The last change is there for the offset, which the larger
tail had raised to +4.3 mV at the fast-hot crossing, close to the bench's 5 mV window.

With preset low the filter now draws 0.22 uA from vdd at the fast-hot crossing, all of it in the bias switch XMPb
and XMNbo, against 2.2 uA before. At preset release vctrl moves by -1.3 mV at slow and -1.1 mV at the fast-hot
crossing in the next 100 ns, against +2.1 and +6.0 mV before (the pump bench's preset deck with a 150 ns preset,
run by hand). The pump bench now prints the leakage as ``filter_leak_na``, the worst magnitude over the control
range.

The fixed filter in the bench runs (schematic, ``make pump-slow pump-crossings`` and ``make spur-runs`` into
``doc/runs``, the tt pump run by hand) gives the figures below. The figures before the fix come from the same
benches on the same tree with the old filter.

.. list-table::
   :header-rows: 1

   * - Run
     - Preset (ns)
     - Leakage (nA)
     - Spur (dBc)
     - Phase offset (ps)
   * - tt
     - 51.3
     - 0.005
     - -75.6
     - -33.6
   * - slow
     - 75.6 (100.6 before)
     - 0.44
     - -75.6
     - -41.2
   * - slow at -40 C
     - 77.4 (100.5 before)
     - 0.005
     - -55.4
     - -49.2
   * - fast at 125 C and 1.71 V
     - 52.6 (65.8 before)
     - 0.64 (1875 before)
     - -76.4 (-37.9 before)
     - -41.3 (-320.1 before)

The phase offset at the fast-hot crossing is now that of the other corners, well inside phase_ok's window. A
pump bench run takes about 84 CPU s and a spur run 77 to 151 CPU s.

Kick on vmid at preset turn-on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the buffer off, its tail floated at 0.68 V at the slow corner. When XMT turned on, the tail fell to 0.05 V
within 5 ns and pulled vmid down by 0.23 V through the gate capacitance of XM1, and the bias block's divider
brought vmid back over about 60 ns (pump bench's preset deck, slow, by hand). The buffer follows vmid, so the
preset from 0.45 V could not finish before vmid had. The bench has two filters on vmid, so the PLL sees half of
the kick. With the tail switch the tail starts from ground, rises while XMT is still off and falls back as XMT
turns on, so most of the charge it puts on vmid is taken back. vmid now peaks 0.43 V high for a few ns and is
back within 10 mV by 40 ns, and the preset at slow went from 103.8 to 92.6 ns.

Tail source in triode at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the input pair at vmid the tail sits near 0.15 V at the slow corner. XMT (40/1 from a 4/1 reference) had a
Vdsat of 0.25 V there, so it carried 194 uA instead of 400 uA and the buffer's gm fell with it (operating point
with preset high, slow). XMT is now 80/0.5 from an 8/0.5 reference, at half the current density, with a Vdsat of
0.14 V. It carries 226 uA, still short of 400 uA because its Vds is 0.15 V against the 0.70 V of its reference,
and the preset at slow went from 92.6 to 81.6 ns. The output stage then rests at 0.56 mA and peaks near 1.1 mA.

The larger tail raised the buffer's systematic offset to +4.3 mV at the fast-hot crossing. nc sat up to 0.15 V
above C1, so XM6 and XMNo did not share a Vds. XM6 and XMNo are now 8/0.5 and 40/0.5, which brings nc within
50 mV of C1 at slow and the offset to between -0.1 and +1.6 mV at the corners and crossings (operating point
with preset high). The preset at slow is 75.6 ns.

Preset buffer offset under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump bench has no mismatch samples, so the preset's random offset was taken from the operating point of the
filter and bias with preset high, over 20 mismatch samples at the slow corner (seeds 2 to 21, by hand). The
offset has a spread of 3.4 mV (one sigma) around +1.0 mV, and the old buffer had the same spread around -1.0 mV.
About one sample in ten ends more than 5 mV from vmid, where the pump bench's window never closes, and samples
with 4 to 5 mV of offset take 109 to 132 ns at slow (pump bench's preset deck, seeds 2 to 4). Loads, copies and output devices at twice the width and length
(XM3 to XM6 16/1, XMPo and XMNo 80/1) cut the spread to 2.9 mV and the offset at every corner to within 0.4 mV,
with the preset at 78.7 ns at slow, but doubled the leakage to 1.2 nA and still leave samples outside 5 mV. The
input pair, which dominates what is left, adds to the kick on vmid when it grows (101.6 ns at slow with XM1 and
XM2 doubled as well). The sizes are therefore unchanged. 5 mV of vctrl is 0.2 % of the LO frequency, far inside
the band's own residual, so the limit is the bench's window rather than the loop.

Crossings
---------

Preset too slow at the slow corner when cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter's preset took 100.5 ns to settle within 5 mV at the slow corner at -40 C (pump bench, slow-cold
crossing, schematic), against the 100 ns of the five preset cycles of a hop. The cold bias diode of the preset
buffer leaves less voltage across its resistor. Shortening the resistor from 30 to 27 um raised the buffer's tail
by about 10 %, and the same run then settled in 97.9 ns. That change was later replaced by the headed preset buffer
with its wider tail source (Reference spur), which settles in 77.4 ns at the same crossing with the 30 um
resistor.

Oscillator phase noise
----------------------

The first noise bench run gave 29.3 ps of integrated jitter at slow and 800 MHz, against 9 ps. With the
low-frequency terms removed the tank's own noise near the carrier gave 9.2 ps, so both the slow noise on the OTA
tail currents and the white noise of the tank had to fall. Every figure below is an estimate from the noise bench
on the schematic at the slow corner, and the device shares are those of the free-running L at 1 MHz from the same
run.

First attempt, filtered fixed share of the tails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The OTA tails were split in two. The steered share (XPvm in tune) keeps its own diode (XMtd) and tail devices, so
the loop sees the same fast tune path. The fixed share (XPbase, 70 uA) now has its own diode (XMfd) and reaches
its tails through 33 kOhm and about 14 pF, a pole near 0.4 MHz. The trim DAC copies the filtered gate, so icanc
no longer follows vctrl.

The run gave 23.5 ps (oscillator 22.5, bias 6.2, regulator 2.7 ps). The filter resistor itself was now the
loudest device (25 %), followed by the steered diode (14 %) and the common-mode divider of cmref (7 %), whose noise
the tail replicas pass to the diodes. The osc bench held every row (slow, 432 to 1459 MHz, overlap 77 %), but the
least amplitude fell from 342 to 312 mV at the top of band 15 because icanc no longer rises with the tail current.

Second attempt, larger capacitors and longer mirrors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter became 10 kOhm with about 60 pF of MOS capacitance, since above the pole its resistor's noise falls as
sqrt(R) over RC. The core and common-mode loop tails got the same kind of filter (15 kOhm, 30 pF on qgate), cmref
got 20 pF, and the tail mirrors and the trim DAC moved to L = 1 at the same W/L.

The run gave 22.3 ps, worst at 1000 MHz, and two faults showed:

- The regulator's share rose from 2.7 to 10.7 ps. With a capacitor on cmref the tank's common mode no longer
  follows vreg above about 350 kHz, so vreg noise moved the load headroom instead. The capacitor was removed and
  the divider was made ten times lower in resistance (3.5 k over 6.5 k, about 0.14 mA), which cuts its noise by 10
  dB and keeps it tracking vreg.
- The L = 1 tails changed the large-signal behaviour of the OTAs. Kvco at 1 GHz rose from 394 to 595 MHz/V (61
  %/V, outside the 33 to 54 %/V of the corners) and the top of band 0 fell to 1271 MHz (osc bench, slow). The
  tails went back to L = 0.5.

Third attempt, twice the tank power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The white part can only fall with more signal power, so the oscillator was doubled at the same frequency: every
OTA, load, cancellation and core device, the common-mode loops, the band bank's MIMs and switches, the tune path
(8.75 kOhm of degeneration, 140 uA fixed share) and the tail mirrors. The dummy branch in tune has 48 copies of a
half-size copy of the steered current, which brings the change of vreg current over the control range to 13 uA.

The run gave 16.0 ps at 800 MHz and 13.6 ps at 1000 MHz, with 10.9 mW from vreg. The white part alone now gives
6.5 ps, so what is left is slow noise, spread over many devices. The steered diode carried 21 %, the filter
resistor 12 %, the fixed tails 10 %, and the trim DAC, the tune mirror XPv and XPvm, the icanc diode and the core
tail 2 to 3 % each.

Fourth attempt
~~~~~~~~~~~~~~

The steered diode and its tails moved to 6u/0.75 (the steered tails are an eighth of the tail width, so the tail
node hardly changes), which takes about half of that diode's flicker off and leaves the itune pole near 40 MHz.
The filter of the fixed share became 5 kOhm with about 120 pF, at the same time constant.

The run gave 14.9 ps at 800 MHz and 14.1 ps at 1000 MHz (oscillator 14.4, bias 2.8, regulator 2.2 ps). The
loudest devices are still the steered diode (16 %), the fixed tails (12 %) and the filter resistor (7 %), with the
fixed diode, the trim DAC, the icanc diode and the tune mirror at 3 to 4 % each.

Kvco spread after the split
~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the third attempt the osc bench at the fast corner gave 627 MHz/V at 993 MHz (band 10), 63 %/V of the
frequency, against 51.7 %/V before. Since the first attempt icanc no longer rose with vctrl, so the cancellation
weakened towards the top of the control range, the amplitude fell there and the frequency rose with it. At slow the
same change was smaller (33.5 to 37.5 %/V). The wider spread would move the loop bandwidth at fast beyond its
limit. Each trim DAC unit now has a second device on the steered gate, so a unit copies (ifix + itune) / 48 and
icanc follows vctrl as it did before the split.

Where the row stands
~~~~~~~~~~~~~~~~~~~~

With the trim DAC change and the LO buffer and bias changes against supply ripple in place, the noise bench
gives 15.7 ps at slow and 800 MHz, 14.5 ps at 1000 MHz, and 13.5 ps at tt. The row stays open at 15.7 ps after four
recorded attempts. The best single run was the fourth attempt at 14.9 ps, before icanc followed vctrl again. The
white part alone gives 6.8 ps, so the remaining work is on the slow noise of the tail, cancellation, tune and trim
mirrors (Phase noise and jitter, section Cause).

The filters hold the tail currents with time constants of about 0.6 us, which settle before vreg_ok (1.9 to 3.6
us after enable at the three corners). The model's cold start does not contain them, and the osc and noise benches
start from the operating point, so no run yet shows the start-up with them.

The bands moved by about 4 % with the fixed loads (LO buffer, peak detector, wiring) now a smaller share of the
tank. With tables from this design at the slow corner (osc bench at -40 and 125 C) model/band_drift.py gives a
margin of 0.63 % on the worst side (below vmid when hot), against 3.24 % before, because the drift of a band from
-40 to 125 C rose from 1.2 to 2.7 %. The budget still closes, but below the 2 % that the unit test holds, and the
cause of the larger drift is not known yet.

The oscillator rows after the change (osc bench, schematic):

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
     - 503
     - 455
     - 597
     - 504, 443, 615
   * - Highest frequency, all bands (MHz)
     - at least 1000
     - 1653
     - 1469
     - 1999
     - 1606, 1374, 1993
   * - Least overlap of adjacent bands (%)
     - at least 10
     - 78.0
     - 72.4
     - 80.6
     - 77.4, 69.3, 78.9
   * - Least amplitude, ends of fine range (mV)
     -
     - 352
     - 344
     - 343
     - 335, 337, 312
   * - Kvco/f near 1 GHz (%/V)
     -
     - 49.8
     - 43.0
     - 53.6
     - 43.0, 33.5, 51.7
   * - Current from vreg at vmid, band 8 (mA)
     -
     - 6.25
     - 6.33
     - 6.43
     - 3.20, 3.26, 3.28
   * - Change of vreg current over the control range, band 8 (uA)
     -
     - -83
     - 112
     - -148
     - 20, 74, -0.2

The model bench then gives these loop figures (model, with block figures from the schematic):

============================== ============== ============== ===================
Figure                         slow           fast           Before (slow, fast)
============================== ============== ============== ===================
Bandwidth (MHz), 1.2 to 2.8    1.24 to 1.63   2.57 to 2.74   1.53 to 1.65, 2.43 to 2.63
Phase margin (deg)             63.7           63.0           64.1, 63.0
Tune pole (ns)                 3.3            1.9            3.4, 2.0
Cold start (us)                14.4           11.6           13.5, 10.8
============================== ============== ============== ===================

Both ends of the bandwidth row now sit within 4 % of their limits. At slow the lowest Kvco (254 MHz/V, 800 MHz)
sets it, at fast the highest (537 MHz/V).
Outcome
~~~~~~~

The attempts were made on a trial copy of the oscillator and were not taken into the design. The best of them
(15.7 ps at slow and 800 MHz) still misses 9 ps by a factor of 1.7, and it cost margin elsewhere: the bandwidth
sat within 4 % of both of its limits, the temperature budget at the slow corner fell from 3.2 to 0.6 %, the change
of the vreg current over the control range rose to 112 uA at slow and -148 uA at fast, and the 0.6 us settling of
the new filters was not in the model's cold start. The jitter row stays open with the figure of the CI run. What
is left is the slow noise of the tail, trim and tune mirrors, spread with no device above about 12 %. Longer tail
mirrors kept off the tail node (behind a cascode, because L = 1 tails moved Kvco by half) are the next step, and
they would need less of the doubled tank power.

ISF steps off on an LC tank
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench's steps, run in ngspice on an ideal LC tank at 1 GHz with a noisy resistor and a noiseless cubic
negative conductance (tests/test_noise_known.py), gave an ISF 0.14 below the cosine at the kick that lands on a
rising crossing, single kicks 0.02 to 0.03 off elsewhere, and a fitted rms 3 % low. Three causes showed:

- The settled phase before a kick took in the crossing that the kick itself overlaps, which it has already
  moved. Crossings within a quarter period before a kick are now left out.
- A kick of 2 fC is about 5 % of the tank's q_max, so its step carries a second-order part of up to 2.5 % of the
  largest step. The kicks' breakpoints also bring an integration error at 50 steps a cycle, which a smaller kick
  only makes larger against the step. Two kicked runs now carry the same kicks of opposite sign, and each step
  is taken from one against the other, which cancels both.
- With the opposite kicks a kick just after a crossing could take the tank back below zero, and the extra
  crossing paired the two runs wrongly in the gyrator's test. A rising crossing now counts only once the tank has
  been below zero by a quarter of its peak.

The tank's worst kick is now 0.008 off and its L is 0.03 dB below the answer. The noise bench at slow moved from
29.7 to 30.0 ps at 800 MHz (commit d52c8a3 against 1be1cf4, extracted core).

Oscillator core layout
----------------------

The core is drawn by layout/osc_core.tcl from the kit's Magic device generators (8242 um^2, 66.6 by 123.75 um).
The core pair sits on the axis, with OTA1 (tank B) stacked above it and OTA2 (tank A) below in mirror order, and
the load rows and their n-wells close both ends. Every matched pair is ABBA about the centre line with shorted
dummies at the row ends, and its tail or mirror shares the row on a common source lane. The four tank trunks run on
the axis in metal 3, each pair's two wires at least 1.2 um apart. DRC (the kit's KLayout deck and Magic's full
rules) and LVS (39 devices and 9 ports) pass in ``signoff run signoff/osc_core.toml``.

Kit generators
~~~~~~~~~~~~~~

Three behaviours of the generators broke the first drawings:

- A transistor drawn with one gate contact is placed off its gate centre by half the contact's overhang, so the
  script shifts those fingers back.
- A guard ring with full metal cuts contacts too close together at its corners where two rings meet, so the ring
  metal stops 0.4 um short of each corner.
- Fingers placed as overlapping instances cut their shared contacts twice, so the cell is flattened before the GDS
  is written.

The sense and reference resistors are drawn as segments in series (two of 9.5 um for each 19 um sense resistor,
4 of 8.5 um for Rr1 and 8 of 8 um for Rr2). Each extra segment adds one end resistance of the kit's model, about
590 ohm, so the sense resistors read 2.7 % high, Rr1 4.6 % and Rr2 5.7 %, and cmref moves by about 0.3 %. The tank
drains first kept full-height metal 1 beside the source strips and carried 53.5 fF on ap, and with metal 1 only
where a drain meets its lane ap carries 41.2 fF (wiring of ap, an, bp and bn 41, 41, 38 and 36 fF, most of it to
vreg and vss and between the two nodes of a pair).

Extracted netlist and run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's extraction as signoff makes it gives one device for every finger drawn, 303 against the schematic's 39,
and the model bench's runs at slow took 1.6 to 3.4 times longer with it (model_tuning_b3 63.5 s of analysis against 18.8 s,
``signoff sim``), which would have taken CI well past its aim. The project extracts the core itself
(layout/extract.tcl, capacitance only, as signoff does) and lets ``ext2spice merge conservative`` join parallel
fingers of one size into one device with M, 67 devices in all, which signoff checks against the schematic and
Magic's own capacitance. The runs then take about as long as on the schematic. Inner nets of the schematic are
labelled in the layout, because the loop bench's start state sets every node by name, and without the labels the
extracted core's inner nodes started at 0 V. The pre-run then found no divider edge within its 26 ns (the first
edge came at 59 ns at slow).

What the extraction moved
~~~~~~~~~~~~~~~~~~~~~~~~~

At slow the top of band 0 fell from 1366 to 1304 MHz (core bench against osc bench, against 1000 MHz) and Kvco of
band 8 at vmid from 271 to 259 MHz/V. The search then picks a band one code higher for most channels, where Kvco
at the channel is within 2 % of the schematic's (291 to 333 MHz/V against 295 to 338), and the model bench at slow
gives 1.52 to 1.65 MHz of bandwidth against 1.54 to 1.67, with the phase margin unchanged at 64.9 degrees
(``signoff sim``, extracted core and model). The loop is therefore not re-sized. The loop bench at slow locks to
8.3 ppm with a model error of 8.1 % and 8.30 mW.

Redraw for the split tails
~~~~~~~~~~~~~~~~~~~~~~~~~~

The netlist of daae01c (fixed and steered tail shares, twice the tank, cmref as a port) is drawn with the same
method. The tank devices have fingers twice as wide (loads 10 um, core pair 8 um, cross pairs 4 um, input pairs two
ABBA units of 7.5 um), so their lanes keep the old length and only the rows grow taller. Each input row holds 37 tail
fingers a side on the input pair's tail lane, 30 on fixgate with the 7 on itune spread evenly among them. Only 10 um
fingers split 600 and 140 um evenly over the two sides, so the input rows set the core's width of 108 um between the
ring centres.

Beyond the tails a channel holds the trunks of ifix, freplica, sreplica, itune and fixgate, strapped across the core
row on metal 4. Each quarter of the stack then holds two steered diode fingers and one fixed diode finger, and the
replicas sit at the left ends of the input rows (XMfr in OTA1's, XMsr in OTA2's). The tails' gate bars reach the
channel from the inside and the diodes' bars from the outside, on the same lanes, so the trunks are ordered to keep
them apart. The steered diode is drawn as eight fingers of 8.75 um, two a quarter, against the schematic's seven of
10 um. LVS adds parallel widths, so the two match, and the extracted netlist carries w=8.75 M=8.

Two failures came up on the way:

- The first build stopped with "row input_tail2 is wider than the rings". The rings were widened from 106 to 108 um.
- The first LVS (``signoff run signoff/osc_core.toml --only drc,lvs`` on the working copy) found XMqn at 60 um
  against 80 and XMqt at 500 um against 480. The core mirror's column list was one entry longer than its fingers, so
  its mirror image on the right started one column off and turned a qbias finger into a qtail finger. The list now
  has one column more than fingers, as in every other row.

``signoff run signoff/osc_core.toml`` at 0288606 ends in SIGNOFF PASS: DRC, LVS (43 devices, 12 ports), PEX, the
layout fault and core_range_high at 1432 MHz at slow (1630.7 at tt, 1948.5 at fast), on the extracted core. The
core is 118.8 by 133.75 um (15890 um^2) with 1767 fF of wiring against 911, and ap, an, bp and bn carry 58.9, 58.0,
53.1 and 51.7 fF against 41, 41, 38 and 36. The largest share on each tank node is to vreg (15.7 fF on ap and on bp).

CI time with the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of b925abb took 27.2 minutes: 0.9 for the installs and unit tests, 1.6 for the core's
configuration, 18.4 for the benches and 6.1 for the faults, against 20.4 minutes for a56c0e5. Alone, an osc band
run with the merged extraction takes 11 % longer than with the schematic core (band 8 at tt, 18.6 s against
16.8 s), but in that CI run each band took about twice its time in the run of a56c0e5 (31.8 s against 16.7 s for
band 8 at tt), and every bench's CPU rose by 15 to 90 %. Eight such runs side by side on this machine, with two other
jobs running, took 1.7 to 2 times the CPU of one alone in a separate test, so most of the rise is the machine's load and not the extraction,
and it varies from run to run. The core's configuration now runs beside the PLL's (``make signoff``).

The clean-clone run of 5310d2c, with the core's configuration beside the PLL's, took 31.0 minutes (1.3 for the
installs, tests and layout, 23.2 for the benches and 6.6 for the faults), with the same figures as the run of
b925abb. Another job of two threads held one to two cores for its first 10 minutes. The osc, model and noise benches
took about twice the CPU of the run of a56c0e5 and the core bench 367 s against 80 s alone, so the benches phase is
bound by CPU, and running the two configurations side by side gains nothing there. The way down is less CPU: the
osc bench's five levels for each of 16 bands, the model bench's ripple run and tuning curves, and the noise bench's
kicks are the largest shares. CI time stays open in signoff/pending.

The CI run that landed with 5310d2c took 32.9 minutes on the CI machine. On the next machine the same benches ran
two to three times faster alone, and the speed of one machine drifted by about 1.5 times within an hour (the model
bench's Python steps took 11.3 and then 18.3 CPU s at tt with nothing else running), so CPU seconds from runs made at
different times cannot be compared. Side-by-side runs of the same deck can. Matrix loading takes 70 % of an osc band
run (1234 equations, 5041 time points, band 8 at tt), and the factoring most of the rest. With ngspice's KLU solver in
place of Sparse 1.3 the same decks ran side by side with their Sparse copies 21 % faster for the transistor loop
run, 14 % for an osc band, 11 % for an ISF kicked run and 3 to 6 % for the settling, ripple and spur runs. Every
transient deck of the CI benches now sets KLU, except the operating-point and .noise decks, which keep Sparse
(KLU breaks .noise). The osc, model and noise figures at tt stayed the same to the printed digit, the spur figures
within 0.03 dB and the divider's count errors below 1e-5 of a period. The loop bench's figures moved by numerical
noise only (``signoff sim`` at tt: lock 0.51 against 0.57 ppm, model error 8.5 against 7.9 %, power 9.170 mW both).

The clean-clone CI run of 5e05762, with KLU and the new flow bench, took 14.4 minutes on the next machine with
nothing else running (0.8 for the installs and unit tests, 10.4 for the benches and 3.2 for the faults) and 97.5 CPU
minutes in all, so CI time is met there. The figures of the osc, model, noise, spur and core benches were those of
the run of b925abb to the printed digit, and the loop bench's lock and model-error figures moved within the noise
above.

CI wall time
------------

Benches in the order of the rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run that landed with the two-run loop took 37 minutes, and a clean-clone run of the same commit took 44
minutes on a machine that ran other simulations during its faults phase. signoff starts the bench corners in the
order of the rows of the limits, eight at a time, so the loop bench, the longest chain of runs (about 15 minutes a
corner at fast, with the band search, tuning curve, settling run and transistor run one after another), started
only after the osc, model, noise and spur corners, nine minutes into the run. Its last corner then ran almost alone
for six minutes. The faults phase runs a fault's corners two at a time, and the model bench at fast took eight
minutes serially, so the half_c1 fault alone took about 15 minutes.

The benches now run their independent decks side by side (``tokla::parallel`` in benches/lib.tcl, at most three
ngspice runs of a bench at a time, four in the model bench, one thread each). The osc bench runs its 16 bands, the
model bench its two band searches with the block measurements, then the tuning curves with the ripple run, the
noise bench its ISF and held decks, and the divider bench its counted runs side by side. The figures of the model
bench (tt and fast), osc (tt), noise (tt and slow) and divider (tt and fast) are identical to the CI run's to the
last printed digit, and the decks are the same.

Running every bench's decks side by side at once made it worse at first. In the first clean-clone run with it the
eight first bench corners kept about twenty simulations on the eight cores, each ran slower than alone, and the
loop bench started 11 minutes in instead of 9, so the run took 38 minutes again (26 minutes of benches and 10.5 of
faults). A bench now adds a run beyond its first only while the machine has fewer ngspice processes than cores
(counted with pgrep, never fewer than the bench's own), which leaves the early benches nearly serial when the
machine is full and lets them spread once it is not, as in the faults phase. The first version counted only the
processes that pgrep saw, so a run just let in, still named nice and not yet ngspice, was missed and two runs
started where one should, which a unit test on a one-core setting caught in a CI run; the count now takes the
bench's admitted runs as its floor. In the next run the loop bench itself was held to one run at a time on the full
machine and lost about 2.5 minutes, so the loop bench, at the head of the critical chain, no longer yields.

The loop bench's chain became shorter. Its band search and the seven levels of its tuning curve are counted as the
model bench counts a band (16 ns start-up, four cycles, each level in its own run side by side), which took the
block runs at fast from 275 to 149 CPU s. The divider and filter runs go beside the tuning curve. The whole loop's
operating point and the transistor run's pre-run go beside the settling run, the pre-run started from the tuning
curve's vctrl at the channel, which the settling run then matches to 0.004 mV at tt (figure
pre_vctrl_offset_mv). The transistor run has 12 cycles instead of 16, with the step at the fifth, so seven cycles
after the step are compared with the model. Every other bench runs its simulations at a lower priority (nice 10),
so the loop bench's chain keeps its cores once it starts. The model bench computes the hops of its five channels
in forked workers (12 s instead of 40 s at fast, identical figures). The divider's speed sweep above 1.9 GHz moved
to a design bench (divider_speed), since no row reads it, and the divider's five codes are counted in two runs.

With the tuning curve counted level by level, the behavioural oscillator lies closer to the transistor loop at the
locked vctrl (522 ppm at slow against 1194 ppm with the stepped curve), but the model's response to the step parts
from the transistors' a little faster at slow: 15.4 % with 14 cycles and 17.2 % with 11 cycles and three cycles
before the step, against 9.7 % with the stepped curve and 16 cycles (loop bench, ``signoff sim``, schematic and
model). The measured phase returns faster than the model's in the last cycles, which a model loop gain a few
percent low or an initial offset taken from too few cycles would give. Four cycles before the step are kept for the
offset. The row holds at every corner, with less margin at slow than before.

The clean-clone run of 7259833 took 31.8 minutes: 0.9 for the installs and unit tests, 19.4 for the benches (the
loop bench started 7.5 minutes in and ended the phase) and 11.5 for the faults. The faults phase is now the larger
share. It runs the model bench at tt and slow, then at fast, and each round takes about 5.5 minutes, set by the
band search of the logic (about seven counted runs, one after another) and then the ripple run (about 95 s). Both
are needed as they stand. The next steps are to run the search's likely next bands ahead of its answer and to start
the ripple run as soon as the middle channel's band is known, which would bring a round near 3.5 minutes.

One simulation a bench
~~~~~~~~~~~~~~~~~~~~~~

The model bench at tt alone, timed with ``signoff sim`` on an idle machine, took 4.6 minutes, and its logs showed
the runs of the tuning stage ending one after another, 15 s apart, each with about 15 s of analysis, though four
were let in at once. The benches read the machine's cores with ``nproc``, which follows OMP_NUM_THREADS, and signoff
sets OMP_NUM_THREADS=1 for every tool that it runs. Each bench therefore saw one core, and its admission let a
second run in only when no other run of the bench went, so every bench but the loop (which does not yield) ran its
decks one at a time in every CI run since the admission came in: the benches side by side on a full machine, as
planned, but also the model bench alone in the faults phase. The loop bench held to one run at a time in the run
before (above) was this too, not a full machine. The unit tests set the core count by hand and could not see it. The
core count now comes from ``nproc`` with OMP_NUM_THREADS and OMP_THREAD_LIMIT removed from its environment, and a
count that cannot be read fails the bench. A unit test runs the library with OMP_NUM_THREADS=1 and compares the
count with the process's own CPU set. The same model bench then took 2.4 minutes with the same figures to the last
digit, and a whole ``signoff run`` of the same tree took 17.2 minutes (12.4 for the benches, 4.8 for the faults)
against 31.3 (19.4 and 11.5) in the CI run of 7259833.

The model bench's longest chain was then the logic's band search, eight counted runs one after another at each
temperature, followed by the ripple run. The search now counts, beside the band that it needs, the bands that it may
need right after that one whatever the count (from ``model.figures search``, which tries a count on either side of
each channel's target), but only while a core is free and no run of the bench waits. Only the bands that the search
visits enter the figures, so the table and the residuals are the search's alone. The ripple run starts as soon as
the search has given the middle channel its band, since the channels are searched in order, and the runs that the
search needs and the ripple run wait ahead of the block runs. The model bench at tt alone took 1.5 minutes, with the
same figures to the last digit (``signoff sim``, schematic and model).

The clean-clone CI run of a56c0e5, with both changes, took 20.4 minutes: 0.8 for the installs and unit tests, 14.1
for the benches and 5.5 for the faults, with every row's figure as in the CI run of 7259833.

CI CPU of the osc and core benches
----------------------------------

The CI run of 5e05762 took 97.5 CPU minutes. The osc bench (17.2 CPU minutes over its corners), the half_c1 fault
(the model bench again at every corner, 11.6 CPU minutes by its own count) and the core bench (5.6) were the shares
that carried data no row reads.

Ends of the bands
~~~~~~~~~~~~~~~~~

The osc rows read only both ends of every band: range_low at 0.45 V, range_high at 1.25 V, band_overlap at both,
and the amplitude at both. The osc bench now counts those two levels in each band and all five in band 8, whose
vreg current figures (ivreg_ma at vmid, ivreg_delta_ua) come from the same deck as before. The tables of all five
levels (tuning plots, model.band_drift, the band tables of tests/cases) come from the tuning design bench, which
sources the osc bench with all levels and runs its decks unchanged (``make tuning-tables``, ``make band-tables``).

The first version stepped from 0.45 V straight to 1.25 V with the 10 ns of settling that the step from vmid + 50
mV had, and read 0.05 to 0.15 % higher at 1.25 V in every band (osc bench at tt, schematic of the other blocks with
the extracted core: fmax 1498.27 against 1497.61 MHz). A deck that held 1.25 V for 75 ns showed the cause. After the
0.8 V step the frequency was still falling (band 0 at tt: 1498.27 MHz after 10 ns, 1497.49 after 15, 1497.39 after
20, 1497.27 after 60), and the step from vmid + 50 mV was itself 0.3 MHz above its settled value after 10 ns. A step of
more than 0.5 V now gets 15 ns, which puts every band at 1.25 V within -0.016 to +0.03 % of the old deck.

+----------------------------+---------------+---------------+
| osc bench at tt            | CI of 5e05762 | ends, 76ac66a |
+============================+===============+===============+
| fmin_mhz                   | 455.138       | 455.138       |
+----------------------------+---------------+---------------+
| fmax_mhz                   | 1497.61       | 1497.49       |
+----------------------------+---------------+---------------+
| overlap_pct                | 75.9992       | 75.9713       |
+----------------------------+---------------+---------------+
| amp_min_mv                 | 350.653       | 350.432       |
+----------------------------+---------------+---------------+
| ivreg_ma                   | 3.19372       | 3.19372       |
+----------------------------+---------------+---------------+
| ivreg_delta_ua             | 19.877        | 19.877        |
+----------------------------+---------------+---------------+

At fast the ends read fmax 1815.66 against 1816.09 MHz, overlap 79.683 against 79.6895 %, amplitude 330.237
against 330.448 mV, and fmin and the vreg current figures as before. The tuning design bench at tt gives the CI
run's figures and tuning.csv exactly.

Run side by side with their old decks (one old and one new ngspice at a time, bands 0, 4, 12 and 15 at tt), the
new decks took 0.61, 0.59, 0.57 and 0.55 of the old CPU, with 0.53 to 0.58 of the time points. Band 8 is unchanged,
so the bench takes about 0.6 of its old CPU.

Core bench and its fault
~~~~~~~~~~~~~~~~~~~~~~~~

core_range_high reads the highest frequency, which band 0 holds. The core bench now counts band 0 and the four
one-bit codes (1, 2, 4, 8), which give each bit's step on the drawn core, and its figures at tt (d683b11) are those
of the 16 band run to the printed digit (fmax 1496.85 MHz, band 8 936.95 MHz). amp_min_mv is now the least of the five bands
(362.88 mV against 349.71 over all 16).

half_c1 failed phase_margin by 2.3 degrees only (52.7 against 55 at fast), so its catch hung on the present
filter, and it cost a whole model bench run at every corner. The fault now on the core bench grounds the bottom plates of the band bank's bit 3 capacitors,
so the largest step stays in the tank at every code. Its first trial ended in a failed measure and no figure:
band 0 fell to 873 MHz at tt, and the count window, sized for 0.7 of the expected 1400 MHz, held only four of the
five crossings. A crash is no catch, and a drawn core with far too much capacitance should give a low figure, not a
failed measure. The core bench's window now reaches down to half the expected frequency, which lengthens its decks
by about 10 %. With the fault the bench gives 873 MHz at tt and 729 at slow, and 1114 at fast, where the row holds
(core bench on a patched copy, ``signoff sim``). The five decks hold 0.42 of the steps of the 16 (stop time over
the largest step).

Where the rest of the CPU lies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decks of the CI run of 5e05762 at tt, in CPU seconds of analysis:

- model (300): the ripple run 55, the tuning curves of six bands 105, the two band searches 100 (17 runs of one
  band), divider 12.5, vreg sensitivity 10.7, detector 9.6, start-up 3.8, the rest under 2. Every tuning level is
  read by the model (the curve, its span and the slope at the locked vctrl), and the settling times of the tuning
  decks take half their length, so no deck was cut.
- noise (415): the free and kicked oscillator runs 225, the held-node decks 54, the band search and Kvco 82, the
  detector, divider and pump 52. The free runs took 2.5 times the CPU of their kicked twins of the same length at
  tt and the same CPU at slow, so the machine's load sets much of this column.
- loop (254): the transistor run 105 with its pre-run 13.5, the settling run 55 with its pre-run 17, the divider
  15, the seven fit levels 27 and the band search 14.
- spur (72 a run, eight runs with the mismatch samples): the band pair 35, the spur run 24 and the offset run 13.
- divider: no deck prints its analysis time. In the faults phase its three decks took 110 to 150 s of wall time a
  corner, so the bench and the swallow_bits_swapped fault are about 7 CPU minutes each.

Control logic flow
------------------

``flow/flow.tcl`` runs pll_control through the stock ORFS flow for sky130hd to its ``route`` target and then
times the routed layout in its own OpenROAD sessions, one Liberty corner at a time, with OpenRCX parasitics and a
5 % derate. The flow repairs both corners in one run (CORNERS = slow fast). clk_div is timed at 125 MHz, above the
105 MHz that the band search can count. The one crossing, the Gray count of divider edges into the falling edge
of clk_ref, is bounded to one clk_div period (8 ns, clock latency ignored) for setup and cut for hold, so its bits
land within a period of each other. The path has 6.7 ns of slack at slow.

The longest setup path at the slow corner runs from the search bounds through the count of the chosen band to
table_failed (the fine-range test of the band search), 18.7 ns of logic and 0.98 ns of slack in the run of
c08da80. More arithmetic in that state needs a register stage. With the padded placement below (``make flow`` of
0d1e7a6) the worst setup path at slow is the read-back path from reg_addr to reg_rdata, with 0.81 ns.

Delay cells as port buffers
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first trial run the worst setup slack at the slow corner was 0.55 ns, on the path from reg_addr through the
read-back multiplexer to reg_rdata. buffer_ports had put sky130_fd_sc_hd__clkdlybuf4s15_1, a delay cell, on all
21 inputs and 25 outputs, and each added about 0.5 ns at slow. The design config now names
sky130_fd_sc_hd__buf_2 for the port buffers (BUFFER_PORTS_ARGS). The same path then had 1.30 ns of slack (flow
bench, ``signoff sim`` of c08da80).

Looser floorplan
~~~~~~~~~~~~~~~~

Detailed routing took most of the run (407 of 529 s on 4 cores), and its first iteration left 1684 violations.
A trial at CORE_UTILIZATION 30 and PLACE_DENSITY 0.5 still left 1652 and needed 8 iterations against 10, while the
core grew by a third (80417 against 60245 um^2). The shorter route time of that trial was within the spread that
the other simulations on the machine give, so the floorplan went back to CORE_UTILIZATION 40 and PLACE_DENSITY
0.6.

Detailed routing CPU
~~~~~~~~~~~~~~~~~~~~

With the floorplan above the flow took 1115 CPU seconds on 8 cores (``make flow`` of a21d134), 888 of them in
detailed routing. Its first iteration left 1756 violations, mostly metal 1 shorts at the pins, and a last
stubborn-tile pass spent 6 CPU minutes on 5 metal 1 spacing faults. Less metal 1 for the global router (a layer
adjustment of 0.6 on metal 1 and 0.3 above it, against the platform's 0.2, in flow/fastroute.tcl) took the first
iteration to 1153 violations, but the stubborn pass stayed. Padding of two sites in global placement and one in
detailed placement, with the same adjustment, left 826 violations after the first iteration and none after the
sixth, with no stubborn pass, and the whole flow took 531 CPU seconds on 4 cores. Padding alone left 1498 after the
first iteration and took 809 CPU seconds (trial runs outside the project tree, 4 cores each). With both changes
the same route took 714 CPU seconds on eight threads (``make flow`` of 180e4fa) and 603 on four (``make flow`` of
0d1e7a6), with the same figures, so the flow bench now runs on four threads at the most.

Step response over 40 cycles
----------------------------

The loop bench's transistor run holds seven cycles after the phase step, which cover the proportional part of the
response and not its undershoot, where the integral path and the phase margin show. The design bench loop_step is
the loop bench with 45 transistor cycles, 40 of them after the step. Its mode sets the cycle count before it sources
``benches/modes/loop.tcl``, so both benches share every deck, and CI keeps its 12 cycles. ``make loop-step`` runs it
at tt, slow and fast, one corner after another, into ``doc/runs/loop_step.txt``, which names the commit and each
corner's netlist and holds every figure and the cycle table (the phase of both runs and of the model's pair,
their differences, and the LO count and pump charge of every edge).

The comparison is the loop bench's: the stepped run less the unstepped one against the model's own pair, both
started in phase at edge 0 from the run's LO offset before the step. The runs recorded below predate the
unstepped run and compared the stepped run alone. model_error_pct, count_errors and wrong_sign cover the whole run,
and the late figures cover the cycles from the seventh after the step on (edges 12 to 44):

- model_error_late_pct, the largest difference between model and run, in % of the step;
- count_errors_late, the cycles without exactly N LO cycles;
- wrong_sign_late, the cycles whose pump charge does not follow the phase change, both taken from the mean of the
  cycles before the step as in the whole run.

A late cycle is judged (judged_late) when its phase change is at least a quarter of the largest in the late part.
The undershoot is about a tenth of the step, so the whole run's rule, a quarter of the largest change after the
step, would judge none of it. The late figures fail when fewer than three late cycles can be judged.

First run at tt (``make loop-step STEP_CORNERS=tt`` of 27b860c, every block on transistors with the extracted core
and the other blocks as schematics, and the model):

==================================================== ==================================
Figure                                               tt
==================================================== ==================================
model_error_pct, 40 cycles after the step            7.92
model_error_late_pct, edges 12 to 44                 6.86
count_errors, count_errors_late                      0, 0
wrong_sign, wrong_sign_late (judged_late)            0, 0 (23)
LO offset before the step (ppm)                      345
Largest undershoot, run and model (deg)              0.421 at edge 17, 0.413 at edge 20
CPU s: block runs, settling run, transistor run      66, 79, 576
CPU minutes of the bench                             12.0
==================================================== ==================================

Both model errors are set by the start and not by the undershoot. The run's phase at edge 1 lies 0.34 degrees from
the settled phase at which its edge 0 was placed, and the model's lies at -0.12 degrees. That difference of 0.46
degrees (11 % of the step) decays through the step and gives the largest difference of each part, 7.9 % at edge 10
and 6.9 % at edge 12. From edge 17, the peak of the run's undershoot, model and run agree within 0.06 degrees
(1.5 % of the step). The run's undershoot peaks three cycles before the model's at the same height, and we have
not separated how much of that lead comes from the start.

The transistor run is one ngspice process of about 13 CPU s a cycle and sets the wall time, 11.5 minutes at tt on
a shared machine. Two earlier runs of the same decks gave the same figures in 11.4 and 11.5 CPU minutes. The
three corners were then recorded with the flat loop gain, the tail split and the longer hold of fast_start
(``make loop-step`` of f371baa, doc/runs/loop_step.txt, extracted core and schematics, and the model):

==================================================== ======= ======= =======
Figure                                               tt      slow    fast
==================================================== ======= ======= =======
model_error_pct, 40 cycles after the step            6.90    7.30    6.34
model_error_late_pct, edges 12 to 44                 4.31    5.80    6.34
count_errors, count_errors_late                      0, 0    0, 0    0, 0
wrong_sign, wrong_sign_late                          0, 0    0, 0    0, 0
CPU minutes of the bench                             10.0    9.2     10.5
==================================================== ======= ======= =======

The model follows the transistors through the undershoot at every corner, within 6.4 % of the step after the
seventh cycle. The three corners took 29.7 CPU minutes and about half an hour of wall time, one after another.

Tail current split
------------------

The fixed share of itune (XPbase, 70 uA) is now copied from a gate line filtered by 8 MOhm of res_xhigh_po and a
10 pF MIM whose bottom plate sits on vreg, so the held Vsg does not follow vreg while vreg settles. An nfet bypass
(XMfb) shorts the resistor while fast_start is high. The steered share (XPvm) is unchanged and alone carries the
fine tuning. The filter has no DC error, so every bench that starts from an operating point ties fast_start low.

Fixed share released before ib_osc settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With fast_start falling 16 reference cycles after the synchronised vreg_ok, the startup bench (c81d2f0 with the
count set to 16, schematic) gave itune 0.79 % above its settled value at the first trim step at slow and -40 C,
and 0.33 % at fast, 125 C and 1.71 V, against 0.2 %. Two effects add up:

- ib_osc itself overshoots by about 4 % as the bias core starts and settles with a time constant near 0.25 us at
  slow and -40 C. It comes within 0.1 % of its settled value 43 cycles after vreg_ok there, and the filter then holds
  the error that is left at the release.
- vreg overshoots by up to 22 mV after vreg_ok (slow, -40 C) and settles over about 2 us. itune follows vreg by
  about 0.03 % per mV through the output conductance of XPbase and XPvm, with or without the filter.

fast_start is now held 64 cycles past the synchronised vreg_ok, and pll_control must use the same count. The trim
then starts 66 to 67 cycles after vreg_ok rises, which adds 1.28 us to the cold start. The bypass switch itself
moves the held gate by 24 uV at the release, which is 0.012 % of itune (sequence deck of the startup bench at
slow and -40 C, c81d2f0 with the count of 64, against a copy whose bypass stays on).

.. list-table::
   :header-rows: 1

   * - Corner
     - ib_osc within 0.1 % after vreg_ok (cycles)
     - itune at the first trim step (%)
     - itune at the end of the search (%)
     - Worst between them (%)
   * - tt
     - 15.0
     - 0.052
     - 0.015
     - 0.052
   * - slow
     - 0
     - 0.054
     - 0.004
     - 0.054
   * - fast
     - 12.3
     - 0.043
     - 0.012
     - 0.043
   * - slow, -40 C
     - 43.1
     - 0.115
     - 0.034
     - 0.115
   * - fast, 125 C, 1.71 V
     - 23.4
     - 0.056
     - 0.004
     - 0.056
   * - slow, low passives
     - 49.7
     - 0.104
     - 0.029
     - 0.104
   * - fast, high passives
     - 0
     - 0.047
     - 0.013
     - 0.047

These come from the startup bench of bb7dd54 (doc/runs/startup-*.txt, schematic), with tune, the osc_core itune
diode and a 10 mA sink for the oscillator. The first trim step is read at its end, 16 cycles after the release,
and the end of the search 514 cycles after it. The settled value is the operating point of the same circuit.

Filter corner and the kit's resistor model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench gave the same filter corner at slow and at slow and -40 C (1.56 kHz). The body of the kit's
res_xhigh_po is a voltage-dependent resistor, and ngspice ignores the temperature coefficients of its model for
such an element, so the simulated resistor does not move with temperature. The corner below is therefore also
given with the kit's body coefficients applied by hand (tc1 = -1.47e-3 - 5e-7 rsheet, tc2 = 2.7e-6, from 25 C).

============================= ================ ==============================
Corner                        Simulated (kHz)  With the body coefficient (kHz)
============================= ================ ==============================
tt                            2.00             2.01
slow (125 C)                  1.56             2.04
slow, -40 C                   1.56             1.32
fast (-40 C)                  2.65             2.28
fast, 125 C, 1.71 V           2.65             3.33
slow, low passives (125 C)    2.65             3.33
fast, high passives (-40 C)   1.56             1.32
============================= ================ ==============================

The corner stays below 3.4 kHz, a third of the 10 kHz where the jitter integral starts. For the same reason the
noise bench counts the resistor's body as noiseless. A .noise run of tune alone at slow with an ideal 8 MOhm
resistor in its place put the resistor's share of itune noise at 0.6 % of XPbase's own at 1 MHz and 27 % at 100
kHz, where the loop suppresses the oscillator's noise.

Oscillator decks' CPU
~~~~~~~~~~~~~~~~~~~~~

The kit's res_xhigh_po carries a behavioural body resistor, and every deck that holds osc now holds the filter. A
12 ns run of the band 8 osc deck at slow under callgrind took 8.92e9 instructions before the split, 9.40e9 with the
resistor drawn as four series instances and 9.16e9 with one, so the schematic has one instance. Side-by-side timed
runs of the same decks could not resolve the difference on the loaded machine. The 2.6 % that is left falls on the
osc, model, noise, loop, spur, core, operating and power benches.

Oscillator and jitter after the split
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The osc bench at slow (``signoff sim`` of dd20f98, extracted core) moved every band's frequency at vmid by -0.011
to -0.020 % and its Kvco by -0.26 to -0.36 % against the CI run of 5e05762, which is more than numerical noise
(identical decks repeat to the printed digit). The range is 417.38 to 1303.5 MHz with 68.3 % of least overlap, and
the change of vreg current over the control range went from 68.1 to 67.5 uA. A trial deck of band 8 with the old
tune and only a 10 pF capacitor from the XPb gate to vreg gave the same shift at vmid (-0.016 %) and +0.09 % in
Kvco, so the frequency shift comes from the gate line now following vreg at the tank's frequencies. The Kvco shift
comes with the hold (-0.13 % with the bypass held on), and its mechanism was not traced.

The noise bench at slow (``signoff sim`` of dd20f98, extracted core, estimate) gave 27.8 ps at 800 MHz and 24.6 ps
at 1000 MHz, against 29.7 and 26.3 ps in the CI run of 5e05762. The bias share fell from 9.8 to 0.9 ps, because
XMO1 in bias (10.3 % of the device noise at 1 MHz) and XPb no longer reach the tails. The regulator share fell from
2.1 to 1.3 ps, since vreg noise no longer reaches the tails through the output conductance of XMO1. The oscillator share is 27.7 ps, and the osc_core
itune diode (XMtd) now carries 60 % of the device noise at 1 MHz, ahead of the OTA tails (8 %) and XPbase (2.9 %).
The jitter row stays open.

Flat loop gain
--------------

The crossover goes as Icp R (Kvco/f) fref. Icp R was flat (a V/R pump current in res_high_po against the
res_high_po filter), so the crossover followed Kvco/f and spread from 1.52 MHz at slow to 2.74 MHz at fast (CI
run of 5e05762), and from 1.33 to 2.54 MHz over the crossings (model bench on d52c8a3, recorded here only as a
baseline). Kvco/f is the steered slope of tune over itune, which goes as mu R_bias^2 / R_deg with R_deg in
n-diffusion.

We now take the pump current from the beta multiplier. Twice its current (a copy of XMP2) flows through an
n-diffusion resistor of R_deg's width, and a second V/R follower puts that voltage across res_high_po of the
filter's width. So Icp goes as R_nd / (mu R_bias^2 R_hpo), and Icp R (Kvco/f) goes as R_nd / R_deg times a
res_high_po ratio. The filter stays in res_high_po, as the specification asks, and the product is the same as
with the filter resistor in n-diffusion. tune and the oscillator are untouched. ib_aux keeps its own follower on
0.2 vdd.

Choice by measurement
~~~~~~~~~~~~~~~~~~~~~

Before building, we ran bias and tune alone at vmid at the three corners and the four crossings (a scratch DC
deck, schematic, not kept) for the beta multiplier current, R_deg and the filter unit, and took Kvco/f from the
committed band tables and the osc crossing records. The predicted product spread over the seven points was:

=====================================================  ==================
Pump current and filter                                 max / min
=====================================================  ==================
0.2 vdd across res_high_po, filter in res_high_po       2.3
Beta multiplier copy, filter in res_high_po             1.35
Beta multiplier across n-diffusion (as built)           1.09
=====================================================  ==================

R_deg in res_high_po would also flatten the product, but it takes about 2 % out of the drift margin of a band from
-40 to 125 C and needs a change in tune, so it was not tried.

Results
~~~~~~~

The pump unit (XRCP, 3.66 kOhm) was set from a first set of model runs for a mean crossover near 2.3 MHz with
at least 2.0 MHz at slow. The filter keeps 6.0 kOhm, 56.8 pF and 2.4 pF. Icp is 111 uA at tt and moves from 68
to 186 uA over the crossings (pump bench), with up and down within 2.9 % over 0.45 to 1.25 V at every corner and
crossing (``make pump-slow pump-crossings pump-passives``, and ``make sim BENCH=pump`` at tt and fast, all of
9d96055, schematic).

Model bench of 9d96055 (``make model-runs model-crossings``), the model with its blocks measured on the
schematic and the extracted core, five channels at each point (margin in degrees, hop in us):

=====================  ============  ==========  ===============  ============  ===========
Point                  Kvco/f (%/V)  Icp R (mV)  Crossover (MHz)  Worst margin  Worst hop
=====================  ============  ==========  ===============  ============  ===========
tt                     44.2 to 48.0  666         2.26 to 2.44     64.0          2.02
slow                   33.3 to 36.4  828 to 831  2.08 to 2.26     63.4          2.58
fast                   53.7 to 57.3  576         2.43 to 2.58     63.5          1.56
slow, -40 C            57.2 to 63.7  444         1.94 to 2.14     64.2          2.42
fast, 125 C, 1.71 V    28.3 to 31.2  986 to 989  2.19 to 2.40     63.4          1.64
slow_passives_low      27.4 to 30.5  986 to 988  2.13 to 2.35     62.9          1.56
=====================  ============  ==========  ===============  ============  ===========

The bench stops at fast_passives_high (see the last entry below). The mean crossover over the 30 channels is
2.27 MHz, and every channel lies within -14.4 % and +14.0 % of it. Kvco/f still moves 2.3 times, and Icp R takes
it out. With C1 halved in the figures of these runs the model gives 54.3 degrees at tt, 55.6 at slow and 51.9 at
fast, so the half_c1 fault still fails the phase margin row at tt and fast.

The loop bench at slow (``signoff sim``, 9d96055, extracted core) locks to 5.8 ppm and 0.049 degrees, agrees with
the model within 7.2 %, counts no cycle wrong and has no correction of the wrong sign, with 117 uA of pump current
and 8.54 mW. The spur bench at slow gives -71.8 dBc against -75.7 dBc in the CI run of 5e05762. The model bench
took 189 to 297 CPU seconds a point, about what it took before, so CI does not grow.

Pump copy short at slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow and -40 C the up current is 6.5 % below the current into icp (58.6 against 62.6 uA at vctrl 0.8 V, in
the model bench's pump deck of a first trial with a 4.25 kOhm pump unit, not committed). The up switch and the
preset blocking device (standard-vt PMOS with their bulk at vdd) drop 0.44 V there, so XMPu has 0.47 V across it
against 0.76 V on the diode XMPd. This sets the low end of the spread (slow, -40 C). Wider blocking devices did
not help (4 times the width gained 0.6 %), and low-vt switches were not tried, because they change the spur and
the replica.

A larger filter resistor slowed the hops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trial raised R to 7.0 kOhm for a lower pump current (62 to 162 uA). The zero then fell to 395 kHz, and
the worst hop at slow went from 2.56 us (CI run of 5e05762) to 2.92 us (model bench, slow, that trial), with the
settling tail of the zero that the slow settling entry above describes. R went back to 6.0 kOhm, and the pump unit
carries the gain.

ib_aux doubled by the icp load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The old ib_aux copy shared its gate with the pump's follower device. In the start-up decks the icp receiver is a
standard-vt PMOS diode, which at slow and -40 C pulled icp low enough to put XMCP in triode. The follower then
raised its gate to 1.51 V and ib_aux came out at 19.5 uA instead of 10 uA, which made vreg_ok come 2.21 us after
enable. With its own follower ib_aux is 9.4 uA there, and vreg_ok comes after 3.51 us (startup bench, slow, -40 C,
schematic). The cold start is 12.4 us at that crossing.

Rows missed at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These were seen in the crossing runs above, and the same runs on d52c8a3 show them too:

- ripple_jitter is 17.8 ps at slow and -40 C against 15 ps (17.7 ps on d52c8a3), and the open-loop figure is the
  same, so it comes from the oscillator and regulator and not from the loop.
- hop_stale reaches 13.3 us at fast, 125 C, 1.71 V and 13.2 us at slow_passives_low, because the table made at
  the other end of the temperature range is 10 to 19 % off there, beyond the fine range.
- The model bench stops at fast_passives_high. Band 5 at 1.25 V runs slower than its measuring window allows, so
  the fifth rising edge falls after the end of the run (model_tuning_b5, last3).

CI CPU of the divider, spur and flow benches
--------------------------------------------

After the osc and core cuts the CI run was estimated at 78 CPU minutes. We looked for work in the divider, spur,
model and flow benches that no row needs, keeping every figure.

Divider bench and its fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~

swallow_bits_swapped reran the whole divider bench at every corner, three decks side by side: codes 0 to 2 and
codes 3 and 4 at 1.9 GHz, and N = 20 at 1 GHz. The swapped bits make codes 1 and 2 divide by 18 and 17, so the
first deck alone decides the row. The bench now runs codes 0 and 1 alone, and starts codes 2 to 4 and the 1 GHz run
side by side only once that run counts no wrong period. After a wrong period it prints the figures of codes 0 and
1 and count_errors, names the runs it left out on stderr, and ends.

The decks hold the same time points as before (28590 against 28599 at tt), so a passing bench costs the same CPU.
Its longest chain grows from 13678 to 23533 time points, so it takes longer in wall time (66 s at tt against 62
before, ``signoff sim``). On a patched copy at tt the fault ran one deck of 8964 time points in 24 CPU s, where the
whole bench took 74 just before, and divider_count failed with 2 periods.

+---------------------+-----------------+----------------+
| divider bench at tt | before, 0d63dae | after, 1b25f35 |
+=====================+=================+================+
| count_errors        | 0               | 0              |
+---------------------+-----------------+----------------+
| n16 to n20_meas     | 16 to 20        | 16 to 20       |
+---------------------+-----------------+----------------+
| n18_count_error     | -1.0382e-06     | -7.5002e-06    |
+---------------------+-----------------+----------------+
| n19_count_error     | -1.0674e-05     | -2.0035e-06    |
+---------------------+-----------------+----------------+
| n20_count_error     | 2.9099e-08      | 3.4569e-08     |
+---------------------+-----------------+----------------+
| n_meas              | 20              | 20             |
+---------------------+-----------------+----------------+
| lo_duty_pct         | 51.262          | 51.262         |
+---------------------+-----------------+----------------+
| lo_rise_ps          | 52.76           | 52.76          |
+---------------------+-----------------+----------------+
| ibuf_ma             | 0.61135         | 0.61135        |
+---------------------+-----------------+----------------+
| idiv_ma             | 0.17286         | 0.17286        |
+---------------------+-----------------+----------------+

The worst deviations of codes 2 to 4 moved by a few millionths of an input cycle, because code 2 now starts its run
from the operating point instead of following code 1. Codes 0 and 1 and the 1 GHz run are unchanged to the digit.

Spur bench's first band pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The typical-corner estimate of a band runs about 5 % below the drawn core's bands near 1 GHz: band 4 at tt 1009.3
MHz against 964.2, band 2 at slow 1000.9 against 947.8, and band 8 at fast 984.0 against 933.8 (spur bench, CI run
of 5e05762). At fast the first pair was bands 6 and 7, and the bench then moved to 7 and 8. The pair now starts
where the next band's estimate lies 3 % below the channel. That leaves tt, slow and the mismatch samples on their
old pairs (3 and 4, 1 and 2) and puts fast on 7 and 8 at once. Its figures are those of the CI run to the printed
digit (spur_dbc -68.8732, kvco_mhz_v 532.73, ``signoff sim`` at fast of c740375), since the pair's deck is the
same. In that run the two pairs at fast took 38.2 s of analysis, of which bands 7 and 8 took 18.8.

Flow on one thread
~~~~~~~~~~~~~~~~~~

Routing takes most of the flow's CPU, and both routing steps ran pin access: 146 CPU s in the global route step
and 138 in the detailed route on four threads. The detailed route now takes the access points that the global
route step wrote (``-no_pin_access`` in DETAILED_ROUTE_ARGS, which must repeat the stock arguments).

We ran flow.tcl in pairs, both started together, outside signoff with OMP_NUM_THREADS=1 as signoff sets it. CPU
is user and system time of the whole flow.

+------+-------------------+-------------------------------------+---------------------------------------+
| Pair | Machine load      | First run (CPU s)                   | Second run (CPU s)                    |
+======+===================+=====================================+=======================================+
| 1    | 9 to 12           | four threads: 747                   | one thread: 623                       |
+------+-------------------+-------------------------------------+---------------------------------------+
| 2    | about 5           | four threads, passive waits: 626    | one thread: 617                       |
+------+-------------------+-------------------------------------+---------------------------------------+
| 3    | about 5           | four threads: 683                   | four threads, passive waits: 672      |
+------+-------------------+-------------------------------------+---------------------------------------+
| 4    | about 5           | one thread: 658                     | one thread, no second pin access: 526 |
+------+-------------------+-------------------------------------+---------------------------------------+

Every run gave the figures of the CI run of 5e05762 (no violation, worst slack 0.2486 ns at slow and 0.127 ns at
fast, 2926 cells), and the routed DEFs of pair 4 were the same byte for byte.

On a machine full of other runs, four threads took 1.2 times the CPU of one. CI runs the flow in that state, since
it started 5.7 minutes into the benches phase of the CI run of 5e05762, beside the loop, noise and divider corners.
On a lighter machine the thread count made no difference, and passive OpenMP waits saved only the spinning of
global placement (13.5 against 27.5 CPU s). The flow bench therefore runs on one thread (NUM_CORES=1 in its
command) and skips the second pin access. One thread took 515 to 700 s of wall time where four took 280 to 400.
The flow bench as it now stands (``signoff sim`` of 3f95733) gave the same figures in 458 s of wall time and 470
CPU s.

Note that the stock flow's antenna repair after the route reroutes with the same arguments, and a diode that it adds
has no access point. The route has no antenna violation today, so the repair adds nothing.

Tried and not kept
~~~~~~~~~~~~~~~~~~

- The spur bench's band pair counted over three cycles instead of four: 10 % fewer time points (5494 against 6075
  at tt), but over the nominal run and the five samples f_band moved by up to 0.26 MHz, kvco by up to 0.5 % and
  spur_dbc by up to 0.08 dB (sample 3). The oscillator still drifts after its 16 ns start-up (band 4 at tt: 1008.35
  MHz at 16 ns, 1008.77 at 33 ns), so a shorter window reads another point of the drift.
- A shorter start-up before the model bench's band counts, for the same reason: 12 ns instead of 16 moves the count
  by about 3e-4.
- The detector deck read at the first reference edge instead of the second: reset width 223.0 against 219.4 ps and
  delay 205.6 against 229.6 ps at tt, so the first edge does not stand for a running detector.
- A save list of the written vectors alone in the ripple run (tt, side by side): 51.1 against 49.4 CPU s, no gain.

Where the rest lies
~~~~~~~~~~~~~~~~~~~

- The model bench reads every deck's figures except the vreg sensitivity run (kvreg_hz_v, 10.7, 6.9 and 15.4 s at
  tt, slow and fast in the CI run of 5e05762), which is kept as the measurement of the 150 MHz/V budget of design
  review R6. Its tuning runs and band searches spend half their length in start-up and settling, which only a
  faster oscillator start can shorten.
- Each spur sample needs its own band pair, since mismatch moves the chosen band's Kvco from 391 to 495 MHz/V at
  tt.
- With the cuts above the CI run should take near 71 CPU minutes (estimate from the CI run of 5e05762 and the
  ratios above), which is still above 65.

The phase margin fault restored
-------------------------------

The specification asks for four faults, two of them in circuits and one of those moving a row of the model. With
half_c1 replaced by the core bench's band_msb_grounded, no circuit fault moved a model row and the core's
configuration held a fifth fault. half_c1 is back on the model bench's phase_margin row and band_msb_grounded is
removed, which gives back about 9 CPU minutes of the first round's cut. The core bench's count window returns to
the other benches' 0.7 of the expected frequency, since it was widened only for that fault.

CI CPU of the model and noise benches
-------------------------------------

The model bench counts six times in CI, at three corners and again under half_c1, so we looked for its decks'
time points that no figure needs. The noise bench at tt has one row, oscillator_fom, and ran every deck of the
locked jitter as well.

Ripple run at 100 steps a cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ripple run was the longest deck of the model bench (23731 time points at tt, 1/200 of the band's period over
130 ns). It now steps at 1/100 of the period and holds 11826 time points. Its two decks of ``signoff sim`` at tt
of 7a8af2b and af86446, run together by hand, took 39.4 and 19.6 CPU s. No other deck changed, and figures.json
of the two runs is the same to the digit.

+-------------------+---------------------------------------------+----------------+
| model bench at tt | before, 7a8af2b                             | after, af86446 |
+===================+=============================================+================+
| bw_mhz            | 2.2625 to 2.4055                            | the same       |
+-------------------+---------------------------------------------+----------------+
| pm_deg            | 64.1015 to 64.3128                          | the same       |
+-------------------+---------------------------------------------+----------------+
| hop_us            | 2 to 2.02                                   | the same       |
+-------------------+---------------------------------------------+----------------+
| hop_stale_us      | 1.76 to 2.04                                | the same       |
+-------------------+---------------------------------------------+----------------+
| cold_start_us     | 14.16                                       | the same       |
+-------------------+---------------------------------------------+----------------+
| psrr_db           | 32.1921                                     | the same       |
+-------------------+---------------------------------------------+----------------+
| kvco_mhz_v        | 378.061, 387.835, 404.991, 423.662, 442.243 | the same       |
+-------------------+---------------------------------------------+----------------+
| ripple_open_ps    | 7.32312                                     | 7.34186        |
+-------------------+---------------------------------------------+----------------+
| ripple_jitter_ps  | 7.92025                                     | 7.93832        |
+-------------------+---------------------------------------------+----------------+
| ngspice CPU s     | 207.8                                       | 154.0          |
+-------------------+---------------------------------------------+----------------+

The figures come from the model with the extracted core's decks. The two runs' CPU totals were taken minutes apart
on a shared machine, where the other decks ran about 20 % faster in the second run, so the side-by-side ripple
decks give the saving. The ripple figures move by a quarter of a percent. The step alone moves ripple_jitter_ps
by as much in either direction, so we take this as the method's numerical noise:

+----------------+------------------------------------+-------------------------------------+
| Steps a cycle  | ripple_jitter_ps, deck of 7a8af2b  | ripple_jitter_ps, deck of 5e05762   |
+================+====================================+=====================================+
| 200            | 7.92025                            | 4.82155                             |
+----------------+------------------------------------+-------------------------------------+
| 133            |                                    | 4.81842                             |
+----------------+------------------------------------+-------------------------------------+
| 100            | 7.93832                            | 4.82499                             |
+----------------+------------------------------------+-------------------------------------+
| 67             | 7.87626                            |                                     |
+----------------+------------------------------------+-------------------------------------+

Noise bench at tt
~~~~~~~~~~~~~~~~~

At tt the bench now leaves out the detector, divider, pump, pump noise, tune path, LO buffer and edge decks. The
Kvco run stays, because it sets vlock and so the control voltage of the ISF and held runs, and the figure of merit
would move without it. The combine step runs without the loop setting, and the bench takes the figure of merit
from the model's own formula with the oscillator's power. Slow runs every deck as before.

In ``signoff sim`` at tt of 7a8af2b the decks now left out took 21.4 of 195.0 CPU s (detector 7.5, divider 10.8,
pump 2.4, tune and pump noise 0.7). The bench at ac1227c took 160.8 CPU s at tt on a lighter machine. In the CI
run of 5e05762 the decks left out took 55.1 s at tt. fom_dbc_hz is -129.407 in
both runs and fom_800_dbc_hz -129.407. fom_1000_dbc_hz reads -130.563 against -130.562, since the bench now takes
pn_free_1mhz_dbc_hz as combine prints it, to six digits. The tt run no longer prints these figures:

- jitter_ps, osc_slow_jitter_ps and osc_white_jitter_ps
- jitter_800_ps and jitter_1000_ps, with their parts by source (oscillator, regulator, bias, reference, pump,
  resistor, buffer, edges)
- osc_slow_jitter and osc_white_jitter of each channel
- pn_lo, pn_buffer and pn_edges of each channel at 1 MHz

Note that the datasheet table reads noise.jitter_ps at tt and slow, so it must take that row at slow alone.

Tried and not kept
~~~~~~~~~~~~~~~~~~

- Tuning windows sized from the band's own count at vmid, counted over three cycles instead of four. The tuning
  runs shrank from 78 to 67 ns, but kvco_mhz_v moved by up to 0.47 % (378.061 to 379.828), bw_mhz by up to 0.44 %
  and the count at 0.45 V by up to 4.2e-4. The later levels read another point of the drift that follows start-up.
  A step 7 % finer or coarser moves band 4's raw kvco by 0.06 % at most, so this is not noise.
- The levels counted in the search's own run at vmid, one start instead of two. At tt the search counted nine
  bands and the channels used six (1, 3 and 11 unused). Each unused band would carry about 62 ns of levels, more
  than the 16 ns start saved on a used one, and the levels would move by the same drift.
- The ripple run from 20 ns instead of 30: ripple_jitter_ps 8.572 against 7.938, since the regulator still settles.

CI estimate
~~~~~~~~~~~

The ripple decks of the CI run of 5e05762 took 55.4, 69.7 and 56.8 s at tt, slow and fast, and 45.3, 52.2 and
42.7 s under half_c1. Half of that is about 161 s, or 2.7 CPU minutes. The noise bench at tt saves 0.9. The CI
run should therefore fall by about 3.6 CPU minutes, from near 71 to near 67 (estimate). The model bench saves about
0.45 CPU minutes a corner, well short of the 1.5 that was sought. The rest of the model bench lies in the 16 ns
start of each of its 25 oscillator runs and the settling between levels, which hold its figures as they are.

CI CPU after three rounds
-------------------------

The CI run of 5cd8ba1 (clean clone, empty HOME, this machine to itself) took 80.4 CPU minutes of user time and
17.7 minutes of wall time, against 97.5 and 14.4 for 5e05762. The first two rounds had been estimated at 78 and 71
CPU minutes, before half_c1 came back, and the third at 67. The cut is 18 %, short of the third that the CPU budget
asks, so the item stays open. By the benches' own analysis time in that run, the model bench takes 13.4 CPU
minutes over its corners and about as much again under half_c1, the loop bench 13.7, the noise bench 10.4, the
flow 9.1, the osc bench 8.0 and the spur bench with its samples 7.3. Each of the model bench's 25 oscillator runs
starts from a kick and needs about 16 ns to settle before its first count, and any shorter start or coarser count
moved Kvco by up to 0.5 %. The flow on one thread cost about as much CPU as on four in CI and took twice the wall
time, so its saving did not appear there. The CI run of 2aae56e, forty minutes later with the same benches, took 85.1
CPU minutes and 19.1 minutes of wall time, with the same figures, so the machine's drift alone moved the total by
6 %.

Settling wait against a regulator already up
--------------------------------------------

With IB_OSC_SETTLE_CYCLES at 64, the wait also ran when vreg_ok was high from the start, as in a recalibration and
in the loop bench's settling run, where manual_control ties vreg_ok high. Preset would then be released near edge
73, past the end of the loop bench's 40-cycle pre-run, and the settling run would have lost its release. A longer
pre-run would have cost about 3 CPU minutes in CI. The logic now skips the wait when vreg_ok is seen before edge
FAST_START_CYCLES, which a cold start never does (vreg_ok comes after 100 cycles or more at every corner), so
fast_start falls at edge 25 as before. ``model.sequence`` follows, and tests/test_sequence.py checks both sides
of the boundary (vreg_ok after edge 21 and 22).

Model windows at high capacitors under fast transistors
-------------------------------------------------------

At the fast_passives_high crossing the model bench stopped with an undefined measure in model_tuning_b5. Its
windows were sized from the process estimate of the band's frequency (ff), while the high capacitors put band 5 at
0.45 V below 0.7 of that estimate, so the window held fewer than five cycles. The tuning runs now size each band's
windows from the lower of the estimate and the band's own count at vmid from the search, which leaves the CI
corners' decks as they were. The crossing then ran (doc/runs/model-fast-passives-high.txt).

Ripple jitter at slow and cold after the tail split
---------------------------------------------------

The model bench at slow and -40 C gave 20.9 ps pp of ripple jitter against 15, where the same crossing gave 17.7
ps before the tail split (both missed). The vreg step deck of that run shows why: 10 ns after a 100 mV step the
band's frequency moved by +16 MHz/V before the split and -101 MHz/V after it. Before, the fixed share's gate
followed the ib_osc diode, so the sink's own output conductance in bias raised itune with vreg and partly cancelled
the core's negative sensitivity. The filtered gate now holds the fixed share, and the core's sensitivity stands
alone. The CI corners still meet the row (6.9 to 7.9 ps pp). The fix belongs with the tail change of the next step,
which must bring the core's vreg sensitivity back under 150 MHz/V, and the miss stands in signoff/pending.

Oscillator noise, second step
-----------------------------

After the flat loop gain the noise bench (CI run of 2aae56e, slow, extracted core, estimate) gave 23.1 ps, with the
oscillator's slow part at 21.8 ps and its white part at 7.8 ps. The itune mirror's diode alone carried 63 % of the
slow part's power, because its noise reached both OTA tails 7.5 times over. Every attempt below was run with
``signoff sim`` of the noise bench at slow on the schematic core, and the loop rows with the model bench at slow
and fast. The schematic baseline at c59f62b gave 22.8 ps.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Jitter (ps)
     - What failed, and the cause
   * - A. The fixed share of the tails on its own gate line, filtered in tune (8 MOhm, 10 pF), a steered share with
       its own diode at twice its current a tail, a V-to-I four times stronger, a cmref divider four times lower
       and 16u/1 common-mode pairs
     - 13.1
     - The oscillator squegged: its period moved by 7 % and its amplitude by 20 % over four to five cycles, so the
       kicks gave no ISF at 1000 MHz. The common-mode pairs' gate capacitance on the 20 kOhm sense node put a pole
       near 100 MHz inside a loop of gain one. The pairs went back to 4u/0.5 (12.7 ps).
   * - B. Twice the tank: every core device, the bank, the sense conductance and the tune and trim currents
     - 10.6
     - The vreg current moved by 286 uA over the control range, so the dummy copies were recounted.
   * - C. Trim units four times the area at L = 1, an icanc diode one to one with its copies, a cmref divider
       eight times lower
     - 9.2
     - Kvco/f fell to 20 to 27 %/V at slow, the crossover to 1.3 to 1.7 MHz, and the hop failed to lock.
   * - D. V-to-I degeneration 2.0 kOhm
     - 7.2
     - The crossover rose to 2.7 to 3.3 MHz at slow and 3.5 to 3.6 MHz at fast, over 2.8 MHz.
   * - E. Steered share at twice itune a tail instead of three times
     - 7.8
     - Kvco/f spread from 29 to 43 %/V over the channels at slow. The tuning curve bent up above vmid (340 to 700
       MHz/V at band 6): the steered replica (8u/0.3) carried up to 250 uA at the top of the control range and
       pushed the steered diode into triode. The replica is now 20u/0.3.
   * - F. The wider replica
     - 9.0
     - The hop on a table made at -40 C took 13.3 us at slow, with the cold table's bands 13 to 19 % off. The trim
       units at L = 1 on the fixed diode's L = 0.5 gate ran 1.5 times their share (operating point, -40 C: the
       cancellation copies carried 16.6 % of the tail current against 8.3 %), and the over-cancelled tank's
       amplitude moved the bands with temperature. The units now keep the diodes' length.
   * - G. Matched trim units
     - 9.95
     - The hop and the crossover (1.93 to 2.25 MHz at slow, 2.57 to 2.74 MHz at fast) were met, but the vreg
       sensitivity at fast was +200 MHz/V: the filtered gate holds the fixed share while the tank's common mode,
       and with it the tail voltage, follows 0.65 of vreg ripple.
   * - H. cmref held on 20 pF to vss, so that the common mode stays still above 350 kHz
     - 11.5
     - The sensitivity turned to -583 MHz/V at slow and -165 MHz/V at fast, and the regulator's share of the
       jitter rose from 1.2 to 5.4 ps, since the loads' headroom then follows vreg. Reverted.
   * - I. The fixed tails and their diode at L = 1 (same W/L)
     - 8.7
     - The hop on a table made at -40 C failed again at slow (13.3 us, bands 15 to 28 % off). Reverted.
   * - J. A split capacitor on cmref (8 pF to vreg, 12 pF to vss), which keeps the divider's 0.65 below about 3
       MHz and tracks 0.4 of vreg above it
     - 9.9
     - Kept. The sensitivity is -119 MHz/V at slow and +72 MHz/V at fast.

With J and the core drawn again the noise bench on the extracted core gave 10.2 ps at slow and 800 MHz. What is
left and where it lies stands in Phase and jitter, section Budget at the slow corner.

The crossover moved with the attempts because Kvco/f is set by the steered current against the tail current, and
the bench's Kvco measurement holds every change above. The model bench at slow and fast was run with every
attempt from C on.

Ripple run against the regulator's settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With J the model bench at fast gave 17.2 ps pp of ripple jitter (schematic) and 19.0 ps (extracted core) against
15, while the vreg sensitivity had fallen. The ripple run records one 10 MHz period from 30 ns, and the doubled
tank draws twice the regulator's current, which is still settling from its operating point then. On the run at
fast, a fit of the tank's edges with the bench's quadratic drift gave 13.7 ps pp, while a cubic took it to 2.0 ps,
and the 10 MHz part of vreg fell from 1.38 to 0.62 mV with it. With vreg from an ideal source the tank moved by
0.8 ps pp and the LO by 5.8 ps pp, so the regulator's settling, not the ripple, set the figure.

Benches on the split tails
--------------------------

The benches below were brought to the ports of daae01c and run on the schematic of osc_core (its layout is being
redrawn), with ``signoff sim`` on a copy of signoff/tokla.toml without the core's layout keys.

Startup bench load above the regulator's size
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench now holds both osc_core diodes with their replicas, the cmref divider with tune's split
capacitor, both OTA tails on kit devices under a stand-in of their input pairs, and trim_dac's copies of both
diodes. With the old 10 mA sink kept beside them (7.5 mA on a first try), vreg settled at 1.12 V at slow and
vreg_ok never rose, because the tails (2.6 mA) and tune's dummy branch (1.7 mA, 34 copies) came on top of a sink
that stood for the whole oscillator. The sink is now 5 mA, which puts 10.5 mA on vreg in all (ivreg_ma), the
largest current the regulator is sized for. Note that the oscillator alone draws 6.6 mA at band 8 and vmid at slow
(osc bench, schematic), twice the old core, so its largest current at the crossings is likely above 10 mA and
needs its own regulator run.

The startup bench at slow (64adfc2, schematic) then gave:

================================================= ===========
Figure                                            slow
================================================= ===========
vreg_ok after enable (us)                         3.71
Fixed share filter corner, ifix to fixgate (kHz)  1.13
ib_osc within 0.1 % after vreg_ok (cycles)        45.1
Tail within 0.1 % after vreg_ok (cycles)          77.2
Tail current, one OTA (uA)                        1322
Tail at the first trim step (%)                   0.053
Tail at the end of the search (%)                 -0.130
Tail, worst between them (%)                      -0.130
Fixed share, worst (%)                            -0.158
Steered share, worst (%)                          0.109
================================================= ===========

Every figure is within the 0.2 % that the trim and the search need. The fixed share still falls by 0.2 % after
the release, because the tail drains follow cmref down as vreg settles and pull the held fixgate about 0.1 mV
down through the tails' gate-drain capacitance.

Fixed share bypass at slow and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench at slow and -40 C (64adfc2, schematic) stops because the tail current has not settled by the
end of the held run (0.16 % off at 8 us). With fast_start high, fixgate still trails ifix with a time constant
near 1 us. fixgate sits at 0.72 V there, so the 0.42/0.15 bypass nfet (XMfb in tune) sees under 1 V of Vgs with
its body effect, against 10 pF and the tails' gates. At the release, 64 cycles after vreg_ok, fixgate is 2.9 mV
below ifix and the fixed share 5.7 % below its settled value, and the filter then holds that error through the
trim and the search. The fix belongs in tune (a stronger bypass at that gate voltage, kept small in charge at the
release) and is open. The bench's failure stays as it is, since a tail that does not settle must not pass.

The bypass was then made stronger in tune, and the first tries failed the other way. A 1u/0.15 lvt and a 2u/0.15
standard bypass leak through their junctions at 125 C, and with the bypass off that current flows through the 8
MOhm filter resistor, so the operating point sits 0.14 and 0.24 % of tail current away from the held run and the
bench stopped at slow (startup, d042099's tune with each bypass). The bypass is now 0.5u/0.15 lvt: it holds the
tail within 0.05 % at slow and -40 C, and its leakage moves the tail by 0.09 % at slow over the filter's tenth of a
millisecond, long after the search. The bench now judges the tail against its value at the end of the held run
and prints the leakage step beside it (tail_leak_pct). With that, the tail moves 0.21 % during the search at slow
and 0.34 % at slow with low passives, from the regulator's last settling that the filtered share cannot follow;
the second stands in signoff/pending (startup-tail-drift), and the runs are in doc/runs/startup-*.txt.

Ripple jitter and the regulator's settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench at fast gave 17.2 ps pp of ripple jitter against 15. The ripple run records one 10 MHz period
from 30 ns, while the regulator is still settling from its operating point under the doubled tank's current.
The quadratic drift term of the fit does not follow that settling, and the same run without ripple gives 13.6 ps
pp of tank "ripple" on its own. The ripple figure now comes from the difference of the edges of the ripple run
and of the same deck without ripple (``model.figures.difference_phasor``), so what both runs share drops out.

That doubles the ripple run's CPU. We took runs of both decks by hand at fast to choose the step:

============== =========== ============== ================ ==================
Steps a cycle  Tank (ps)   LO, open (ps)  Ripple jitter    CPU of one run (s)
============== =========== ============== ================ ==================
200            0.587       4.266          4.109            31.6
100            0.588       4.166          4.008            18.4
75             0.545       4.239          4.098            14.6
65             0.525       4.220          4.084            14 to 16
60             0.455       4.350          4.242            14 to 16
50             0.754       3.864          3.648            11.3
============== =========== ============== ================ ==================

Both runs now step at 65 a cycle, within 0.6 % of the figure at 200. The rest of the cost is paid in the same
bench. The tuning runs count three cycles in windows sized a level at a time (0.9 of the band's count at vmid
for vmid +- 50 mV, 1.0 at 1.25 V and 0.7 at 0.45 V), and the detector deck steps at 10 ps, which moved reset_s
by 0.12 % and detector_delay_s by 0.01 %.

=================== ============================== ==============================
Model bench at fast before (64adfc2)                after (96741e1)
=================== ============================== ==============================
ripple_jitter_ps    17.16                          4.08
ripple_open_ps      15.23                          4.22
kvco_mhz_v          496.97 to 564.34               498.95 to 561.20
bw_mhz              2.541 to 2.780                 2.528 to 2.791
pm_deg              63.125 to 63.234               63.117 to 63.235
hop_us              1.54 to 1.56                   the same
cold_start_us       13.04                          the same
cpu_s               161.4                          155.5
=================== ============================== ==============================

The CPU of the two runs is not a clean comparison, since the machine was shared and the search counted four
bands ahead of need in the first run and none in the second (9.8 s). Deck by deck, the ripple pair cost 6.6 s more
(27.2 against 20.6 s), the tuning runs 5.3 s less and the detector about 1.5 s less.

vreg sensitivity in the osc bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The osc bench now prints kvreg_hz_v, the middle band at vmid with vreg forced 50 mV either side of the voltage
that the regulator gave in the same band's run. Its run (2.4 CPU s at slow) is paid for by counting three cycles
a level in place of four. At slow (schematic) it gave -120 MHz/V, against the plan's 150 MHz/V, with 170 mV of
least tail Vds. The band figures moved by 0.01 % or less and amp_min_mv by 0.07 %, while ivreg_delta_ua went from
23.0 to 28.3 uA, since its two averages now span different fractions of a cycle. The bench took 59.7 CPU s
against 69.4 before (d65135b against daae01c), on a shared machine.

Band drift margin of the new oscillator
---------------------------------------

The band tables of 113c944 (tuning design bench, extracted core, ``make band-tables``) leave -0.72 % of fine-range
margin for a table made at -40 C and used at 125 C at the slow corner, against the 2 % that
tests/test_band_drift.py holds. The old tables (schematic, older oscillator) left 2.24 %. The served bands 3 to 6
now run 3.3 to 3.7 % faster hot than cold, against 0.9 to 1.2 % before, so the side below vmid at 125 C needs
11.52 % and has 10.80 %. Cold, the bands tune about 1.9 times as steeply as hot (659 against 350 MHz/V for band 3
at vmid), and they keep 18.7 % below vmid and 29.4 % above it.

No fix is in yet. The margin test stands as a strict expected failure with its bar unchanged. The old and the new
tables differ both in the oscillator and in the extraction, so a schematic run of the new oscillator would tell
which one moved the drift.

The least range also sets ``FINE_RANGE_PER_64``, which fell from 5 to 4. The logic bench at 95e8dc2 then failed
``fresh_table`` at every corner, because its entry of 20 sits 6.3 % fast and counts beyond 4/64, so the search marks
it failed although the loop could reach it. The three runs are listed misses, as is ``end_band_8pct`` at the
bottom end at tt, which counts 34 against 32 and locks on band 15.

Band drift and the n-diffusion share of the bias resistor
---------------------------------------------------------

A band code found at one temperature end is reused at the other, so each served band's drift from -40 to 125 C,
half a band step, one count and the supply's pull must fit in the fine range on either side of vmid with 2 % to
spare (tests/test_band_drift.py). We made tuning tables at both temperature ends of the slow and fast corners on
the extracted core and on its schematic (``make band-drift`` now does this), first at 5487eaf with half of the beta
multiplier's resistor in n-diffusion, then with larger shares. The share is the n-diffusion part of R at 27 C.

.. list-table:: Tuning design bench, served bands at vmid, hot against cold
   :header-rows: 1

   * - Core
     - Share
     - Corner
     - Bands
     - Drift (%)
     - Worst side
     - Margin (%)
   * - extracted
     - 0.49 (5487eaf)
     - slow
     - 3 to 6
     - +3.23 to +3.65
     - below vmid, 125 C
     - -0.68
   * - extracted
     - 0.49 (5487eaf)
     - fast
     - 9 to 15
     - +3.28 to +6.04
     - below vmid, 125 C
     - -1.87
   * - schematic
     - 0.49 (5487eaf)
     - slow
     - 3 to 7
     - +2.22 to +3.28
     - below vmid, 125 C
     - -0.37
   * - schematic
     - 0.49 (5487eaf)
     - fast
     - 10 to 15
     - +2.75 to +4.55
     - below vmid, 125 C
     - +0.04
   * - extracted
     - 0.69 (trial)
     - slow
     - 3 to 6
     - +1.10 to +1.53
     - below vmid, 125 C
     - +1.50
   * - extracted
     - 0.69 (trial)
     - fast
     - 9 to 14
     - +0.64 to +3.00
     - below vmid, 125 C
     - +1.71
   * - extracted
     - 0.76 (trial)
     - slow
     - 3 to 6
     - +0.39 to +0.81
     - below vmid, 125 C
     - +2.25
   * - extracted
     - 0.76 (trial)
     - fast
     - 9 to 14
     - -0.19 to +2.11
     - below vmid, 125 C
     - +2.80
   * - extracted
     - 0.80 (b526c5f)
     - slow
     - 3 to 6
     - -0.05 to +0.37
     - below vmid, 125 C
     - +2.74
   * - extracted
     - 0.80 (b526c5f)
     - fast
     - 9 to 14
     - -0.71 to +1.56
     - above vmid, 125 C
     - +3.11
   * - schematic
     - 0.80 (b526c5f)
     - slow
     - 3 to 7
     - -1.00 to +0.07
     - below vmid, 125 C
     - +2.96
   * - schematic
     - 0.80 (b526c5f)
     - fast
     - 10 to 14
     - -1.19 to +0.26
     - above vmid, 125 C
     - +3.12
   * - extracted
     - 0.84 (7ba1feb, reverted)
     - slow
     - 3 to 6
     - -0.49 to -0.07
     - below vmid, 125 C
     - +3.15
   * - extracted
     - 0.84 (7ba1feb, reverted)
     - fast
     - 9 to 14
     - -1.22 to +1.02
     - above vmid, 125 C
     - +2.70

The extracted rows at 0.80 are the tables of record in tests/cases (``make band-tables``). At half n-diffusion the
extraction added 0.4 to 1.5 % of drift, but the schematic alone missed at slow and only just met at fast, so the
circuit and not the extraction set most of the 3.3 to 3.7 %. Above band 5 the higher bands, with more of the bank
switched in, drift more at every share (at 0.80 and fast, band 14 by 2.3 % more than band 9). The share moves all
bands alike and cannot take that spread out.

What moves with temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Short decks of the oscillator with its bias, regulator and buffer (schematic core, slow, band 4 at vmid, trim 15,
averages over 8 ns after 22 ns, 0 V sources on the currents) gave at 5487eaf:

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C
     - 125 C
   * - ib_osc (uA)
     - 73.8
     - 105.6
   * - ifix (uA)
     - 50.0
     - 72.7
   * - Fixed share, one tail (uA)
     - 726
     - 1112
   * - itune (uA)
     - 92.5
     - 113.5
   * - Steered share, one tail (uA)
     - 187
     - 228
   * - icanc (uA)
     - 75.2
     - 135.1
   * - Differential peak (mV)
     - 300
     - 380
   * - Tank common mode, cmref (V)
     - 0.890, 0.888
     - 0.922, 0.887
   * - Tail node, average (V)
     - 0.197
     - 0.247
   * - Load gate pgb (V)
     - 0.664
     - 0.858
   * - Current from vreg (mA)
     - 4.19
     - 6.16
   * - Frequency (MHz)
     - 940.6
     - 969.8

The same deck at 125 C with currents held at their -40 C values by current sources in place of their mirrors:

.. list-table::
   :header-rows: 1

   * - Held at the -40 C value
     - Frequency (MHz)
     - Against -40 C (%)
   * - nothing
     - 969.8
     - +3.1
   * - ib_osc and ib_trim
     - 792.9
     - -15.7
   * - ib_osc, ib_trim and itune
     - 763.9
     - -18.8
   * - the same, and icanc near 76 uA (trim 11)
     - 783.8
     - -16.7

- At fixed currents the core runs about 17 % slower at 125 C, from the OTAs' mobility. Its common mode rises 32
  mV above cmref and its amplitude grows, so the tails gain 50 mV of headroom and the loads lose 0.2 V of gate
  drive.
- The beta multiplier's current rises 43 % and gives back about 20 % of frequency (f goes as ib_osc to the power
  0.56 here). itune rises 23 % at the same vctrl and gives another 3.7 %.
- icanc rises 80 % against 47 % for the tail current. With the bias currents held it still rises 1.33 times, so
  the trim DAC's copies carry more of ifix when hot. The extra cancellation slows the tank by 2.6 %, so it works
  against the drift and does not cause it. We did not trace why the copies gain.

The drift is the small difference of two terms near 20 %, so a change of a few percent in how the core itself
falls with temperature, such as the doubled tank, shows in full. We did not rerun the tank before the doubling
to say which of its changes moved that term.

Share chosen
~~~~~~~~~~~~

- XRSN is 60 um of n-diffusion and XRS 0.85 um of res_high_po, 7.1k and 1.8k at 27 C, so R stays 8.9k and the
  current at tt does not move. Each extra 0.1 of share took 1.1 % off the drift at slow and 1.4 % at fast
  (extracted).
- From 0.80 on, the slow corner's worst side is still below vmid at 125 C, while the fast corner's has moved above
  vmid at 125 C, because its lowest served band now runs slower hot. A larger share trades one margin for the
  other.
- The oscillator with the tank one and a half times larger leaves only 1.71 % at slow with 0.80 (below), and 2.24 %
  with 0.84. We tried 0.84 here (7ba1feb: XRS at the kit's least length of 0.5 um, XRSN 63 um). Its tables gave
  10.97 % as the least fine range, so ``FINE_RANGE_PER_64`` became 5. With 5 (not committed) the logic bench passed
  ``fresh_table`` at every corner but failed ``cold_start`` at tt and ``end_band_8pct`` at the top end at tt, slow
  and fast (4 failures, 1 listed miss). Those failures were not traced, so the share went back to 0.80, where the
  least fine range is 10.93 % and the parameter 4. Note that both shares sit within 0.05 % of the step from 4 to
  5, so the tables of the drawn core decide the parameter.
- The degeneration resistor in tune stays all n-diffusion. It is already at the full share, and any res_high_po in
  it would let itune rise further when hot and break the loop gain's tracking of the pump reference. The pump's
  XRQ and XRCP are untouched. Icp goes as 1/(mu R^2) and Kvco/f as mu R^2, so R itself drops out of the loop gain.

With the share at 0.80 (b526c5f, extracted core, other cells schematics):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - Range, all bands (MHz)
     - 479 to 1619
     - 429 to 1415
     - 576 to 1936
     - osc bench
   * - Least overlap (%)
     - 78.7
     - 69.8
     - 81.9
     - osc bench
   * - Crossover, five channels (MHz)
     -
     - 2.04 to 2.26
     - 2.45 to 2.68
     - model bench
   * - Phase margin, worst channel (deg)
     -
     - 62.3
     - 63.2
     - model bench
   * - Stale hop (us)
     -
     - 2.1 to 2.4
     - 1.46 to 1.52
     - model bench

The CI run of 3355e63 had 2.09 to 2.31 MHz at slow and 2.51 to 2.70 MHz at fast, so the crossover fell by up to
2.4 %, and the range and overlap moved by under 1 %. The slow corner's least crossover keeps 0.04 MHz above the
2.0 MHz that the plan holds there. At 0.84 (7ba1feb) the same benches gave 2.05 to 2.24 and 2.46 to 2.68 MHz, and
the range and overlap moved by under 0.2 %.

The model bench at the two crossings where the stale hop missed (b526c5f, extracted core) gave:

- At slow with low passives, every stale hop within 1.46 to 3.02 us (12.4 to 13.2 us in doc/runs at a673bb4), with
  a crossover of 1.88 to 2.29 MHz (1.77 to 2.24 before).
- At fast, 125 C and 1.71 V, seven of the eight stale hops within 1.56 to 1.96 us, and the hop into channel 16 at
  13.22 us, its stale residual 11.1 % (7.5 to 8.7 % for the other channels, 11.9 to 15.8 % before). The oscillator
  moves -368 MHz/V of vreg there, so that residual holds the regulator's low supply as well as the temperature, and
  the share does not reach it. The crossover is 2.03 to 2.45 MHz (1.95 to 2.39 before).

Check on the larger tank
~~~~~~~~~~~~~~~~~~~~~~~~

The oscillator with the tank one and a half times larger (7a7ec7b) is not drawn yet, so it was run on its
schematic core, from a copy of that commit with each share in bias and the 52-step tuning bench:

.. list-table::
   :header-rows: 1

   * - Share
     - Corner
     - Bands
     - Drift (%)
     - Worst side
     - Margin (%)
   * - 0.49
     - slow
     - 3 to 7
     - +3.25 to +4.56
     - below vmid, 125 C
     - -1.82
   * - 0.49
     - fast
     - 10 to 15
     - +3.25 to +5.41
     - below vmid, 125 C
     - -1.14
   * - 0.80
     - slow
     - 3 to 7
     - -0.06 to +1.19
     - below vmid, 125 C
     - +1.71
   * - 0.80
     - fast
     - 10 to 14
     - -0.74 to +0.81
     - above vmid, 125 C
     - +3.43
   * - 0.84
     - slow
     - 3 to 7
     - -0.51 to +0.65
     - below vmid, 125 C
     - +2.24
   * - 0.84
     - fast
     - 10 to 14
     - -1.24 to +0.29
     - above vmid, 125 C
     - +3.03

On the present core at 0.80 the extraction took 0.22 % of margin at slow and 0.01 % at fast. With 0.80 the larger
tank misses 2 % at slow, and with 0.84 it needs the logic's limit at 5 to be mended first, so the share must be
set again on its drawn core with ``make band-drift``.

What it left
~~~~~~~~~~~~

- ``FINE_RANGE_PER_64`` stays at 4. The least fine range of the corner tables is 10.93 % below vmid at slow and
  125 C, and 64 (0.1093 - 1/32) = 4.99. The logic bench on the new tables (c1101d8) ran 53 cases with 0 failed and
  the same four listed misses, so ``fresh_table`` still fails at tt, slow and fast, since its entry sits 6.3 % fast
  against 4/64.
- The tuning design bench stopped band 0 at slow and 125 C with Timestep too small at 50 steps a cycle, on the
  schematic and the extracted core alike, always at the first vctrl breakpoint after vmid (44.744 ns). Moving that
  breakpoint by 0.5 ps moved the failure to the next one. The tuning bench now takes 52 steps a cycle, which ran
  every band, and its frequencies agree with the 50-step run within 0.03 % at slow and -40 C. The osc bench keeps
  50 steps, so CI is unchanged.
- ``make band-tables`` now adds the fast corner at 125 C (one tuning run, about 175 CPU s), and ``make band-drift``
  takes eight tuning runs (about 22 CPU minutes). Neither runs in CI.

Loop bench start with the filtered tail gate
--------------------------------------------

The CI run of 1db19be failed model_agreement at every corner (237 to 623 %) and loop_count (2 to 3 cycles). The
whole transistor loop, started in lock from the loop's operating point, ran 2.2 % fast at tt (transistor_offset_ppm
22432) against the behavioural oscillator fitted to the band's own decks. Those decks start the tank from rest, and
the tail voltage's jump as it starts pulls the filtered tail gate (fixgate) about 2 mV down through the tails'
gate-drain capacitance, where the filter holds it for a tenth of a millisecond. The loop's start state, 4 ns after
preset falls, had the gate 0.8 mV up instead, so the two ran 3 % of fixed tail current apart.

- Holding fast_start for the first 8 ns of every oscillator deck did not help: the bypass (0.5u/0.15 lvt) settles
  fixgate in about 20 ns at tt.
- Kicking the tank in the state run, 12 ns under preset, pulled the gate up, not down.
- The fix kept: the band's decks report fixgate less ifix (1.3 to 1.8 mV below), and the transistor run starts its
  gate at the same offset from its diode. That took the start error to 0.33 % at tt and 0.46 % at slow (loop
  bench, d4e686b).
- The transistor run's own start pulls the gate again, 0.4 to 1.1 mV up in its first 20 ns. A first pre-run
  (pll_pre_gate, 20 ns) now measures that pull, and the transistor run and the pre-run that places the reference
  start the gate that much lower.
- The fit decks' regulator rises 3 to 16 mV in the counting window, because the running tank draws 0.65 mA less
  than the tank at rest (tt), while the transistor run starts at the regulator's operating point. Each level of
  the fitted curve is taken back to that point with the band's own vreg sensitivity (a vreg step deck, 9, -125 and
  +105 MHz/V at tt, slow and fast).

With both, the loop bench of 83d57b1 (design runs, extracted core) starts within +536, -1159 and -1325 ppm at tt, slow
and fast, counts every cycle right (loop_count met), and the model misses the step response by 23, 17 and 32 %
against 20. The CI run gives the figures of record. Passing the tune path's measured pole (1.7 to 3.2 ns) to the
agreement model as well moved those figures by under 1 % (design runs, not kept). The measured phase before the
step drifts about twice as fast as the model's at tt, and recovers more slowly after it. That drift is shared by a
run without the step, and the bench now takes it off (Step response as the difference of two runs).

Flow with the new search limit
------------------------------

With FINE_RANGE_PER_64 at 4 the CI run of 1db19be stopped in the detailed route with DRT-0218 (guide not connected
for a net). The global route's antenna repair had added a diode cell, and the detailed route took the global
route's pin access (-no_pin_access), which has none for the new cell. The detailed route now runs its own pin
access. The flow bench then routed with no violation in 496 CPU s outside CI and 531 CPU s in the CI run of 3355e63.

Step response as the difference of two runs
-------------------------------------------

The transistor run starts 530 to 1325 ppm off the fitted oscillator, and that offset moves while the filtered tail
gate and the regulator settle. The model was given the offset measured before the step but not its motion, and
the motion was the size of the miss. Run without the step, the transistors' phase moves -0.81 degrees from edge 1
to edge 11 at tt against -0.24 degrees in the model from the same offset, and at slow and fast the two move in
opposite directions (table below). In the model alone, 1000 ppm of start error moves the reference phase about 1
degree within the 12 cycles, a quarter of the step.

We now measure the step as a small-signal response is measured in a run that has not settled. Two runs start from
one state and differ only in the step, and the measured response is the difference of their phases at every edge.
What both runs share, the start offset and its drift, drops out, while the loop gain, the filter and the delays
still set the difference.

- pll_common runs the first four edges from the start state and stops a quarter period before the fifth, after
  the pulses of the fourth. It writes its node voltages (wrnodev).
- pll and pll_unstepped go on from that state side by side, with and without the step, and ``model.edges join``
  puts each after the common part before its cycle table is made. loop_count, loop_sign and the power come from
  the stepped run as before.
- The state file holds the circuit's nodes but not the devices' internal nodes. Started with uic, those began at
  0 V, and the kick moved the phase of both runs by up to 0.15 degrees. The two runs therefore start from an
  operating point with every node held at its state (no uic). The stepped run then stays within 0.005 degrees of
  the unbroken run of f219e13 at every edge, with the same power to five digits (loop bench, tt).
- The model runs the same pair from the same offset and takes their difference as well. Its response to the step
  from exact lock differs from that difference by under 0.02 degrees at 1000 ppm (0.5 % of the step), so either
  would serve. We kept the pair, because the model's detector, pump mismatch and tuning curve are not linear, and
  the pair meets them at the state that the transistor runs pass through.
- ``model.agreement`` fails on two tables whose edges differ, or whose phases differ before the step by more than
  1 % of the step, so a pair from two start states cannot pass.

The three corners below come from the loop bench of 600e4e5 (``signoff sim signoff/tokla.toml loop``, extracted
osc_core and the other blocks as schematics, and the model). The first row is the stepped run alone against the
model's stepped run, which is what the row judged before, taken from the same runs. The CI run of 3355e63 gave
23.5, 17.0 and 32.0 % for it.

======================================================== ============ ============ ============
Figure                                                   tt           slow         fast
======================================================== ============ ============ ============
Stepped run alone against the model, % of the step       23.5         17.1         32.0
model_error_pct, difference of the two runs              4.53         12.9         5.15
transistor_offset_ppm                                    533          -1160        -1325
unstepped_drift_deg, run, edge 1 to edge 11              -0.81        -1.38        -0.51
model_unstepped_drift_deg, model from the same offset    -0.24        0.79         0.39
count_errors, wrong_sign                                 0, 0         0, 0         0, 0
lock_ppm, lock_deg (settling run)                        8.2, 0.035   12.0, 0.067  1.6, 0.016
power_mw                                                 14.29        13.39        15.86
======================================================== ============ ============ ============

The row now meets at every corner, and the CI run will give the figures of record. What is left is largest at slow,
where the measured response crosses zero about one cycle ahead of the model's (edge 10: +0.13 against -0.38
degrees), so the transistor loop is a little faster there than the fitted curve and the measured pump currents
predict.

The added run costs its part after the fork, 7.25 cycles. Counted in accepted time points, which the machine's load
does not move, the transistor runs at tt went from 15009 (two pre-runs of 26 ns and one run, 09f801f) to 20921. To
pay for part of it, the gate pre-run now stops at 20 ns, where its figure is read, and the edge pre-run stops once
clk_div has risen (ngspice's stop), which took the two from 2644 to 1539 points at tt with the same figures
(first_div 9.99975 against 9.99972 ns). The CPU seconds that these runs print are not comparable from run to run,
because other jobs shared the machine: the same 7010 points took 52 to 84 s.

============================== ============= ============= =============
Run, accepted time points      tt            slow          fast
============================== ============= ============= =============
pll_pre_gate, pll_pre          1019, 520     1012, 469     1029, 521
pll_common                     5355          5261          5418
pll, pll_unstepped             7017, 7010    6953, 6953    7102, 7105
Added against one run          5912          5818          6031
cpu_transistor_s               209           165           178
============================== ============= ============= =============

At fast the bench was not run with one transistor run, so the table takes its two pre-runs of 26 ns at 1312 points
each, as at slow. At the 5.8 ms a point of the single run of 09f801f (71.8 CPU s at tt), the added points cost about
34 CPU s a corner, about 100 CPU s over the three corners that CI runs. The flow's first detailed route no longer
runs its own pin access, which took 70 CPU s (Flow with one pin access less), so the benches' total still grows by
about 30 CPU s, which no cut here pays.

The settling pre-run now stops once preset has fallen below 0.1 vdd (ngspice's stop), because model.edges reads
nothing after the release. It ran 40 reference periods, while the release comes after about 35.6. The release and
the reference shift did not move (712.761 ns and 10.0837 ns at tt), and every figure of the loop bench but its CPU
came out the same at the three corners (loop bench, 41e7701 against 600e4e5, design runs).

============================================= ============= ============= =============
settle_pre                                    tt            slow          fast
============================================= ============= ============= =============
Accepted time points, 40 periods              5121          5015          5405
Accepted time points, stopped at the release  4339          4281          4625
Transient iterations, before and after        22992, 18746  21836, 18104  27785, 23286
============================================= ============= ============= =============

The 2296 points are worth about 5 CPU s over the three corners at the pre-run's own 2.2 ms a point (11.3 CPU s for
5121 points at tt). Stopping earlier still would need the release predicted without the run, and the divider edges
before it. Extrapolated from the edges of the tt pre-run up to 100 to 600 ns, the last edge before the release
misses by 1 to 72 ps, which moves the reference shift and every figure after it, so we did not take that step.

The balance against one transistor run is now about +25 CPU s over the three corners that CI runs: about +100 s
for the added points, -70 s for the first route's pin access and -5 s for the settling pre-run. No other cut was
found that keeps every figure (Flow with one pin access less), so the benches' total CPU in CI still grows.

Flow with one pin access less
-----------------------------

The stock flow ran pin access three times on the present logic: in the global route step, in the detailed route,
and in the detailed route that follows the antenna repair, about 70 CPU s each on one thread. The first detailed
route now takes the access points that the global route step wrote. That is safe only where every pin has them,
so a hook before the route (``flow/route_access.tcl``) counts the pins without access points and adds
-no_pin_access only when there are none. A diode of the global route's antenna repair has none, and the route then
runs its own pin access as before (DRT-0218, Flow with the new search limit).

The repair after the route is the stock one, run from a hook after the route (``flow/antenna_repair.tcl``, with
SKIP_ANTENNA_REPAIR_POST_DRT set), with one change: its route runs its own pin access, because the diodes it adds
have none. A trial with -no_pin_access on both routes stopped in the second with DRT-0218 on net ``_1666_``.

That second route comes from one net. After the first route, ``_1666_`` reaches the A2 input of an o21ai_0 with a
met3 side-area ratio of 416.75 against 400, while the global route's estimate for the same pin is 7.1, so a repair
with a 10 % margin in the global route step found nothing (trial, not kept). The repair then adds one diode, and
the second route with its pin access costs about 120 CPU s. We left it as it is.

Later trials started from the layout after the first route (OpenROAD outside the flow, one thread):

- ``repair_antennas -jumper_only`` inserted nothing. After a route with -no_pin_access (34 CPU s for the whole
  trial), ``_1666_`` still failed at 416.75.
- The stock repair, a separate ``pin_access`` and a route with -no_pin_access left no antenna violation in 104 CPU s,
  so the pin access only moved.
- Run in the same session as the first route, the repair gives a diode without access points as before, and the
  second route stops with DRT-0218. The router updates pin access for new cells only after a full pin access in
  the same session.
- The router's pin access for a list of instances exists in its C++ interface, but neither the Tcl command nor the
  Python binding takes such a list, so a flow hook cannot call it.

Avoiding the violation would need a global route estimate that bounds the detailed route's ratio. For this pin the
two differ by a factor of 59, so no margin on the estimate holds by design.

=========================================== ======================= =======================
Flow bench, one thread                      09f801f                 4a35bd2
=========================================== ======================= =======================
flow_violations                             0                       0
slack_slow_ns, slack_fast_ns                0.2678, 0.1343          0.2678, 0.1343
setup_slow_ns                               0.9791                  0.9809
cells                                       2885                    2885
Pin access in the route step, CPU s         70 and 76               72 (second route)
Route step, CPU s                           381                     337
cpu_s, wall_s                               520, 536                493, 498
=========================================== ======================= =======================

Both were ``signoff sim signoff/tokla.toml flow`` on a machine shared with other runs, so the totals move with the
load (the global route step took 83 and 96 CPU s for the same work). The cut is the 70 CPU s of the first route's
pin access.

Oscillator noise, third step
----------------------------

The noise bench gave 10.2 ps at slow and 800 MHz against 9 (CI run of 3355e63, extracted core, estimate), with the
oscillator's slow part at 8.5 ps and its white part at 5.5 ps. The shares by group and the what-ifs that set the
budget of this step are in Phase noise and jitter, section Budget of the third step. Every attempt below was run
with ``signoff sim`` of the noise bench at slow on the schematic core, from a copy of signoff/tokla.toml without
the core's layout keys, where the core of 09f801f gives 9.87 ps. Attempts K to M, P and Q were not committed.
Attempt N is cf72368. Its figures below are from 75ab208, which adds the startup bench's stand-ins and the
regulator's larger gate sink, unless a run names another commit.

The common-mode loop was checked on a hand deck of the oscillator with its regulator, bias and LO buffer (band 7,
vctrl 0.85 V, slow corner):

- An AC analysis at the DC point, with a voltage and then a current injected at the gate of XMfa1, gives the
  loop gain by Middlebrook's double injection.
- A 150 ns transient from the start-up kick gives the period and the peak of every cycle after 50 ns. Their rms
  wobble about a quadratic trend shows squegging (0.001 % of the period and 0.003 % of the peak on the core of
  09f801f at 125 C).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Jitter at 800, 1000 MHz (ps)
     - Slow, white part at 800 MHz (ps)
     - L(1 MHz) at 800 MHz (dBc/Hz)
     - Oscillator power (mW)
     - Kvco at 800 MHz (MHz/V)
     - What failed, and the cause
   * - Core of 09f801f
     - 9.87, 8.56
     - 8.18, 5.39
     - -88.6
     - 10.64
     - 286.2
     -
   * - K. Common-mode pairs, tails and load diodes twice (m = 4), on the core of 09f801f
     - 9.57, 8.36
     - 7.77, 5.44
     - -88.9
     - 11.04
     - 281.5
     - The loop's own share of the slow part fell from 23.5 to 12.9 %, as expected. At the DC point the loop gain
       stayed at 6.5 but unity moved from 200 to 316 MHz with -3.5 degrees of margin (39 degrees before), because
       the wider load diodes moved the pole at the load gates up. The period wobble at 125 C rose from 0.001 to
       0.004 %. Not kept, and not run at -40 C.
   * - L. The tank about 1.45 times by finger counts: fixed and steered tails 86 and 20, input pairs 9, loads 29,
       cross pairs, core pair, common-mode loop and icanc copies 1.5 times, sense resistors 7 kOhm, bank MIMs and
       switches 1.45 times
     - 8.32, 7.50
     - 7.11, 4.14
     - -89.6
     - 14.03
     - 302.4
     - Band drift at slow: bands 2 to 6 ran 3.8 to 6.4 % faster at 125 C than at -40 C, margin -3.86 %. At fast:
       bands 9 to 15, 3.7 to 6.7 %, margin -2.57 %. The core pair, cross pairs and cancellation copies grew 1.5
       times against 1.43 for the tails, so the cold bands came out 3 % low (band 3 at vmid 954 against 985 MHz).
       The 800 MHz channel moved to band 6. Crossover at slow 2.03 to 2.31 MHz.
   * - M. L with the common-mode pairs and tails twice again (m = 6) and the load diodes kept
     - 12.81, 9.78
     - 11.69, 5.17
     - -87.7
     - 15.29
     - 218.5
     - The pairs carried far more than the diodes need, their Vgs difference raised the tank's common mode by
       0.11 V, the 800 MHz channel moved to band 9, and the regulator and bias sources rose to 4.4 ps each. The
       period wobble at 125 C was 0.019 %.
   * - N. Every core device 1.5 times: tails 90 and 21, input pairs 9, loads 30, cross pairs 3, core pair 6, core
       tail mirror 18, common-mode loop 3, icanc copies 3, sense resistors 6.7 kOhm, bank MIMs and switches 1.5
       times, dummy copies 40
     - 8.58, 7.69
     - 7.31, 4.31
     - -89.5
     - 14.53
     - 290.5
     - Kept. The cold bands are back on those of 09f801f, but the hot bands still run 1.1 to 1.4 % faster (see
       below). At the DC point the common-mode loop gain is 6.3 with unity at 200 MHz and 41 degrees at 125 C, and
       8.3 with unity at 316 MHz and 12 degrees at -40 C, as scaled from 09f801f. Both transients are steady.
   * - P. N with the common-mode pairs, tails and load diodes twice again (m = 6)
     - 8.38, 7.58
     - 7.05, 4.35
     - -89.8
     - 15.13
     - 285.9
     - Squegged at slow and -40 C: the period moved by 18 % and the peak by 41 % over the run, and the b pair's
       common mode swung 0.39 V.
   * - Q. N with the common-mode loop 4/3 times (m = 4)
     - 8.47, 7.61
     - 7.18, 4.33
     - -89.7
     - 14.72
     - 290.8
     - At slow and -40 C the period wobbled by 0.31 % and the peak by 0.49 % rms, against 0.002 and 0.003 % for N.
       The loop has no margin left at -40 C for a larger share of the load gates.
   * - R. N with the steered tails at 20 fingers, to bring the crossover at fast under 2.8 MHz
     - 8.78, 7.83
     - 7.50, 4.40
     - -89.6
     - 14.49
     - 276.4
     - The crossover fell to 1.85 to 2.26 MHz at slow and 2.30 to 2.69 MHz at fast (model bench), and the jitter
       rose by 0.22 ps, which the drawn core's usual excess over the schematic (0.34 ps for 09f801f) would take past
       9 ps. Not kept.

Attempts K, M, P and Q were stopped before band tables and model bench runs, and their Kvco comes from the noise
bench. R had the model bench at slow and fast, L had band tables at both corners and the model bench at slow, and
N had every run of the sections below.

The common-mode loop cannot grow against the tank as it stands, because at -40 C its unity gain sits at 316 MHz
with 12 degrees. A lower pole at the load gates (a capacitor there) or a lower loop gain would come first.

Band drift of the larger tank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band drift with N is worse than with the core of 09f801f at both corners, and the case band-drift-margin gets
harder. Band tables from the tuning design bench (schematic core, -40 and 125 C, ``python3 -m model.band_drift``),
N at cf72368 for slow and at d8032ee for fast:

============================== ============== ============== ============== ==============
Figure                          slow, 09f801f  slow, N        fast, 09f801f  fast, N
============================== ============== ============== ============== ==============
Served bands                    3 to 7         3 to 7         10 to 15       10 to 15
Drift of the served bands (%)   2.22 to 3.28   3.33 to 4.65   2.75 to 4.55   3.25 to 5.41
Fine-range margin (%)           -0.37          -1.91          0.04           -1.14
============================== ============== ============== ============== ==============

At slow and -40 C the bands of N lie within 0.2 % of the old ones, and at 125 C they run 1.1 to 1.4 % faster. At
fast the served bands run up to 1.1 % slower at -40 C and up to 0.6 % faster at 125 C. On a hand deck
at band 6 and 0.8 V the larger tank ran 1.28 % faster at 125 C and 0.1 % faster at -40 C. Scaling the tank's wire
loads in osc.spice by the same 1.5 moved both temperatures down by about 0.4 % and left the difference, and 500 pF
more on vreg changed nothing, so neither the fixed wire share nor the regulator's decoupling is the cause. The
DC point of the two cores is the same at both temperatures (fixgate 81 uV below ifix at 125 C in both). The
cause is not found. The same hot shift lowers vlock at slow, which spreads the crossover (below).

The tuning bench at slow (125 C) stops in band 0 with a time step too small at 44.744 ns, where vctrl starts its
ramp from 0.8037 V, with the core of 09f801f as well. For these tables the sixteen band decks of that run were run
by hand with the same settings, band 0 with that ramp 10 ps later, and the tables were written from their
measures.

Crossover and power
~~~~~~~~~~~~~~~~~~~

The steered share keeps its ratio to the fixed share (21 to 90), but the crossover spread grows with N, since the
channels lock at other points of the bands' curves. Model bench, schematic core:

=================== ===================== =====================
Figure              09f801f               N (75ab208)
=================== ===================== =====================
bw_mhz, slow        1.957 to 2.248        1.916 to 2.341
bw_mhz, fast        2.528 to 2.791        2.629 to 2.885
pm_deg, slow        62.4 to 63.5          61.8 to 63.4
pm_deg, fast        63.1 to 63.2          62.9 to 63.1
cold_start_us       13.3, 13.04           15.92, 13.06
=================== ===================== =====================

The bandwidth row's 2.8 MHz is missed at fast on the schematic, where the core of 09f801f already sits at 2.79 and
the extracted core of the CI run of 3355e63 gave 2.51 to 2.70 MHz. Scaled by that extraction, N would give about
2.79 MHz at fast and 2.05 MHz at slow, which is why R was not kept. The extracted core of N must be checked against
that row first.

The osc bench with N (75ab208, schematic core) keeps the range, the overlap and the amplitude at both ends of the
fine range:

==================== ======== ============== ======== ============== ========
Figure               tt, N    slow, 09f801f  slow, N  fast, 09f801f  fast, N
==================== ======== ============== ======== ============== ========
fmin_mhz             492.0    445.3          445.7    596.4          585.8
fmax_mhz             1648.0   1420.4         1445.1   1980.1         1991.2
overlap_pct          78.7     70.7           69.8     81.8           82.3
amp_min_mv           355.7    353.5          359.0    331.4          339.2
ivreg_ma             8.27     6.17           8.44     6.17           8.42
ivreg_delta_ua       73       117            192      68             138
kvreg_hz_v (MHz/V)   29       -120           -105     116            153
==================== ======== ============== ======== ============== ========

The vreg sensitivity at fast rose to 153 MHz/V, just above the plan's 150 MHz/V, since the larger tank draws more
of the regulator's output. The model bench's ripple jitter at fast is 3.4 ps pp (75ab208), so the row holds.

The loop bench at tt (75ab208, schematic core) gives 18.43 mW in lock, 0.66 ppm and 0.014 degrees. Its
model_agreement is 39.0 %, against 23 % in the CI run of 3355e63 (extracted core), and the row stays open. The same
bench on the schematic of 09f801f was not run to the end, so the share of that rise due to the larger tank is not
known.

The regulator's gate sink (XMB) had 40 units of 10 uA, and under the model bench's start-up load of 12.5 mA at slow
vreg settled at 1.329 V, below the vreg_ok threshold (1.338 V), so cold_start failed. With 52 units (d8032ee) vreg
settled at 1.361 V, but the OTA tail in the startup bench then moved by 0.42 % during the band search at slow,
against 0.18 % with 40 units, because a larger sink carries more of the regulator's slow settling into vreg after
vreg_ok. The sink now has 46 units and its switch 46 um (75ab208), which holds vreg at 1.357 V under 12.5 mA (vreg_ok at
3.90 us, cold_start 15.92 us, model bench at slow).

The ldo bench's heavy load is now 12.5 mA, which the oscillator of N draws at the slow corner with low passives
(osc bench, ivreg_ma 12.0 at band 8 and vmid, 0.31 mA more over the control range). At slow with low passives:

======================== ============================== ==============================
Figure                   40 units, 10 mA (record run)   46 units, 12.5 mA (75ab208)
======================== ============================== ==============================
dropout_margin_mv        179.6                          164.4
pm_deg                   72.5                           73.3
loop_gain_db             47.6                           46.9
unity_khz                610                            597
psrr_db_10mhz            28.1                           26.5
vreg_error_mv at 4 mA    0.72                           2.37
iq_ua                    737                            859
======================== ============================== ==============================

The pass device stays saturated and the margin holds. The larger sink leaves vreg 2.4 mV high at the light load and
costs 1.6 dB of rejection at 10 MHz. At slow and -40 C the margin is 74.8 degrees and the dropout margin 207 mV.

The startup bench's stand-ins follow the new tails (90 and 21 fingers, input pairs 18), and its sink of 5.25 mA
puts 12.0 mA on vreg at slow. The tail and the fixed share move further during the trim and the search than
before, and the case startup-tail-drift now covers the slow corner as well (75ab208, schematic core, against the
records in doc/runs):

====================== ============ ================== ================== ==================
Crossing               ivreg_ma     tail_worst_pct     fixed_worst_pct    before (tail, fixed)
====================== ============ ================== ================== ==================
slow                   12.1         -0.32              -0.39              -0.21, -0.25
slow, low passives     14.7         -0.49              -0.58              -0.34, -0.40
slow, -40 C            10.2         -0.10              -0.13              -0.05, -0.06
fast, 125 C, 1.71 V    14.0         -0.15              -0.18              -0.11, -0.13
====================== ============ ================== ================== ==================

Core layout for the larger tank
-------------------------------

The tank now takes about 1.5 times its power through finger counts of the same devices, and the core is drawn
again with the same method. The script keeps the counts of every row in one table of fingers. The tail gate
pattern, the width of the rings and the positions of the load diode and bias channel trunks follow from that
table, so a new count takes one edit. With the table at the old counts the script draws exactly the old core
(an XOR of the two GDS files in KLayout is empty, and the extracted netlists hold the same devices and
capacitors).

The tank devices keep their short lanes by taking wider fingers, as in the redraw for the split tails, and LVS adds
the widths of parallel fingers:

=========================== ======================= ===================================================
Devices                     Schematic               Drawn
=========================== ======================= ===================================================
Loads (XML1a to XML2b)      30 x 10u/0.35           20 fingers of 15 um, five ABBA units
Input pairs (XM1a to XM2b)  9 x 10u/0.3             8 fingers of 11.25 um, two ABBA units
Core pair (XMQa, XMQb)      6 x 8u/0.3              4 fingers of 12 um, one ABBA unit
Cross pairs (XMC1a to b)    3 x 8u/0.3              4 fingers of 6 um, one ABBA unit
Load diodes (XPgb, XPga)    3 x 4u/0.35             4 fingers of 3 um
Common-mode pairs           3 x 4u/0.5              4 fingers of 3 um, ABBA in single fingers
Common-mode tails           3 x 48u/2               12 fingers of 12 um
Tails, fixed and steered    90 and 21 x 10u/0.5     37 fingers of 15 um a quarter, 7 of them on itune
Cancellation tails          3 x 64u/2               12 fingers of 8 um a side
Core tail (XMqt)            18 x 40u/2              18 fingers of 20 um a side
Sense resistors             0.69 x 12.67 um         two segments of 6.335 um each
=========================== ======================= ===================================================

A tail of 111 fingers of 10 um does not split over the two sides of the axis, and its 21 steered fingers do not
split over two quarters. In fingers of 15 um each quarter holds 30 fixed and 7 steered fingers, at the positions of
the old pattern (2, 7, 13, 18, 23, 29 and 34 of 37 from the outer end). The diodes keep their fingers of 10 and
8.75 um, so the tails and diodes no longer share a finger width. Both widths lie in the kit model's widest bin (7 to
100 um) and the current density is unchanged, but the edge effects of the two widths are not matched. The input
rows grow 5 um taller and no longer set the width. The core row does, at 110 um between the ring centres.

One problem came up on the way:

- A first drawing of the working sizes (53 tail fingers a quarter) gave rings 134 um apart, although the widest
  row (input_tail2) reaches exactly 64.5 um and needs 132. The reach was summed in floating point to
  64.50000000000001 and rounded up to the next whole um. The reach is now put on the layout grid before the rings
  are sized.

``signoff run signoff/osc_core.toml`` at b377051 ends in SIGNOFF PASS: DRC, LVS (43 devices, 12 ports), PEX, the
layout fault (caught by LVS, port bp lacks one gate) and core_range_high, on the extracted core. The core is 120.8
by 153.75 um (18573 um^2) with 2245 fF of wiring against 1767, and 72 devices after merging. The tank nodes carry:

=========== ============ ==================
Node        Wiring (fF)  Before (fF)
=========== ============ ==================
ap          74.8         58.9
an          73.4         58.0
bp          66.9         53.1
bn          65.2         51.7
=========== ============ ==================

The largest share on ap and on bp is still to vreg (21.5 and 21.6 fF). The wiring grew by about a quarter, less
than the devices that it joins.

The core bench takes the rest of the oscillator from spice/, so its figures depend on the band bank that goes with
the core. With the band bank, osc.spice and tune.spice in spice/ at b377051, which still hold the smaller tank's
capacitors, the run above gives the first two rows. The other rows come from ``signoff sim signoff/osc_core.toml core``
on a copy of the project that holds the band bank, osc.spice and tune.spice of the larger tank (extracted core, and
the same copy with ``--schematic``):

======================================= ========== ========== ==========
Core bench (MHz, vctrl at 1.25 V)       tt         slow       fast
======================================= ========== ========== ==========
Band 0, smaller tank's bank             1777.6     1596.8     2079.0
Band 8, smaller tank's bank             1329.2     1134.4     1608.3
Band 0, larger tank's bank              1684.9     1498.8     1990.7
Band 8, larger tank's bank              1075.6     908.5      1318.0
Band 0, larger tank's bank, schematic   1667.7     1459.8     2013.0
======================================= ========== ========== ==========

With the larger tank's bank the least differential amplitude is 359, 358 and 344 mV at tt, slow and fast, and the
oscillator draws 8.30, 8.59 and 8.63 mA from vreg in band 0, within 0.5 % of the schematic. The tails' wider fingers
therefore move no current that the bench can see.

CI CPU of this step
-------------------

With the unstepped transistor run, the benches' total in CI was still about 25 CPU s above that of one
transistor run (Step response as the difference of two runs). Two cuts below pay for it, and neither moves a figure. CPU is compared in accepted time
points of the decks that were left out or shortened, since the machine was shared with other runs.

Spur bench's band search
~~~~~~~~~~~~~~~~~~~~~~~~

The spur bench walks pairs of adjacent bands until neither neighbour is predicted nearer the channel, and each
pair is a band run of six points (about 6000 accepted time points). The typical-corner estimate of a band now runs
about 14 % below the drawn core's bands near 1 GHz (band 6 at tt 973.1 MHz against 834.3, band 3 at slow 1011.4
against 868.3, band 9 at fast 1025.6 against 881.5), so from the old start, 3 % below the channel, the nominal run
walked from pair 3 to 5 at tt, 1 to 2 at slow and 7 to 9 at fast.

The nominal run now starts where the next band's estimate lies 12.5 % below the channel, which is its own pair at
all three corners. A mismatch sample keeps the old start. The five samples at tt choose bands 4 to 6 and end on
pairs 3 to 5, and a sample started above its pair can stop one pair higher with the same band counted in another
deck. A sample is told from the nominal run by the header's MC_MM_SWITCH.

Since a walk from any start on its old path ends on the same pair, the kept decks are the same as before (apart
from the run folder in their paths), and every figure is the same to the printed digit at the three corners:

===================== ================== ================== ==================
Figure                tt                 slow               fast
===================== ================== ================== ==================
band, f_band_mhz      6, 973.122         3, 1011.4          9, 1025.6
kvco_mhz_v            469.26             339.03             590.6
spur_dbc              -71.9725           -71.123            -61.837
ripple_uv             53.6986            81.961             137.04
phase_offset_ps       -41.8868           -55.114            -34.026
Pairs run, before     3, 4, 5            1, 2               7, 8, 9
Pairs run, after      5                  2                  9
cpu_s, before, after  51.7, 25.8         31.2, 29.9         51.4, 30.1
===================== ================== ================== ==================

Before is 1350734, after is 3dd3978 (``signoff sim signoff/tokla.toml spur``, extracted osc_core, one bench at a
time). The cpu_s figures move with the machine's load. The five mismatch samples at tt ran the same pairs and gave
the same figures before and after (spur_dbc -68.6369 to -73.2782).

The pairs left out hold 29679 accepted time points (tt 6075 and 5803, slow 6102, fast 5938 and 5761), counted by
running those decks again by hand with ``rusage all``. They took 59.4 CPU s there and 53.2 CPU s inside the
benches before the change, 1.8 to 2.0 ms a point, so the cut is about 55 CPU s of a CI run.

Model bench's start-up run
~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up deck (t_vreg_ok_s) ran to 8 us, while vreg_ok rises at 2.9, 4.0 and 2.3 us at tt, slow and fast, and
nothing is read after it. The run now stops once vreg_ok passes 0.9 vdd (ngspice's stop), and 8 us is only the
bound for a regulator that never gets there. The deck was run alone at the three corners before and after
(tokla::measure::startup with the headers of the spur runs above, then by hand with ``rusage all``):

======================================== ============= ============= =============
model_startup                            tt            slow          fast
======================================== ============= ============= =============
t_vreg_ok_s, before and after            2.736302e-6   3.756868e-6   2.062114e-6
Accepted time points, before             4031          4029          4036
Accepted time points, after              1500          2008          1167
Analysis CPU s, before and after         2.97, 0.99    2.90, 1.49    2.07, 0.89
======================================== ============= ============= =============

The figure is the same to every digit. CI runs the model bench at the three corners and again under half_c1, so
the cut is about 9 CPU s.

Tried and not kept
~~~~~~~~~~~~~~~~~~

- The noise bench's band search guesses from the same estimate and took four rounds at tt (bands 3, 4, 6 and 7,
  then 5 and 8, then 9, then 10) and three at slow. A guess lifted by the 14 % found both channels' bands in one
  round at tt (5, 6, 9 and 10), with the same bands chosen (6 and 9) and 2.3 against 2.6 CPU minutes for the
  bench. The chosen bands were then counted at another place in the search deck, which moved them by 0.08 and
  0.04 % (973.068 to 972.260 and 819.288 to 818.991 MHz) and vlock by 1.7 and 0.7 mV. fom_dbc_hz moved by
  0.005 dB and every phase noise by under 0.02 dB, but the ISF means moved by 10 to 14 %
  (isf_a_mean_1000_rad_per_fc -1.266e-4 to -1.449e-4), which we cannot show to lie inside their own spread. The
  saving was about 13 CPU s at tt and 8 at slow (analysis time of the search rounds in the bench logs, noise
  bench at tt of d129393 with and without the change, and at slow without it).
- Starting every spur run, the mismatch samples too, on the nominal pair. The five samples at tt end on pairs 3
  to 5, so a start at 5 would cost the samples that end lower one or two pairs more, and a sample that chose
  band 4 from pair 3 could stop on pair 4 with band 4 counted in another deck.

Balance
~~~~~~~

Against one transistor run the benches' total in CI is now about 39 CPU s lower: +100 s for the unstepped run,
-70 s for the first route's pin access, -5 s for the settling pre-run, -55 s for the spur bench's band search and
-9 s for the model bench's start-up run.

Larger tank on the drawn core
-----------------------------

The larger tank, its redrawn core, the bias block's four-fifths n-diffusion share and the loop bench's step as
the difference of two transistor runs were first run together at 3515af1. Every figure in this section comes from
``signoff sim signoff/tokla.toml BENCH --corner C`` with the extracted core (``make layout``) and every other cell
as its schematic. Jitter and phase noise are estimates from simulated sensitivities and device noise.

Crossover at fast
~~~~~~~~~~~~~~~~~

At 3515af1 the model bench gave a crossover of 2.433 to 2.864 MHz at fast, over the bandwidth row's 2.8 MHz. The
worst channel is 800 MHz in band 14, where Kvco/f is 63.9 %/V. At slow the least crossover was 2.008 MHz.

=================== ============== ============== ==============
Figure              slow           tt             fast
=================== ============== ============== ==============
icp_r_mv            818 to 822     668            579
kvco_f_pct_v        32.5 to 39.6   47.9 to 51.2   53.6 to 63.9
bw_mhz              2.008 to 2.410 2.435 to 2.593 2.433 to 2.864
=================== ============== ============== ==============

The pump reference (n-diffusion) and the degeneration resistor track each other, and so do the pump resistor and
the filter (res_high_po), so what is left of the spread comes from the tank. From slow to fast Icp R falls to 0.71
times, with the filter resistor, and Kvco/f rises 1.62 times, where resistors that track would give about
1.42. The spread from the slowest to the fastest channel is 1.43, against 1.40 between the budget of
2.0 MHz at slow and the row's 2.8 MHz, so a flat cut of the pump current cannot meet both. A cut of 3 % would also
take the slow crossover to about 1.95 MHz, where the jitter estimate (8.87 ps against 9) has little room.

Two attempts change the pump current alone, so the tuning path, the band tables and the band drift stay as they
are:

- Attempt A (be0ffdb, reverted in 36e7c51). About 15 % of the pump resistor XRCP was res_xhigh_po, whose kit
  model gives a temperature coefficient near -2.5e-3/K, to lower Icp when cold. At slow Icp R fell 1.3 % instead
  of rising (bw_mhz 1.985 to 2.383), and at fast the pump decks alternated between 112 uA and 1.0 to 1.4 mA from one
  control voltage to the next, so the model bench stopped (the closed loop does not fall 3 dB below half the
  reference frequency). The kit's res_xhigh_po body is a behavioural resistor that depends on its own voltage and
  on the substrate. We did not trace either failure further.
- Attempt B (cd87dfb), kept. Three fifths of the pump reference XRQ is now res_generic_pd (XRQP, 11.5k in its own
  n-well) and the rest n-diffusion (7.7k). p-diffusion has a wider process spread (197 +-31 against 120 +-12
  Ohm/sq) and a similar temperature coefficient, so R_Q rises about 3 % at slow and 125 C and falls about 3 % at
  fast and -40 C. It was sized from the sheet values for 1 % less than before at tt, but gives Icp R 1.7 %
  higher there (679 against 668 mV). We did not trace the difference.

With attempt B (cd87dfb):

=================== ============== ============== ==============
Figure              slow           tt             fast
=================== ============== ============== ==============
icp_r_mv            842 to 846     679            559
bw_mhz              2.064 to 2.476 2.474 to 2.634 2.354 to 2.770
pm_deg              61.1 to 62.9   62.8 to 63.2   63.0 to 63.1
=================== ============== ============== ==============

The spread from the slowest to the fastest channel is now 1.34. At the crossings the p-diffusion share moves Icp
the most where process and temperature disagree: from the kit's sheet values and coefficients, about +4.4 % at
slow and -40 C and at fast with high passives, and about -4 % at fast, 125 C and 1.71 V and at slow with low
passives.

Band drift and the search limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make band-drift`` at be0ffdb and ``make band-tables`` at cd87dfb gave the same tables at both temperature ends,
since neither pump change reaches the tuning path. With the extracted core:

============================== ============== ==============
Figure                         slow           fast
============================== ============== ==============
Served bands                   3 to 7         10 to 14
Drift of the served bands (%)  1.15 to 1.79   0.83 to 2.57
Fine range below vmid, hot (%) 10.79          12.01
Fine-range margin (%)          0.99           2.48
Worst side                     below, hot     below, hot
============================== ============== ==============

The slow corner is 1.0 % short of the 2 % that the margin test holds, and that case stays a strict expected
failure with the measured margin. With the old share the schematic of the larger tank drifted 3.33 to 4.65 % at
slow and 3.25 to 5.41 % at fast (section Band drift of the larger tank). The schematic half of ``make band-drift`` was stopped before it printed, so the share's effect
on the schematic core is still not measured.

The least fine range of the five tables is now 10.79 %, so ``FINE_RANGE_PER_64`` follows them from 4 to 5
(``model.band_drift.fine_range_per_64``). The logic bench (``signoff sim signoff/tokla.toml logic``, dd95356) runs
53 cases with 0 failures and 5 listed misses:

- ``fresh_table`` now passes at tt, slow and fast, since its entry 6.3 % fast is inside 5/64, and is no longer
  listed.
- ``end_band_8pct`` at the top end (tt, slow, fast) and at the bottom end at fast now locks on the end band,
  because counts of 37 against 40 and of 34 against 32 fall inside 5/64, and the tables have the fine range to
  reach 8 %. These are listed misses. The bottom end at tt stays listed as before.

The case was written for a limit below 8 %. Whether an end band 8 % short should lock once the tables give
10.8 % of fine range, or the limit should keep a margin for the drift, is left open.

The unit test of the search's end band (``test_end_band_short_of_the_target``) now gives the limit of 4 that its
known answers were worked out for, and no longer reads it from the RTL.

Figures of the merged design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extracted core, other cells schematics. The osc, loop and noise benches ran at cd87dfb (the osc bench gave the
same figures at 3515af1). The model bench reads ``FINE_RANGE_PER_64`` for its band search, so its figures are from
dd95356, where the limit is 5. Ranges run over the five channels.

==================== ================= ================= ================= =================
Figure               Limit             tt                slow              fast
==================== ================= ================= ================= =================
fmin_mhz             at most 800       482.2             439.0             571.9
fmax_mhz             at least 1000     1668.4            1476.7            1973.5
overlap_pct          at least 10       77.9              68.7              82.1
amp_min_mv                             357.2             355.8             340.5
bw_mhz               1.2 to 2.8        2.474 to 2.634    2.064 to 2.476    2.354 to 2.770
pm_deg               at least 55       62.8 to 63.2      61.1 to 62.9      63.0 to 63.1
hop_us               at most 4         1.98 to 2.04      2.52 to 2.60      1.54 to 1.56
hop_stale_us         at most 4         1.76 to 1.82      2.10 to 2.42      1.48 to 1.56
cold_start_us        at most 20        14.24             15.92             13.06
ripple_jitter_ps     at most 15        5.89              7.33              3.72
psrr_db              40 (stretch)      27.99             29.07             26.08
lock_ppm             at most 50        1.22              16.68             0.51
lock_deg             at most 5         0.023             0.075             0.016
model_error_pct      at most 20        7.22              3.91              7.71
count_errors         0                 0                 0                 0
wrong_sign           0                 0                 0                 0
power_mw             at most 24 (tt)   18.45             17.23             20.24
==================== ================= ================= ================= =================

The noise bench at slow gives 8.74 ps at 800 MHz (slow part of the oscillator 7.44 ps, white part 4.41 ps) and 7.70
ps at 1000 MHz, against 9 ps (stretch 7), and a figure of merit of -135.6 dBc/Hz at 800 MHz. Before the pump
change (3515af1) it gave 8.87 ps, with 7.57 and 4.47 ps, so the higher crossover at slow took 0.14 ps off. The
oscillator's own part is 8.30 ps of it, the regulator 1.80 ps and the bias block 1.55 ps.

Before the pump change the model_agreement row, now met at every corner, stood at 7.14, 4.26 and 7.47 % (tt, slow,
fast). The pump change adds one resistor and its two junction diodes to the bias block, and no deck or run, so CI's
CPU does not grow. The CPU figures of these runs moved by up to a factor of 1.9 between repeats (model bench at tt,
151 and 285 CPU s) with the load of the shared machine, so they cannot show a smaller change.

Model bench at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-crossings`` at dd95356 (extracted core, records in doc/runs):

=========================== ============== ============ ============ ============ ================
Crossing                    bw_mhz         pm_deg       hop_stale_us ripple (ps)  kvreg (MHz/V)
=========================== ============== ============ ============ ============ ================
slow, -40 C                 2.483 to 2.637 61.8 to 62.4 1.98 to 2.32 14.93        240
fast, 125 C, 1.71 V         1.723 to 2.427 61.7 to 62.7 12.36 to     11.61        -359
                                                        13.22
slow, low passives          1.769 to 2.197 61.4 to 62.3 1.84 to      8.65         -107
                                                        12.52
fast, high passives         2.392 to 2.783 61.5 to 63.1 1.94 to 2.28 3.32         165
=========================== ============== ============ ============ ============ ================

- Every crossover lies inside 1.2 to 2.8 MHz. Fast with high passives comes within 0.6 % of the top, since the
  p-diffusion share raises Icp where the process is fast and the resistors are high.
- The ripple jitter at slow and -40 C is now 14.93 ps against 15, where the last record gave 16.17 ps.
- The stale hop at fast, 125 C and 1.71 V and at slow with low passives still misses 4 us, as before, because the
  cold table's bands are beyond the fine range there.

The osc bench at the same crossings (``make osc-crossings osc-passives``, dd95356, extracted core) keeps the
range and the overlap:

=========================== ========== ========== ============ ============ ================
Crossing                    fmin_mhz   fmax_mhz   overlap_pct  amp_min_mv   kvreg (MHz/V)
=========================== ========== ========== ============ ============ ================
slow, -40 C                 377.6      1494.7     82.5         274.5        182
fast, 125 C, 1.71 V         701.6      1933.2     68.4         336.8        -369
slow, low passives          715.9      1818.8     65.6         375.9        -80
fast, high passives         356.3      1671.0     79.1         298.6        134
=========================== ========== ========== ============ ============ ================

The vreg sensitivity at fast, 125 C and 1.71 V is still beyond the 150 MHz/V that the regulator's rejection was
planned for, while its ripple jitter meets the row.

CI CPU of the larger tank
-------------------------

The first clean-clone CI of the merged design (9f6f798 and again at 983e0de, machine otherwise idle) took 92.6 CPU
minutes of user time, against 69.7 for 3355e63 run just before it on the same machine with the same limits. Every
row was met, but the model bench at tt and fast took 533 and 592 CPU s against 329 and 343, and the osc bench
rose by a third. The rise sat in a few oscillator decks. ``model_vmid_b11`` at tt wrote 2959 points where it had
written 1047, at about 6 ps a step against the 24.6 ps the deck allows, all through the run and with no sign of
squegging (period, amplitude and the common-mode nodes steady).

We ran that deck alone (extracted and schematic core alike, 42 to 46 s) with one block at a time taken back:

- With the bias block of 09f801f it took 2.4 s and 1047 points again.
- With only the beta multiplier's new n-diffusion share, 2.1 s.
- With only the pump reference's p-diffusion part (XRQP, its n-well on vdd), 27 s and 2298 points.

The kit's p-diffusion resistor carries its junction to the well as two diodes on its first terminal. With the well
on vdd those junctions made ngspice cut its step three to four times in several decks, although vdd is a DC source
there. A well on vx, the top of the reference, brought ``model_vmid_b11`` back to 1047 points but stalled
``model_other_vmid_b7`` at tt for over eight minutes. The well is now tied to the resistor's top end (vq), where the
model's junctions sit at zero bias and the rest of the resistor body is reversed by at most 0.24 V. Both decks then
took 2.6 and 3.1 s with the points of the old bias block, and the model bench at a6c1d2f gave the same crossover,
margin, Icp R and hops as at 9f6f798 to the fourth digit (``signoff sim``, tt, slow and fast). The tie also keeps
vdd out of the pump reference.

The trim that the logic keeps
-----------------------------

Trim kept at its lowest passing code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pll_control searched the cancellation trim at band 8 and vmid and kept the lowest code with amp_ok. On transistors
amp_ok holds from code 1 at tt, slow and fast (trim bench at 269bc63, extracted core), so the chip kept code 1,
where the differential peak at band 8 is 271 to 283 mV against 309 to 326 mV at code 8 and about 340 mV at code
15. Every bench ran the oscillator at code 15, the reset code, and started its tank with ``.ic v(ap)=1.0
v(an)=0.8``. At code 1 every band runs about 11 % faster, and at fast with the chip's start the band search marked
channel 16 failed, because band 15 counted 35 against 32 at vmid (model bench at 230b392, extracted core). The
crossover there rose to 3.23 MHz against 2.8.

Two things had kept the fault out of sight. No bench ran the trim on transistors, and the logic bench took assumed
codes (6, 8 and 5) as the lowest with amp_ok. The decks' ``.ic`` start also put the tails' gate line somewhere the
chip never puts it, which is the second half of this note.

Trials of the kept code, each a run at one code with the decks of that time (extracted core):

=========================================================== ====== ====== ====== ======
Figure                                                      15     12     10     1
=========================================================== ====== ====== ====== ======
Integrated jitter at slow, estimate (ps rms, at most 9)     8.74   8.78   8.96   9.80
Ripple jitter at slow and -40 C (ps pp, at most 15)         14.93  16.14
Highest crossover at slow and -40 C (MHz, at most 2.8)      2.64   2.81
=========================================================== ====== ====== ====== ======

Only the full cancellation meets every row, so the trim now keeps the code ``TRIM_HEADROOM`` (14) above the lowest
passing code, capped at 15. The search still runs, still ends in cal_fail where no code reaches amp_ok, and a
lowest passing code of 8 (fast-hot-low) keeps 15 too. With the tank of today a fall of amp_ok in lock has no code
left to raise, so the trim_cold_hot case now checks that lock holds through it.

Gate line held by charge
~~~~~~~~~~~~~~~~~~~~~~~~

The fixed share of the OTA tails sits on fixgate, which the 8 MOhm filter holds for about 0.1 ms. fast_start
bypasses the filter while the tank runs, so fixgate settles on its diode (ifix). Once released, fixgate keeps its
charge, and its voltage then follows the tails' state through their gate capacitance. Scratch runs at fast (band
15, trim 15, extracted core) showed how far that goes:

- A tank that starts from its balanced operating point with fixgate held raises it by 1.5 mV at bands 8 and 15
  and by 2.5 mV at band 0, about 3 to 5 % of frequency. ifix itself moves by under 0.01 mV when the tank runs.
- The ``.ic`` start left fixgate 1.85 mV below the chip's value and band 15 ran 4.4 % slow. Started from the
  unforced operating point it ran 2.5 % fast.
- Moving vctrl from vmid to 0.45 V while the tank runs raises fixgate by 1.2 mV, so band 15 runs at 624.6 MHz
  there along the chip's path and at 605.3 MHz when the run starts at 0.45 V.

Every oscillator deck now starts as the chip leaves the tank after its start. A start run of each bench, at band
8, trim 15 and vmid with the tank kicked from rest, measures the diode's voltage and the onset's move of a held
fixgate. The decks then hold fixgate at the diode less that move through their operating point (``.ic``), start
the tank with a 200 uA kick at vmid and move to their first level from there, and the trim leaves 15 for the kept
code 1 ns in, as the search does. At fast, band 15 at vmid then ran at 787.9 MHz, against 785.6 MHz in a scratch
run of the whole sequence (fast_start for 1.2 us, the four trim steps and back to 15, then band 15). The decks
leave out the bypass's own release charge, which moved fixgate by under 0.05 mV.

The cross-coupled pairs also give the tank two latched operating points. Without a hold the solver found one at ff
with high passives (ap 0.75 V below an, 60 ns to escape), and with a node set at the tank's common mode it found
one at fast (CI run of cdd3b7c), so the counts failed there. Both tank nodes are now held together at the common
mode that the tank's loop sets (0.65 of vreg) for the operating point alone, in the start run and the decks alike,
so the onset that the start run measures includes their release. The crossing runs of 4d6005c, made with the node
set, gave a stale-table hop of 13.2 us at fast-hot-low, and the same run with the hold 2.4 us.

Within about 0.1 ms in lock fixgate relaxes back to its diode, so the tuning curve that the loop settles on moves by
up to the onset difference between bands (about 1 mV, 2 % of frequency, at band 0 against band 8). No bench runs
that long, and it stands open in signoff/pending as fixgate-relaxation.

Trim search on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench runs pll_control itself in Icarus (d_cosim, through ``benches/logic/trim_control.sv``) on the
oscillator with its bias, regulator, LO buffer and loads, the core extracted. The logic takes amp_ok and vreg_ok
from them and drives fast_start and the trim. The bank stays at band 8, so the kept code runs there after the
search while the logic's band search starts. enable is tied high, so the regulator is up at the operating point as
after a recalibration, and vctrl sits at vmid on a source as the preset holds it. A 200 uA kick of 300 ps into ap
starts the tank, with no ``.ic``. The kept code's tank is measured from six to ten cycles after the decision. The
spec row trim_code holds the kept code to the benches' code.

The logic counts in reference cycles, so the bench runs the reference at 200 MHz: fast_start lasts 125 ns and a
step 80 ns. The tank's peak settles within about 30 ns of a code change. The trim_slow design bench (100 MHz) at tt
took the same four decisions and kept the same code, and at both clocks amp_ok held one level from the first edge of
each step to its sample (70 and 140 ns). The kept code's peak was 283.4 mV at both clocks, but its frequency was
1038.2 MHz at 200 MHz and 1033.9 MHz at 100 MHz (both at the old kept code 1). After fast_start falls, fixgate
drifts below ifix with time, not at the code changes: over the kept code's window it sat 0.45 mV below at 200 MHz
and 0.79 mV below at 100 MHz. The chip's 50 MHz steps would leave it further below, which no run has shown.
f_kept_mhz and fixgate_v therefore follow the bench's clock, while the decisions and the code do not.

The time step gives 50 points a cycle at 1.5 times the process estimate of band 8, because code 1 runs band 8 at
up to 1.45 times that estimate (slow).

Kept code that no step ran
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trim bench measured the kept code's tank over the last cycles of the step that had run it. With the
headroom the logic keeps 15 after steps at 8, 4, 2 and 1, so the run at fast stopped with "the kept code 15 never
ran" (trim bench, 439d0ef). The bank now stays at band 8 after the search while the logic's band search starts,
and the kept code is measured from six to ten cycles after the decision.

Manual case on a band that no longer reaches 1000 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The manual case wrote band 4 for channel 20, which the old tt table put near 1000 MHz. In the table at the kept
trim with the chip's start band 4 runs 1017 to 1378 MHz, so the case found no lock (logic bench, 6844f84). It now
takes the band nearest 1000 MHz at vmid from the corner's table, at its manual trim.

At the crossings (``doc/runs/trim-*.txt``, d117cf4) the lowest passing code is 1 at slow and -40 C and at slow with
low passives, 2 at fast with high passives and 7 at fast, 125 C and 1.71 V, and the kept code is 15 at all four.

Band tables at the kept trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band tables of d117cf4 (``make band-tables``, tuning bench, extracted core, trim 15, chip's start) give
served bands 4 to 8 at slow and 10 to 15 at fast. They drift -2.57 to -3.08 % at slow and -1.65 to +0.35 % at fast
between -40 and 125 C, which leaves 1.68 % of fine-range margin at slow against the 2 % of the band drift test (a
listed miss, 0.99 % before) and 2.38 % at fast. The least fine range of the tables, 9.64 % below vmid at slow,
less one count gives ``FINE_RANGE_PER_64`` = 4 (5 before). With it the end_band_8pct misses of the logic bench pass
but one: at the bottom end at tt the band counts 34 or 35 against 32 with the divider's phase, and 34 lies within
the limit. fresh_table, whose ladder places channel 20 6.3 % fast, fails at the three tables. These four are
listed.

CI CPU of the kept trim and the chip's start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI of 0287040 and of c5f917f, the design before this step, ran on clean clones of the same machine 1.7 hours apart.
They took 12.0 and 11.1 minutes of wall time and 73.2 and 66.8 CPU minutes of user time. The benches' own totals are
67.2 against 62.2 CPU minutes:

- The trim bench takes 5.3 CPU minutes over the three corners. A 250 MHz reference in place of 200 MHz, and a step
  for 1.3 times the estimate of band 8 in place of 1.5, each left its run at fast within 4 % of 113 CPU s, since
  the run's cost goes with the logic's clock edges more than with its length. Neither was kept.
- The chip's start adds a start run of about 5 to 10 CPU s to every bench run that holds the oscillator, and the
  16 ns start level at vmid to every oscillator deck whose first point lies elsewhere (osc, spur and the model's
  tuning decks). That is about 2 CPU minutes.
- The core bench now counts band 0 alone, the band that its row reads, where it counted the four one-bit codes too
  (4.3 to 2.4 CPU minutes), and the osc bench no longer repeats the vreg run that the model bench makes.
- The flow, whose run is the same in both, took 6.5 against 7.4 CPU minutes, so a share of the difference is the
  machine's.

The rise stands in signoff/pending (ci-cpu-benches).

