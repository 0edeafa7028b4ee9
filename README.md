# TOKLA

TOKLA is an integer-N local-oscillator PLL for a narrowband transceiver in SKY130 at 1.8 V. It makes 800 to 1000
MHz in 50 MHz channels (N = 16 to 20) from a 50 MHz reference. The oscillator is an inductorless gyrator-C resonator:
two differential OTAs form the active inductor, each with its output conductance cancelled by a cross-coupled pair,
and a cross-coupled pair restores the tank's loss. A 4-bit MIM bank sets the band, the OTA bias sets the fine
frequency, and the oscillator runs from the PLL's own low-dropout regulator.

```
 ref ──50Ω──> ref_buffer ──clk_ref──> pfd ──up/dn──> charge_pump ──vctrl──> loop_filter ──> window_comparator
                                       ^  └─phase_ok                          │                 └─vctrl_low/high
                                       │ clk_div                              v
                                    divider <──clk_osc── lo_buffer <── osc (osc_core, band_bank x2,
                                  (prescaler, counters)      │ lo           tune, trim_dac, peak_detector)
                                                             v                ^ vreg
                                                           100 fF             │
                                                           bias ──> ldo ──────┘──vreg_ok
```

Every analog block is a hand-written SPICE subcircuit in `spice/` on the SKY130 devices, simulated as a schematic
with junction areas and estimated wire loads. The control logic, the phase-domain model, the noise and spur benches
and the drawn oscillator core are not built yet. Until they are, the band, trim, swallow and preset codes are DC
levels in the benches, and every open item stands in `signoff/pending`.

## Results

All figures are from transistors (schematic, with estimated wire loads), from the runs named in the last column.
`signoff sim` runs print the same figures as the CI run of `signoff run`.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency, all bands (MHz) | at most 800 | 412 | 373 | 499 | osc bench |
| Highest frequency, all bands (MHz) | at least 1000 | 1541 | 1336 | 1914 | osc bench |
| Least overlap of adjacent bands (%) | at least 10 | 70.8 | 61.4 | 73.0 | osc bench |
| Least differential amplitude, ends of fine range (mV) | | 337 | 342 | 316 | osc bench |
| Current from vreg at vmid, band 8 (mA) | | 3.19 | 3.32 | 3.26 | osc bench |
| Change of vreg current over the control range, band 8 (uA) | | 20 | 81 | -0.2 | osc bench |
| Band for N = 20 (code, higher is lower) | | 4 | 2 | 7 | loop bench |
| Frequency of that band at vmid (MHz) | | 997 | 1006 | 1033 | loop bench |
| Kvco of that band at vmid (MHz/V) | | 423 | 328 | 517 | loop bench |
| Pump current at vmid (uA) | | 100.2 | 84.0 | 120.8 | loop bench |
| Lock frequency error, last 25 cycles (ppm) | at most 50 | 3.1 | 18.0 | 1.0 | loop bench |
| Lock phase error, last 25 cycles (deg) | at most 5 | 0.015 | 0.092 | 0.006 | loop bench |
| Settling to 5 degrees after preset release (us) | | 0.10 | 0.73 | 0.59 | loop bench |
| Supply power in lock (mW) | at most 24 at tt | 9.17 | 8.44 | 10.70 | loop bench |

Every figure in the table comes from one `signoff run signoff/tokla.toml` in a clean clone with an empty HOME, as
`.ci/run` makes it (2026-12-20). The plots are drawn from the same run by `make plots`. Regulator figures at the
slow corner and the crossings are in `doc/runs`, from `make review-runs`.

The loop bench finds the band nearest 1 GHz at vmid, measures its Kvco and the pump current, then runs the whole
transistor loop at N = 20. The band, trim (15) and swallow codes are DC levels, preset holds vctrl at vmid for 8
reference cycles, and the reference source is placed 30 degrees ahead of the divider (about 25 degrees at the
detector, after the reference buffer). The run goes on for 110 cycles after release.

![Tuning curves of the 16 bands at tt, osc bench, schematic](doc/plots/tuning_tt.png)

![vctrl and phase error per reference cycle at tt, loop bench, schematic](doc/plots/lock_tt.png)


## Running it

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only its last line SIGNOFF PASS means signed off. Today the run ends in SIGNOFF
  OPEN, because the items of `signoff/pending` are not met or not built.
- ngspice 45, tclsh 8.6 and make.
- python3 with NumPy, SciPy and pytest (`.ci/run` installs them), and matplotlib for `make plots` only.
- The SKY130A kit in `$PDK_ROOT`.

The two commands:

| Command | What it does |
|---|---|
| `make` | The main job: the whole transistor loop at the typical corner, printing its lock figures. |
| `make test` | The unit tests, then `signoff run signoff/tokla.toml`, which fails on SIGNOFF FAIL. `.ci/run` installs what it uses and calls this. |

For design work, `make sim BENCH=osc CORNER=slow` runs one bench at one corner. The benches are the modes of
`benches/run.tcl`: osc, loop, pump, divider, startup and ldo.

## CPU time

CPU minutes are ngspice's analysis time summed over the runs of a bench, from the same CI run. Every ngspice run
uses one thread, and signoff runs the six bench corners side by side.

| Bench | tt | slow | fast |
|---|---|---|---|
| osc (16 bands, five vctrl levels each) | 4.9 | 4.3 | 5.6 |
| loop (band search, Kvco, pump, open-loop run, settling run) | 50.0 | 47.3 | 53.0 |
| loop, CPU seconds per simulated microsecond of the whole loop | 1160 | 1093 | 1233 |

The whole `.ci/run` took 54 minutes of wall time on 8 cores, with the loop bench as the critical path. The settling
run alone takes more than 30 CPU minutes a corner, so the two-run scheme of the specification is planned in
`doc/design_notes.rst` for when the corners grow. The unit tests take about 4 s.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `osc`, `divider` and `pll` are the parents and hold the wire loads |
| `benches/` | `run.tcl`, its modes, and the behavioural loop used to settle the first filter |
| `model/` | edge analysis of the loop bench (frequency and phase error, settling) |
| `tests/` | unit tests of the edge analysis, with their cases |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes, control logic rules, review runs and plots |
