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
| Lowest frequency, all bands (MHz) | at most 800 | 421 | 378 | 513 | osc bench |
| Highest frequency, all bands (MHz) | at least 1000 | 1578 | 1367 | 1965 | osc bench |
| Least overlap of adjacent bands (%) | at least 10 | 70.4 | 61.2 | 72.6 | osc bench |
| Least differential amplitude, ends of fine range (mV) | | 340 | 346 | 319 | osc bench |
| Change of vreg current over the control range (uA) | | 20 | 81 | 0.5 | osc bench, band 8 |
@LOOP@

The osc figures at tt are from `signoff sim signoff/tokla.toml osc --corner tt`; those at slow and fast are from the
same bench run while the oscillator was designed, and CI prints the figures of record. Regulator figures at the slow
corner and the crossings are in `doc/runs`, from `make review-runs`.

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

@CPU@

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `osc`, `divider` and `pll` are the parents and hold the wire loads |
| `benches/` | `run.tcl`, its modes, and the behavioural loop used to settle the first filter |
| `model/` | edge analysis of the loop bench (frequency and phase error, settling) |
| `tests/` | unit tests of the edge analysis, with their cases |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes, control logic rules, review runs and plots |
