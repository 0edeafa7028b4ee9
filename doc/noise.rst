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
lower figure is better.

Results
-------

The figures below are estimates from ``signoff sim signoff/tokla.toml noise --corner slow`` at commit 1be1cf4,
with the extracted core. The free-running L is the oscillator's alone, and the LO figures are the locked output
with every source. The typical corner was not run again, so its figures stay those of the README's CI run.

================================== =========== ===========
Figure                             slow 800    slow 1000
================================== =========== ===========
Band (code)                        5           2
Kvco at vmid (MHz/V)               295.9       345.4
Oscillator power, vdd (mW)         5.59        5.55
Free-running L(1 MHz) (dBc/Hz)     -80.1       -79.6
Slow part of it (dBc/Hz)           -80.5       -79.9
White part of it (dBc/Hz)          -91.1       -91.3
FoM at 1 MHz (dBc/Hz)              -130.7      -132.1
LO L(1 MHz) (dBc/Hz)               -82.7       -81.7
Jitter, 10 kHz to 25 MHz (ps rms)  30.0        26.6
Oscillator's slow part (ps rms)    28.6        25.5
Oscillator's white part (ps rms)   9.0         7.3
================================== =========== ===========

The specification's 9 ps at the slow corner (stretch 7 ps) is missed by a factor of about 3. Each source alone
gives, at the slow corner and 800 MHz:

============ ============ =====================
Source       Jitter (ps)  L(1 MHz) (dBc/Hz)
============ ============ =====================
oscillator   28.2
bias         10.0
regulator    2.0
pump         1.1
resistor     0.7
buffer       0.18         -138.8
reference    0.12
edges        0.06         -140.1 in band
============ ============ =====================

The steps as they stood before (commit d52c8a3, the same command) gave 29.7 ps at 800 MHz and 26.3 ps at 1000
MHz, so the opposite kicks and the crossing guard moved the slow corner's jitter up by 0.3 ps. The LO buffer and
the edges add less than 0.01 ps to the total.

The opposite kicks cost a second kicked run, which the short unkicked run, eleven kicks a pair instead of twelve
and a held sweep that ends at 1 GHz pay for. The ISF transients hold 33818 time points against 34915 before, the
held decks 26 frequencies against 27, and the two decks of the edge blocks take 0.014 s. The run above reported
3.6 CPU minutes of ngspice analysis (``cpu_min``) and took 2.5 minutes of wall time with a load average of about ten on
the machine's eight cores.

.. image:: plots/phase_noise_slow.png

Cause
~~~~~

The close-in noise comes from the current that sets the OTA tails, not from the tank. The slow part gives -80.5
dBc/Hz at 1 MHz and the white part -91.1 dBc/Hz (slow, 800 MHz), 11 dB below. The device shares below and the
table of changes come from the first noise bench run, with the schematic core and the steps as they stood
then. The loudest devices at 1 MHz were:

- XMtd in osc_core (4 x 10u/0.5, the itune mirror's diode), 53 % of the free-running noise. Its flicker noise is
  copied 7.5 times into both OTA tails, so it moves gm1 and gm2 together.
- XMo1 in bias, 11 %, which feeds ib_osc and hence itune.
- XMt2 and XMt1, the OTA tails, 4.5 % and 2.6 %, and XPbase in tune, 2.6 %.

The loop removes this noise only well below its crossover, so the LO spectrum peaks near 800 kHz.

Proposals for the oscillator, none of them made here:

- Several times the gate area at the same W/L for XMtd, XMt1, XMt2 and the ib_osc path (XMo1, XPb, XPbase),
  or res_high_po degeneration in those mirrors, since their flicker density goes as 1/(WL).
- An RC on the gate line of the fixed share of the tail current, with only the steered share left fast for the
  loop, so that the fixed share's mirror noise is filtered below the loop's crossover.
- A lower tail-current-to-frequency gain per unit of tuning range, since every source above reaches the
  frequency through it.

The combine step can scale the noise of chosen devices (``--scale PATTERN=FACTOR``) or keep only the white part
(``--white-only``), which weighs a change from the same run. From that run at 800 MHz:

============================================ ============ =============
Change                                       Jitter (ps)  Free L(1 MHz)
============================================ ============ =============
none                                         29.3         -80.5 dBc/Hz
XMtd silent                                  20.6         -83.8 dBc/Hz
itune mirror, tune and bias 10 dB lower      16.3         -85.9 dBc/Hz
itune mirror, tune and bias 20 dB lower      14.3         -87.1 dBc/Hz
noise near the carrier alone                 9.2          -91.2 dBc/Hz
============================================ ============ =============

The itune mirror, tune and bias rows scale ``xosc.xcore.xmt*``, ``xosc.xtune.*`` and ``xbias.*``.

The white part gives 9.0 ps on its own, so no change to the slow paths alone can reach 9 ps. The slow part must
fall by about 13 dB over all devices, and the white part by about 3 dB, which asks for more signal power in the
tank (swing or capacitance with the gm to match) as well as the changes above.

Check of the method
~~~~~~~~~~~~~~~~~~~

The degeneration resistor of tune (about 17 kOhm) sits in series with the input of the V-to-I stage, so its
thermal noise should act like noise on vctrl, as Kvco^2 4kTR. At 10 MHz, where its flicker is negligible, the held
decks gave -125.7 dBc/Hz (tt, 800 MHz) and -125.8 dBc/Hz (slow, 800 MHz), against -127.1 and -128.0 dBc/Hz from
the transient-measured Kvco and a nominal 17 kOhm. The 1.4 to 2.2 dB excess fits the stage's finite degeneration
(gm R about 7) and the resistor's corner value. This check was made with the first noise bench run and was not
repeated.

Not included
------------

- Correlation between the two pairs for devices that are not common-mode, and the folding of white noise at
  the harmonics beyond what the mean square of the ISF carries (the held decks give one white level near f0).
- The last few percent of the phase settling after a kick. After a kick on the b pair the phase still creeps by
  up to about 10 % of its step in the six cycles before the next kick, and the opposite kicks do not cancel it.
- The slow settling of the oscillator after its start. The held points are taken at about 21 ns, where the period
  at 800 MHz is still 0.06 % short of its value at 125 ns.
- The loop's peaking for the LO buffer's divider side, which is passed to the LO unchanged.
