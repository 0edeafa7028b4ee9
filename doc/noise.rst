Phase noise and jitter
======================

ngspice has no periodic noise analysis and its devices are silent in a transient, so every phase noise and
jitter figure of TOKLA is an estimate built from simulated sensitivities and device noise. The noise bench
(``benches/modes/noise.tcl``) makes it at the slow and typical corners, at 800 and 1000 MHz, on the schematic with
its estimated wire loads. ``model/noise.py`` does the arithmetic.

Oscillator
----------

We follow the impulse sensitivity function of Hajimiri and Lee as set out in Schulz, "Analysis and Design of a
Low Noise, Small Area Inductorless Oscillator for RF Applications", section 3.7.6.

- **ISF.** The oscillator runs with its regulator, bias, LO buffer and the PLL's wire loads at the band the logic
  would pick for the channel, with vctrl on the band's line through vmid at the channel frequency. One transient
  carries 24 charge kicks of 2 fC, alternating between the tank pair (ap, an) and the inductor pair (bp, bn),
  six cycles apart. Each kick lands at a set share of a cycle of an unkicked run of the same deck, the twelve
  shares of a pair taken in a stride of five so that neighbouring kicks sit far apart in phase. The phase step
  of a kick is the change of the settled phase against the unkicked run, over the last two crossings before the
  next kick. The ISF of each pair is kept as a three-harmonic Fourier series in
  rad per coulomb of differential charge, with its phase counted from the rising crossing of v(ap) - v(an).
- **Device noise.** At eight points of the last cycle of the unkicked run, ap, an, bp and bn are held by
  sources at their instantaneous voltages and a ``.noise`` analysis gives every device's contribution to the
  short-circuit current of the holding sources, from 10 kHz to 2 GHz. Six copies of the oscillator, regulator
  and bias sit in each deck, one for each output: the p side, the n side and their difference, for each pair.
- **Combination.** The differential current d = (p - n) / 2 of a pair drives that pair's ISF. Low-frequency
  current acts through the mean over the cycle of ISF times d, which is how tail, mirror, bias and regulator
  noise reaches the frequency. Noise near the carrier and its harmonics acts through the rest of the mean square,
  taken at the held deck's point nearest f0. The free-running phase spectrum is the frequency-noise spectrum over
  (2 pi f)^2, and L is half of it.

``.noise`` gives powers without a sign. A device whose common-mode current dominates over the cycle (a tail, a
mirror, the regulator) is taken to keep the sign of its common-mode current, which gives d the sign of p - n at
each point. Every other device keeps the sign of d. Only common-mode devices add coherently across the two pairs.

The regulator's noise reaches the LO through vreg and the oscillator's own sensitivity to it, which the held
decks contain, so it is reported as its own source (regulator) and passed through the oscillator's loop
transfer. Bias-block noise is reported the same way (bias).

Loop and other sources
----------------------

Each source passes through ``model.loop.closed_loop`` with this corner's loop parameters: Kvco of the chosen band
at vmid +- 50 mV, Icp up and down at the locked vctrl (pump sweep), the detector's reset width and delay, the
divider's delay at 1 GHz, the tune path's pole, and the filter as designed (R = 6.0 kOhm, C1 = 56.8 pF,
C2 = 2.4 pF).

- **Pump.** The pump's short-circuit noise with both sides on, at the locked vctrl, scaled by the share of the
  reference cycle that both sides conduct in lock (reset width times fref).
- **Filter resistor.** 4kTR at the corner's temperature.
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

Integrated jitter is sqrt(2 integral of L) / (2 pi f0) from 10 kHz to 25 MHz. The oscillator figure of merit is
FoM = L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW), with P the oscillator's current from vreg times vdd, so a
lower figure is better.

Results
-------

All figures are estimates from the schematic with estimated wire loads, from ``signoff sim signoff/tokla.toml
noise --corner slow`` and ``--corner tt``. The free-running L is the oscillator's alone, and the LO figures
are the locked output with every source.

================================== =========== =========== =========== ===========
Figure                             slow 800    slow 1000   tt 800      tt 1000
================================== =========== =========== =========== ===========
Band (code)                        5           2           7           4
Kvco at vmid (MHz/V)               289.9       349.0       372.6       434.0
Oscillator power, vdd (mW)         5.73        5.68        5.86        5.74
Free-running L(1 MHz) (dBc/Hz)     -80.5       -79.9       -78.7       -77.9
FoM at 1 MHz (dBc/Hz)              -131.0      -132.4      -129.0      -130.3
LO L(1 MHz) (dBc/Hz)               -82.9       -82.0       -84.8       -83.4
Jitter, 10 kHz to 25 MHz (ps rms)  29.3        25.5        27.0        24.5
================================== =========== =========== =========== ===========

The specification's 9 ps at the slow corner (stretch 7 ps) is missed by a factor of about 3. Each source alone
gives, at the slow corner and 800 MHz:

============ ============
Source       Jitter (ps)
============ ============
oscillator   27.4
bias         10.1
regulator    1.3
pump         1.1
resistor     0.7
reference    0.1
============ ============

The bench takes 5.5 CPU minutes of ngspice analysis at slow and 5.4 at tt (``cpu_min``). The whole command
took 7.3 CPU minutes at each corner with netlist loading and the model, and 7.5 minutes of wall time on a shared
machine.

.. image:: plots/phase_noise_slow.png

Cause
~~~~~

The close-in noise comes from the current that sets the OTA tails, not from the tank. With the low-frequency
terms removed, the white noise near the carrier gives -91.2 dBc/Hz at 1 MHz (slow, 800 MHz), 11 dB below the
total. The loudest devices at 1 MHz are:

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

The combine step can scale the noise of chosen devices (``--scale PATTERN=FACTOR``) or keep only the noise near
the carrier (``--white-only``), which weighs a change from the same run. From the slow run at 800 MHz:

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

The white noise near the carrier gives 9.2 ps on its own, so no change to the slow paths alone can reach 9 ps.
The slow part must fall by about 13 dB over all devices, and the white part by about 3 dB, which asks for more
signal power in the tank (swing or capacitance with the gm to match) as well as the changes above.

Check of the method
~~~~~~~~~~~~~~~~~~~

The degeneration resistor of tune (about 17 kOhm) sits in series with the input of the V-to-I stage, so its
thermal noise should act like noise on vctrl, as Kvco^2 4kTR. At 10 MHz, where its flicker is negligible, the held
decks give -125.7 dBc/Hz (tt, 800 MHz) and -125.8 dBc/Hz (slow, 800 MHz), against -127.1 and -128.0 dBc/Hz from
the transient-measured Kvco and a nominal 17 kOhm. The 1.4 to 2.2 dB excess fits the stage's finite degeneration
(gm R about 7) and the resistor's corner value.

Not included
------------

- Noise of the LO buffer and divider, and of the reference buffer and detector.
- Correlation between the two pairs for devices that are not common-mode, and the folding of white noise at
  the harmonics beyond what the mean square of the ISF carries (the held decks give one white level near f0).
- The last few percent of the phase settling after a kick. After a kick on the b pair the phase still creeps by
  up to about 10 % of its step in the six cycles before the next kick.
