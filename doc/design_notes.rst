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
- The transistor run is the whole loop, started in lock from the settling run's vctrl and C1 voltages, for 16
  reference cycles with the reference moved 4 degrees later from the fifth edge on. It prints the count of LO
  cycles in every reference cycle, the cycles whose pump charge does not act against the step, and the power,
  and writes the phase and charge of every cycle to ``pll_cycles.csv``.
- The model (``model.loop.TimeLoop``) runs the same 16 edges with this corner's tuning curve, pump currents,
  filter values, detector and divider delay and reset width, from the LO offset that the transistor run shows
  before the step, and model_error_pct is its largest difference from the run after the step.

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

Divider counters
----------------

The divider is the TSPC 2/3 prescaler, a program counter of three ripple stages (P = 8) and a swallow counter of
its own. The swallow counter has three synchronous stages on clk_pre. It takes the swallow code while the program
counter holds 7, counts down once per prescaler cycle and stops at zero, and mc is high while the count is not
zero. Every output cycle therefore holds exactly S divisions by 3, and N = 16 + S. Codes 5 to 7 still fit in the
eight prescaler cycles and give N = 21 to 23. The count needs no reset, since the program counter passes through
7 once per output cycle from any state and the swallow count reaches zero before the next load.

========== ================ ===================================
Cell       Devices before   Devices with the swallow counter
========== ================ ===================================
prescaler  26               36
counters   75               168
========== ================ ===================================

Operating point of the whole loop without rshunt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without rshunt the operating point of the whole loop at the fast corner failed gmin and source stepping and fell
back to ngspice's transient operating point, which had not finished after 90 s (operating bench, fast,
schematic, divider without keepers). The TSPC stages left nodes with no DC path.

The first fix gave every dynamic node a private inverter and a weak feedback inverter, twelve devices a stage.
The divider alone then converged at every corner, but the whole loop at fast fell back to the transient
operating point again (operating bench, fast), and the divider simulated 2.7 times slower than before.

The keepers now hold only the levels that a TSPC stage keeps for a half period, with four devices a stage. While
the clock is high, x is held high by a PMOS gated by y, and y is held high by a PMOS gated by the output. The
output is held both ways from its inverse, and its pull-down keeper runs through the stage's own y device, so it
lets go as soon as y falls. A low x or a low y in the high clock phase is still held by its own stage or by
leakage alone.

The LO buffer's self-biased output sits mid-rail at DC, which leaves every divider clock half on. The operating
bench therefore sets clk_osc to 0 V as a node set, which ngspice releases for the final solution. The loop's
operating point then converges by gmin stepping at tt and slow and by source stepping at fast, with no rshunt
(operating bench, schematic). The node set is needed at fast, where the same deck without it fell back to the
transient operating point once mc was retimed as below.

Swallow count one high at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the keepers in place, the divider counted N + 1 for every code from 1 to 4 at 1.9 GHz at the slow corner,
while N = 16 and the tt corner were right (divider bench, slow, schematic). mc was retimed on the rising edge of
clk_pre, which left it one input period to reach the prescaler's decision, and the y keeper slows the falling
edge of mc. That edge missed the decision, so every output cycle held one division by 3 too many. mc is now
retimed on the falling edge of clk_pre, which follows the decision by one stage, and has two input periods to
reach the next one. The count and zero detect settle within the high half of clk_pre.
