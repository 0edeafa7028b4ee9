Phase noise and jitter
======================

ngspice has no periodic noise analysis and its devices are silent in a transient, so every phase noise and
jitter figure of TOKLA is an estimate built from simulated sensitivities and device noise. The noise bench
(``benches/modes/noise.tcl``) makes it at the slow and typical corners, at 800 and 1000 MHz, with the extracted
oscillator core and the other blocks as schematics with their estimated wire loads. The kick, hold and noise
steps are in ``benches/phase_noise.tcl``, which the known-answer tests run as well, and ``model/noise.py`` does
the arithmetic.

Oscillator
----------

We follow the impulse sensitivity function of Hajimiri and Lee as set out in Schulz, "Analysis and Design of a
Low Noise, Small Area Inductorless Oscillator for RF Applications", section 3.7.6.

- **ISF.** The oscillator runs with its regulator, bias, LO buffer and the PLL's wire loads at the band the logic
  would pick for the channel, with vctrl on the band's line through vmid at the channel frequency. A short
  unkicked run up to 20 ns and two cycles on gives the period and the last crossings. Two transients then carry
  the same 22 charge kicks, of +2 fC in one and -2 fC in the other, alternating between the tank pair (ap, an)
  and the inductor pair (bp, bn), six cycles apart. Each kick lands at a set share of a cycle counted on from
  the unkicked run, the eleven shares of a pair taken in a stride of four so that neighbouring kicks sit far
  apart in phase. The phase step of a kick is the change of the settled phase of one kicked run against the
  other, over the last two crossings before the next kick, halved. The ISF of each pair is kept as a
  three-harmonic Fourier series in rad per coulomb of differential charge, with its phase counted from the
  rising crossing of v(ap) - v(an).
- **Device noise.** At eight points of the last cycle of the unkicked run, ap, an, bp and bn are held by
  sources at their instantaneous voltages and a ``.noise`` analysis gives every device's contribution to the
  short-circuit current of the holding sources, from 10 kHz to 1 GHz. Six copies of the oscillator, regulator
  and bias sit in each deck, one for each output: the p side, the n side and their difference, for each pair.
- **Combination.** The differential current d = (p - n) / 2 of a pair drives that pair's ISF. Low-frequency
  current acts through the mean over the cycle of ISF times d, which is how tail, mirror, bias and regulator
  noise reaches the frequency. Noise near the carrier and its harmonics acts through the rest of the mean square,
  taken at the held deck's point nearest f0. The free-running phase spectrum is the frequency-noise spectrum over
  (2 pi f)^2, and L is half of it.

Taking each step from the two kicked runs against each other cancels what does not change sign with the kick.
That is the second-order part of the step and the integration error that the kicks' breakpoints bring, which
together put single kicks 0.02 to 0.03 off the ISF at 50 steps a cycle. Crossings within a quarter period before
a kick are left out of its settled phase, because a kick that overlaps a crossing has already moved it. A rising
crossing counts only once the tank has been below zero by a quarter of its peak, because a kick just after a
crossing and against the slope can take the tank back across zero.

``.noise`` gives powers without a sign. A device whose common-mode current dominates over the cycle (a tail, a
mirror, the regulator) is taken to keep the sign of its common-mode current, which gives d the sign of p - n at
each point. Every other device keeps the sign of d. Only common-mode devices add coherently across the two pairs.

The regulator's noise reaches the LO through vreg and the oscillator's own sensitivity to it, which the held
decks contain, so it is reported as its own source (regulator) and passed through the oscillator's loop
transfer. Bias-block noise is reported the same way (bias).

Slow and white parts
~~~~~~~~~~~~~~~~~~~~

The oscillator's noise is split by the path through the ISF, over every device of the held decks (oscillator,
regulator and bias):

- The slow part is the current at the offset frequency acting through the mean of ISF times d. It holds the
  flicker noise of the tails, mirrors, bias and regulator, and their thermal noise below the carrier.
- The white part is the noise near the carrier and its harmonics acting through the rest of the mean square of
  the ISF, flat over the offset.

Each part passes through the oscillator's loop transfer and is integrated like the total. The bench prints them
as ``osc_slow_jitter_ps`` and ``osc_white_jitter_ps`` for the channel that sets ``jitter_ps``, and per channel,
with the free-running L of each part at 1 MHz. They add in power to the jitter of the oscillator, regulator and
bias sources. The unit test puts a tail with a known steering and a resistor across the tank into a loop of 1
Hz/V, which leaves the oscillator's noise as it is, and checks each part against its integral by hand within 0.5
%.

Known answers
~~~~~~~~~~~~~

``tests/test_noise_known.py`` runs the bench's own steps (``benches/phase_noise.tcl`` and the ``isf`` and
``combine`` steps of ``model/noise.py``) in ngspice on two behavioural oscillators in ``tests/cases/noise/``,
with the kick charge, step, kick count and held points of the bench:

- An LC tank at 1 GHz (100 fF, 253 nH) with 20 kOhm across it, whose thermal noise is the only source, and a
  noiseless cubic negative conductance (a B source) that exceeds the loss by 5 uS. The inductor is left out of
  the held copies, since it carries no noise current between held nodes and would short the holding sources at
  DC. The answer is an ISF of cos(theta) / (C V0) and L = kT / (R C^2 V0^2 (2 pi df)^2).
- A gyrator at 1 GHz of two behavioural OTAs whose gm follows their tail current, with the thermal noise of 1
  kOhm, low-passed at 50 MHz and scaled by 1 mS, on the tails. Since f0 goes as sqrt(tail_a tail_b), df0/dI is
  f0 / I with the noise on both tails and half of it with the noise on tail_b alone, and the answer is L =
  (df0/dI)^2 S_I / (2 df^2).

Each test re-runs the combine step with the noise density doubled, with the b pair's ISF negated and with the a
pair's ISF dropped, and each of those must miss the answer by more than 1 dB. Figures at 100 kHz, 1 MHz and 10
MHz:

================================================ ============= ============== ========================
Check                                            Limit         Result         Changed inputs
================================================ ============= ============== ========================
LC tank, ISF against cos(theta), worst of 11     0.02          0.008          negated, about 2
LC tank, rms of the fitted ISF times C V0        0.707 +- 0.02 0.705
LC tank, L against the answer                    +- 1 dB       -0.03 dB       doubled +3.0 dB
Gyrator, both tails, L against the answer        +- 1 dB       +0.05 dB       doubled +3.1 dB,
                                                                              b negated -32 dB,
                                                                              a dropped -5.9 dB
Gyrator, tail_b alone, L against the answer      +- 1 dB       +0.07 dB
Gyrator, both tails over tail_b alone            6.02 +- 0.5   6.01 dB
================================================ ============= ============== ========================

The figures come from those tests at commit 1be1cf4. With the steps as they stood before the opposite kicks and
the crossing guard, the LC tank missed. Its kick on a rising crossing came out 0.14 below the cosine, and the
fitted rms was 0.684, 3 % low. The two tests take about 0.1 and 0.4 s of ngspice analysis, and about 15 CPU
seconds in all with ngspice's start-ups and the Python steps.

Loop and other sources
----------------------

Each source passes through ``model.loop.closed_loop`` with this corner's loop parameters: Kvco of the chosen band
at vmid +- 50 mV, Icp up and down at the locked vctrl (pump sweep), the detector's reset width and delay, the
divider's delay at 1 GHz, the tune path's pole, and the filter as designed (R = 6.0 kOhm, C1 = 56.8 pF,
C2 = 2.4 pF).

- **Pump.** The pump's short-circuit noise with both sides on, at the locked vctrl, scaled by the share of the
  reference cycle that both sides conduct in lock (reset width times fref).
- **Filter resistor.** 4kTR at the corner's temperature.
- **LO buffer (buffer).** ``.noise`` of the buffer at its self-bias point, with the tank's nodes on sources
  beyond the coupling capacitors, gives the first stage's output noise and its gain from the tank at the
  carrier. Output noise over that gain is the tank voltage that moves the stage's edges, and both input stages
  count, so S_phi = 2 S_tank / A^2 with A the amplitude of ap. It passes to the LO unchanged, which bounds the
  divider side as well.
- **Reference buffer, detector and divider (edges).** A logic inverter of the smallest size in the detector and
  divider (0.42/0.15 and 0.84/0.15) is held at its trip point, and its ``.noise`` gives the threshold noise of
  one stage. We count 24 stages in the reference and divider paths (the reference buffer's input counts four,
  since its input edge is 200 ps), each moving its edge by that noise over a slew of 1.8 V per 100 ps. The
  timing noise enters as reference phase (2 pi fref)^2 S_t, which reaches the LO through the reference transfer,
  (2 pi f0)^2 S_t in band.
- **Reference.** The reference is assumed to be a typical 50 MHz crystal oscillator; no part was measured. Its
  single-sideband phase noise is taken as:

  ======== ========
  Offset   L
  ======== ========
  100 Hz   -120 dBc/Hz
  1 kHz    -140 dBc/Hz
  10 kHz   -150 dBc/Hz
  100 kHz  -155 dBc/Hz
  1 MHz    -157 dBc/Hz and beyond
  ======== ========

The edges' ``.noise`` covers the noise at the offset frequency. Their wideband thermal noise, sampled once an edge
and folded into the band, is bounded by hand. At 125 C, at most 2kT/C on a node of 5 fF (1.5 mV rms) over the same
slew is 82 fs a stage and 0.40 ps for 24 stages. That gives (2 pi f0)^2 sigma^2 / fref = -131 dBc/Hz in band at 800
MHz, and about 0.16 ps over a noise bandwidth of pi/2 times the loop's 2.5 MHz closed-loop bandwidth.

Integrated jitter is sqrt(2 integral of L) / (2 pi f0) from 10 kHz to 25 MHz. The oscillator figure of merit is
FoM = L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW), with P the oscillator's current from vreg times vdd, so a
lower figure is better. The PLL's jitter-power figure of merit of Gao, Klumperink, Geraedts and Nauta ("Jitter
Analysis and a Benchmarking Figure-of-Merit for Phase-Locked Loops", 2009) is FoM_J = 10 log((sigma / 1 s)^2 (P /
1 mW)), with sigma the integrated jitter and P the PLL's supply power in lock, also lower for a better PLL.

Budget at the slow corner
-------------------------

The budget was set from the noise bench of the CI run of 2aae56e (slow, 800 MHz, extracted core), where the
crossover at slow was 2.08 to 2.26 MHz. The jitter was 23.1 ps, with the oscillator's slow part at 21.8 ps and its
white part at 7.8 ps. The combine step weighs a change on the same run by scaling the noise of chosen devices
(``--scale PATTERN=FACTOR``) or by keeping only the white part (``--white-only``). Silencing one group at a time
gives each group's share of the slow part's power:

============================================================ =========
Group (extracted core, tune, trim)                           Share (%)
============================================================ =========
itune mirror diode (XMtd), copied 7.5 times into both tails  62.8
common-mode loop (pairs, load diodes, tails)                 8.4
cmref divider                                                6.4
OTA tails (XMt1, XMt2)                                       6.3
tune, fixed share (XPb, XPbase, filter)                      3.8
tune, steered share (XMv, Rdeg, XPv, XPvm)                   3.6
trim DAC                                                     3.0
common-mode sense resistors                                  2.2
cancellation (icanc diode, copies, cross pairs)              1.8
core pair's mirror                                           1.3
bias and regulator devices in the held decks                 0.2
============================================================ =========

The budget of the plan (slow part 4.2 ps, white part 4.9 ps) asks for the slow part 14.3 dB lower and the white
part 4.0 dB lower. Scaled on the same run:

======================================================================= ============ ========= ==========
Change                                                                  Jitter (ps)  Slow (ps) White (ps)
======================================================================= ============ ========= ==========
none                                                                    23.1         21.8      7.8
XMtd 20 dB lower                                                        15.5         13.4      7.7
OTA tails 10 dB lower                                                   22.3         21.1      7.0
XMtd 20 dB and every other core, tune and trim device 10 dB lower       6.1          5.3       2.6
every device of oscillator, bias and regulator 3 dB lower               16.4         15.4      5.5
every device of oscillator, bias and regulator 13 dB lower              5.3          4.9       1.7
======================================================================= ============ ========= ==========

So the itune diode had to go from the tails' path altogether, and every other group had to fall by about 10 dB,
which twice the tank's power gives only 3 dB of. The white part needs more signal power in the tank.

Oscillator of the second step
-----------------------------

The changes follow the budget, each against its own group:

- **Fixed share of the tails filtered at the core.** The OTA tails are split. The fixed share (60 x 10u/0.5 a tail,
  15 times ifix) sits on fixgate, which tune filters from the fixed diode's gate through 8 MOhm of res_xhigh_po
  and 10 pF (corner near 1.1 kHz with the tails' gates). Neither the fixed diode nor XPbase nor the ib_osc path
  reaches the tails across the jitter band.
- **A steered diode of its own.** The steered share (14 x 10u/0.5 a tail) mirrors a diode of eight fingers at
  twice its current, so its noise reaches each tail twice over instead of 7.5 times. The V-to-I is about six
  times stronger (2.0 kOhm of n-diffusion, about 300 uA/V at slow), so the tune path's noise is small against
  the steering. Its replica is 20u/0.3, wide enough to keep the diode saturated at the top of the control range.
- **Twice the tank.** Every OTA, load, cross pair, core pair, common-mode loop device and band bank bit has twice
  its width, the sense resistors half their value, so the range holds and the white part falls 3 dB. The trim
  DAC and the cancellation copies carry twice the current at the diodes' length, and the icanc diode is one to
  one with its copies.
- **cmref.** The divider is eight times lower in resistance, and tune holds it on a split capacitor (8 pF to
  vreg, 12 pF to vss), so the tank's common mode follows 0.4 of vreg ripple above about 3 MHz, where the filtered
  fixed share can no longer follow the tail voltage.
- **Bias gate filter.** The capacitor of the bias block's gate filter is now 10 pF (pole near 80 kHz).

The attempts that led there, with what failed and why, are in the design notes (Oscillator noise, second step).

Results
-------

The figures below are estimates from the noise bench in the CI run of 3355e63, at the slow corner with the
extracted core. The free-running L is the oscillator's alone, and the LO figures are the locked output with every
source. At tt the bench runs only the figure of merit.

================================== =========== ===========
Figure                             slow 800    slow 1000
================================== =========== ===========
Band (code)                        7           3
Kvco at vmid (MHz/V)               287.2       356.5
Oscillator power, vdd (mW)         10.59       10.55
Free-running L(1 MHz) (dBc/Hz)     -88.2       -87.7
Slow part of it (dBc/Hz)           -89.5       -88.8
White part of it (dBc/Hz)          -94.2       -94.1
FoM at 1 MHz (dBc/Hz)              -136.1      -137.4
LO L(1 MHz) (dBc/Hz)               -93.3       -92.7
Jitter, 10 kHz to 25 MHz (ps rms)  10.2        8.8
Oscillator's slow part (ps rms)    8.5         7.4
Oscillator's white part (ps rms)   5.5         4.5
================================== =========== ===========

Against the CI run of 2aae56e the free-running noise at 1 MHz fell by 7.5 dB, the slow part by 8.4 dB and the white
part by 3.1 dB, for 1.9 times the oscillator's power. The figure of merit at tt is -133.6 dBc/Hz (800 MHz), against
-129.4 dBc/Hz before. The specification's 9 ps at the slow corner is missed by 13 % (stretch 7 ps). Each source
alone gives, at the slow corner and 800 MHz:

============ ============ =====================
Source       Jitter (ps)  L(1 MHz) (dBc/Hz)
============ ============ =====================
oscillator   9.85
regulator    1.91
bias         1.36
pump         1.15
resistor     0.60
buffer       0.18         -138.9
reference    0.13
edges        0.06         -140.1 in band
============ ============ =====================

With the loop bench's power in lock at slow (13.4 mW, same run), the jitter-power figure of merit at the slow corner
is -208.5 dB, against -203.4 dB before (23.1 ps at 8.5 mW).

At slow and -40 C (``signoff sim`` at d5e8a59 with the extracted core of 113c944, a record and not a row) the
jitter is 12.7 ps at 800 MHz, with the slow part 11.1 ps and the white part 5.8 ps. The regulator
(4.0 ps) and the bias (4.9 ps) count more there, where Kvco is 74 %/V of the frequency.

The bench reported 3.8 CPU minutes of ngspice analysis at slow and 3.8 at tt (``cpu_min``), against 5.7 and 5.0 in
the CI run of 2aae56e.


What is left
------------

The slow part is now spread over many groups, none above a quarter. Silencing one group at a time on the same run
(slow, 800 MHz) gives its share of the slow part's power:

=============================================================== =========
Group (extracted core, tune, trim, bias, regulator)             Share (%)
=============================================================== =========
common-mode loop: pairs 9.6, tails 9.0, load diodes 5.4         24.0
fixed OTA tails (XMt2 10.8, XMt1 5.7)                           16.5
steered diode (XMsd)                                            12.0
trim DAC                                                        10.4
cmref divider and sense resistors                               9.9
cancellation: icanc diode 3.9, copies 2.1                       6.0
regulator                                                       5.2
steered tails                                                   4.3
tune                                                            4.3
core pair's mirror                                              4.1
bias                                                            2.7
=============================================================== =========

Meeting 9 ps with the white part as it is asks for the slow part 1.7 dB lower (6.96 ps), or both parts about 1 dB
lower. What is left lies in three places:

- The common-mode loop and the cmref and sense resistors (34 %) reach the frequency through the tails' drain
  voltage, which the filtered fixed share cannot follow. Larger common-mode pairs made the loop squeg (design
  notes, attempt A), so the pairs need a faster sense node before they can grow.
- The fixed tails and the trim units are flicker noise for about 60 % at 1 MHz. Tails at L = 1 took the jitter to
  8.7 ps on the schematic but broke the hop on a table made at the other temperature end (attempt I), so a longer
  tail needs its temperature drift understood first. The trim units keep the diodes' length (attempt F).
- The steered diode's noise falls with a stronger V-to-I at the same loop gain, which means a lower steered ratio
  and a larger steered current, and so a larger dummy branch and more power. The PLL draws 14.3 mW at tt, within
  the plan's 18 mW.

The white part falls only with more signal power in the tank. The band drift between -40 and 125 C also rose with
this oscillator (the band drift margin in signoff/pending), which a larger cancellation share would worsen.


Check of the method
~~~~~~~~~~~~~~~~~~~

The degeneration resistor of tune (about 17 kOhm) sits in series with the input of the V-to-I stage, so its
thermal noise should act like noise on vctrl, as Kvco^2 4kTR. At 10 MHz, where its flicker is negligible, the held
decks gave -125.7 dBc/Hz (tt, 800 MHz) and -125.8 dBc/Hz (slow, 800 MHz), against -127.1 and -128.0 dBc/Hz from
the transient-measured Kvco and a nominal 17 kOhm. The 1.4 to 2.2 dB excess fits the stage's finite degeneration
(gm R about 7) and the resistor's corner value. This check was made with the first noise bench run and was not
repeated.

Budget of the third step
------------------------

The budget of this step was set on the noise bench at slow with the extracted core (``signoff sim`` at 09f801f,
which repeats the CI run of 3355e63: 10.21 ps at 800 MHz, slow part 8.49 ps, white part 5.54 ps). The combine
step was run again on that run's folder with one group at a time silenced (``--scale PATTERN=0``), which gives the
group's share of each part's power at 800 MHz:

=================================================== ============ =============
Group (extracted core, tune, trim, regulator, bias) Slow (%)     White (%)
=================================================== ============ =============
fixed OTA tails                                     16.5         16.5
steered diode and its replica                       12.0         0.4
trim DAC                                            10.4         0.0
common-mode pairs                                   9.7          0.1
common-mode tails                                   9.1          0.1
common-mode sense resistors                         6.2          0.5
cancellation (icanc diode and copies)               6.0          2.2
load diodes of the common-mode loop                 5.4          0.0
regulator                                           5.2          0.0
core pair's mirror                                  4.6          2.6
steered tails                                       4.3          4.2
tune                                                4.3          0.2
cmref divider                                       3.4          0.0
bias                                                2.7          0.0
OTA input pairs                                     0.1          32.9
loads                                               0.1          27.6
core pair                                           0.1          7.5
cross pairs                                         0.0          3.3
band bank                                           0.0          1.9
=================================================== ============ =============

The budget at the slow corner's crossover is 6.5 ps for the slow part, 4.6 ps for the white part and 1.2 ps for
the rest, 8.1 ps in all. The rest is 1.27 ps today (pump 1.15 ps, filter resistor 0.60 ps). Scaled on the same
run, with the tank devices being those that grow with the tank's width (tails, input pairs, loads, cross pairs,
core pair and its mirror, cancellation, common-mode loop, sense resistors and bank):

====================================================================== ============ ========= ==========
Change                                                                 Jitter (ps)  Slow (ps) White (ps)
====================================================================== ============ ========= ==========
none                                                                   10.21        8.49      5.54
common-mode loop with cmref and sense resistors halved                 9.60         7.74      5.53
tank devices 1.55 dB lower                                             9.04         7.66      4.64
both                                                                   8.53         7.05      4.64
every device 1.55 dB lower                                             8.58         7.10      4.64
common-mode loop halved, every device 1.55 dB lower                    8.06         6.47      4.63
common-mode loop quartered, tank devices 1.55 dB lower                 8.27         6.73      4.63
tank devices 3 dB lower                                                8.17         7.05      3.93
common-mode loop halved, tank devices 3 dB lower                       7.75         6.56      3.93
====================================================================== ============ ========= ==========

The budget is met with the common-mode loop's share halved and every source 1.55 dB lower, which 1.43 times the
tank's power would give if every device scaled. A tank widened by finger counts only lowers the tank devices. The
steered diode, the trim DAC, tune, the regulator and the bias keep their noise, because every added tail finger
copies them at the same relative depth, so the slow part stops near 7.05 ps and the white part meets its share.

Oscillator of the third step
----------------------------

Every core device has 1.5 times its finger count, with the diodes of tune, trim and bias kept, so each tail
share still copies the same diode current at 1.5 times the ratio. The bank's MIMs and switches and their
bottom-plate loads are 1.5 times the area, the sense resistors 6.7 kOhm, and tune's dummy branch has 40 copies.
The regulator's gate sink has 46 units, for the 12.5 mA that the larger tank draws at the slow corner with low
passives. The common-mode loop grows with the tank, no more, because a larger share squegged at -40 C (design
notes, Oscillator noise, third step, with the other attempts).

Results of the third step
~~~~~~~~~~~~~~~~~~~~~~~~~

These are estimates from the noise bench at 75ab208 on the schematic core (``signoff sim`` on a copy of
signoff/tokla.toml without the core's layout keys, slow corner), made before the core was drawn again. On the core
of 09f801f the same bench gives 9.87 ps on the schematic and 10.21 ps on the extracted core.

================================== =========== ===========
Figure                             slow 800    slow 1000
================================== =========== ===========
Band (code)                        7           4
Kvco at vmid (MHz/V)               290.5       346.4
Oscillator power, vdd (mW)         14.53       14.46
Free-running L(1 MHz) (dBc/Hz)     -89.5       -88.8
Slow part of it (dBc/Hz)           -90.5       -89.7
White part of it (dBc/Hz)          -96.4       -96.1
FoM at 1 MHz (dBc/Hz)              -136.0      -137.2
LO L(1 MHz) (dBc/Hz)               -94.7       -93.5
Jitter, 10 kHz to 25 MHz (ps rms)  8.58        7.69
Oscillator's slow part (ps rms)    7.31        6.66
Oscillator's white part (ps rms)   4.31        3.63
================================== =========== ===========

At 800 MHz the sources alone give 8.13 ps (oscillator), 1.71 ps (regulator), 1.67 ps (bias), 1.14 ps (pump),
0.60 ps (resistor), 0.17 ps (buffer), 0.14 ps (reference) and 0.06 ps (edges). The bench reported 2.6 CPU minutes
at slow. The PLL draws 18.43 mW in lock at tt (loop bench at 75ab208, schematic core), against 14.29 mW in the CI
run of 3355e63. The row is met on the schematic by 0.42 ps, and the extracted core of 09f801f read 0.34 ps above its
schematic, so the margin on the drawn core will be small.

At slow and -40 C (``signoff sim`` at 75ab208, schematic core, doc/runs/noise-slow-cold.txt, a record and not a row)
the jitter is 11.3 ps at 800 MHz, with the slow part 10.2 ps and the white part 4.5 ps. The regulator (3.8 ps)
and the bias (5.1 ps) set most of the excess there, where Kvco is 608 MHz/V (76 %/V). The older core gave 12.7 ps
at that crossing on its extracted core.

On the drawn core
~~~~~~~~~~~~~~~~~

The core drawn again for the larger tank, with the bias resistor's four-fifths n-diffusion share and the pump
reference's p-diffusion share, gives these estimates in the CI run of a6c1d2f (noise bench, slow corner, extracted
core):

================================== =========== ===========
Figure                             slow 800    slow 1000
================================== =========== ===========
Band (code)                        7           4
Kvco at vmid (MHz/V)               299.2       358.6
Oscillator power, vdd (mW)         14.39       14.31
Free-running L(1 MHz) (dBc/Hz)     -89.1       -88.5
Slow part of it (dBc/Hz)           -90.1       -89.4
White part of it (dBc/Hz)          -96.0       -95.8
FoM at 1 MHz (dBc/Hz)              -135.6      -136.9
LO L(1 MHz) (dBc/Hz)               -94.7       -93.7
Jitter, 10 kHz to 25 MHz (ps rms)  8.74        7.70
Oscillator's slow part (ps rms)    7.44        6.65
Oscillator's white part (ps rms)   4.41        3.68
================================== =========== ===========

The specification's 9 ps at the slow corner is met by 0.26 ps, and the stretch of 7 ps is missed. At 800 MHz the
sources alone give 8.30 ps (oscillator), 1.80 ps (regulator), 1.55 ps (bias), 1.15 ps (pump), 0.61 ps (resistor),
0.18 ps (buffer), 0.14 ps (reference) and 0.06 ps (edges). With the loop bench's power in lock at slow in the same
run (17.23 mW), the jitter-power figure of merit of Gao, Klumperink, Geraedts and Nauta is -208.8 dB, against
-208.5 dB before. The figure of merit at tt is -132.9 dBc/Hz. The noise bench at slow and -40 C was not run on the
drawn core, so its record stays the schematic run above.

.. image:: plots/phase_noise_slow.png

What is left after the third step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Silencing one group at a time on the run of 75ab208 (schematic core, slow, 800 MHz) gives its share of the slow
part's power:

=============================================================== =========
Group (schematic core, tune, trim, bias, regulator)             Share (%)
=============================================================== =========
common-mode loop: pairs 8.0, tails 7.3, load diodes 4.6         19.9
fixed OTA tails                                                 15.1
steered diode                                                   12.9
trim DAC                                                        12.5
common-mode sense resistors 5.1, cmref divider 4.0              9.1
cancellation                                                    6.5
regulator                                                       5.6
bias                                                            5.4
tune                                                            4.9
core pair's mirror                                              4.7
steered tails                                                   3.1
=============================================================== =========

The white part is OTA input pairs 32.5 %, loads 27.6 %, fixed tails 17.2 % and core pair 7.9 %. On the same run,
the common-mode loop halved would give 8.11 ps and the tank devices 1.55 dB lower 7.70 ps. What stands in the way:

- The common-mode loop sits at 12 degrees of phase margin at -40 C (unity at 316 MHz at the DC point), so its
  pairs, tails and diodes cannot grow against the loads until the loop has a lower pole at the load gates or
  less gain.
- The steered diode, the trim DAC, tune, the regulator and the bias (41 % together) do not fall with a wider
  tank. The steered diode would need more area at the same current, which halves the steering unless itune
  grows with it in tune.
- A wider tank costs band drift: the bands at 125 C run 1.1 to 1.4 % faster than with the core of 09f801f at the
  same cold frequencies, for a cause not yet found (design notes, Oscillator noise, third step), and the
  crossover's spread grows with it.

Not included
------------

- Correlation between the two pairs for devices that are not common-mode, and the folding of white noise at
  the harmonics beyond what the mean square of the ISF carries (the held decks give one white level near f0).
- The last few percent of the phase settling after a kick. After a kick on the b pair the phase still creeps by
  up to about 10 % of its step in the six cycles before the next kick, and the opposite kicks do not cancel it.
- The slow settling of the oscillator after its start. The held points are taken at about 21 ns, where the period
  at 800 MHz is still 0.06 % short of its value at 125 ns.
- The loop's peaking for the LO buffer's divider side, which is passed to the LO unchanged.
