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
  shares of a pair taken in a stride of five so that neighbouring kicks sit far apart in phase. The phase step of a kick is the change of the settled phase against the unkicked run, over
  the last two crossings before the next kick. The ISF of each pair is kept as a three-harmonic Fourier series in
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

Not included
------------

- Noise of the LO buffer and divider, and of the reference buffer and detector.
- Correlation between the two pairs for devices that are not common-mode, and the folding of white noise at
  the harmonics beyond what the mean square of the ISF carries (the held decks give one white level near f0).
- The last few percent of the phase settling after a kick. After a kick on the b pair the phase still creeps by
  up to about 10 % of its step in the six cycles before the next kick.
