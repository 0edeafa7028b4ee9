# TOKLA

TOKLA is an integer-N local-oscillator PLL for a narrowband transceiver in SKY130 at 1.8 V. It makes 800 to 1000
MHz in 50 MHz channels (N = 16 to 20) from a 50 MHz reference. The oscillator is an inductorless gyrator-C resonator:
two differential OTAs form the active inductor, each with its output conductance cancelled by a cross-coupled pair,
and a cross-coupled pair restores the tank's loss. A 4-bit MIM bank sets the band, the OTA bias sets the fine
frequency, and the oscillator runs from the PLL's own low-dropout regulator. Half of the bias and tune resistors
are n-diffusion, whose temperature coefficient cancels the oscillator's drift, so a band table made cold still
serves hot.

```
 ref ──50Ω──> ref_buffer ──clk_ref──> pfd ──up/dn──> charge_pump ──vctrl──> loop_filter ──> window_comparator
                  │                    ^  └─phase_ok                          │                 └─vctrl_low/high
                  v                    │ clk_div                              v
             pll_control            divider <──clk_osc── lo_buffer <── osc (osc_core, band_bank x2,
  (sequencer, trim, band table,  (prescaler, counters)      │ lo           tune, trim_dac, peak_detector)
   lock detect, registers)                                  v                ^ vreg
     band, trim, swallow, preset,                         100 fF             │
     enable, fast_start ──> analog                        bias ──> ldo ──────┘──vreg_ok
```

Every analog block is a hand-written SPICE subcircuit in `spice/` on the SKY130 devices. The oscillator core is
drawn in Magic and simulated from its extraction, and the other blocks are simulated as schematics with junction
areas and estimated wire loads. The control logic `pll_control` is synthesisable SystemVerilog in `rtl/` (ports
and registers in `doc/control_logic.rst`). The phase-domain model in `model/` takes its parameters from bench runs
at the same corner and gives bandwidth, phase margin, hops, cold start, ripple jitter and the phase noise by
source. The datasheet is `doc/datasheet.rst`. `flow/flow.tcl` takes the logic through the stock OpenROAD flow for
sky130hd to a routed layout and times it at the slow and fast corners, and every open item stands in
`signoff/pending`.

## Results

Every figure below comes from one `signoff run signoff/tokla.toml` in a clean clone with an empty HOME, as
`.ci/run` makes it (2026-12-21, commit b925abb). The oscillator core is drawn and every bench simulates its
extraction (capacitance only), and the other blocks are schematics with estimated wire loads. Loop figures marked
model are from the phase-domain model with its parameters measured by the same bench at the same corner. Jitter,
phase noise and the figure of merit are estimates from simulated sensitivities (the ISF) and device noise. An
empty cell is a corner at which the bench does not run.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency, all bands (MHz) | at most 800 | 455 | 417 | 545 | osc bench, extracted core |
| Highest frequency, all bands (MHz) | at least 1000 | 1498 | 1304 | 1816 | osc bench, extracted core |
| Least overlap of adjacent bands (%) | at least 10 | 76.0 | 68.4 | 79.7 | osc bench, extracted core |
| Least differential amplitude, ends of fine range (mV) |  | 351 | 344 | 330 | osc bench, extracted core |
| Current from vreg at vmid, band 8 (mA) |  | 3.19 | 3.25 | 3.27 | osc bench, extracted core |
| Change of vreg current over the control range, band 8 (uA) |  | 20 | 68 | 2 | osc bench, extracted core |
| Bandwidth (crossover), five channels (MHz) | 1.2 to 2.8 | 2.05 to 2.21 | 1.52 to 1.65 | 2.58 to 2.74 | model bench: model, blocks with the extracted core |
| Phase margin, worst channel (deg) | at least 55 | 64.4 | 64.9 | 63.5 | model bench: model, blocks with the extracted core |
| Closed-loop -3 dB bandwidth (MHz) |  | 3.12 to 3.41 | 2.27 to 2.50 | 3.99 to 4.29 | model bench: model, blocks with the extracted core |
| One-channel hop, worst of eight (us) | at most 4 | 2.02 | 2.56 | 1.58 | model bench: model, blocks with the extracted core |
| Hop on a table from the other end of the temperature range, worst (us) | at most 4 (own row) | 2.02 | 2.52 | 1.58 | model bench: model, blocks with the extracted core |
| Cold start (us) | at most 20 | 12.7 | 13.5 | 10.8 | model bench: model, blocks with the extracted core |
| Ripple jitter, 20 mV pp at 10 MHz (ps pp) | at most 15 | 4.8 | 5.0 | 3.1 | model bench: model; regulator and oscillator on transistors, extracted core |
| Regulator rejection at 10 MHz (dB) | 40 (stretch) | 32.1 | 33.8 | 29.4 | model bench, schematic regulator |
| Integrated jitter, 10 kHz to 25 MHz, worse of 800 and 1000 MHz (ps rms) | at most 9 at slow (stretch 7) | 26.5 | 29.7 |  | noise bench, estimate, extracted core |
| Oscillator FoM at 1 MHz, 800 MHz (dBc/Hz) | stretch, tt | -129.2 | -130.8 |  | noise bench, estimate, extracted core |
| Free-running phase noise at 1 MHz (dBc/Hz) |  | -77.9 | -79.7 |  | noise bench, estimate, extracted core |
| Reference spur, worst sideband (dBc) | at most -35 | -71.1 | -75.7 | -68.9 | spur bench: detector, pump, filter on transistors |
| Band for N = 20 (code) |  | 4 | 2 | 8 | loop bench, extracted core |
| Kvco of that band at vmid (MHz/V) |  | 437 | 332 | 522 | loop bench, extracted core |
| Pump current up (uA) |  | 100.0 | 83.5 | 121.0 | loop bench, schematic |
| Lock frequency error, last 25 cycles (ppm) | at most 50 | 0.51 | 8.31 | 0.87 | loop bench, settling run |
| Lock phase error, last 25 cycles (deg) | at most 5 | 0.010 | 0.038 | 0.014 | loop bench, settling run |
| Settling to 5 degrees after preset release (us) |  | 0.23 | 0.15 | 0.49 | loop bench, settling run |
| Lock flag after preset release (us) |  | 1.27 | 1.27 | 1.27 | loop bench, settling run |
| Cycles without exactly N LO cycles | 0 (own row) | 0 | 0 | 0 | loop bench, transistor run, extracted core |
| Cycles whose correction has the wrong sign | 0 (own row) | 0 | 0 | 0 | loop bench, transistor run, extracted core |
| Model against transistors after a 4 degree step (% of step) | at most 20 | 8.5 | 8.1 | 8.0 | loop bench, transistor run with the extracted core, and model |
| Supply power in lock (mW) | at most 24 at tt | 9.17 | 8.30 | 10.54 | loop bench, transistor run, extracted core |
| Divider periods of the wrong length, N = 16 to 20 | 0 (own row) | 0 | 0 | 0 | divider bench, schematic |
| Highest frequency of the drawn core, all bands (MHz) | at least 1000 | 1497 | 1304 | 1814 | core bench (signoff/osc_core.toml), extracted core |
| Routing DRC and antenna violations of pll_control | 0 | 0 |  |  | flow bench, routed layout, `signoff sim` of c08da80 |
| Worst setup or hold slack of pll_control, 5 % derate (ns) | at least 0 |  | 0.221 | 0.147 | flow bench, routed layout, `signoff sim` of c08da80 |

The reference spur over five fixed-seed mismatch samples at tt (spur bench) is -76.7 to -70.3 dBc against -35 dBc. The
logic bench (pll_control in Icarus around the model loop, with the band tables of the three corners) has 0 failed
cases of 44, and the reset test 0 unknown outputs. The oscillator core passes DRC, LVS and its row in
`signoff run signoff/osc_core.toml` (SIGNOFF PASS).

One row is not met. The integrated jitter misses 9 ps by about a factor of three at the slow corner, set by slow
noise in the OTA tail, trim and tune mirrors, and four attempts are recorded in `doc/design_notes.rst` (Oscillator
phase noise). The stretch rows of 7 ps of jitter and 40 dB of regulator rejection are printed and not met. The
cases of the design reviews and the runs that cover them are in `doc/design_review.rst`.

The flow rows come from one run of the flow bench, not from the CI run above: `signoff sim signoff/tokla.toml
flow` (as `make flow` runs it) of commit c08da80 on 2026-12-21, with NUM_CORES=4. Its figures are from the routed
layout of the stock ORFS flow (its `route` target, filler cells included), timed with OpenRCX parasitics, one
Liberty corner at a time: ss_100C_1v60 for slow and ff_n40C_1v95 for fast. The worst slack at both corners is the
removal check of the divider counter's reset. Setup has 0.98 ns at slow, on the band search's fail test, and 3.82
ns at fast. The layout holds 2866 cells (26524 um^2 of cell area, taps and fill left out) in a core of 60245
um^2. The flow took 456 s of wall time and 1184 CPU seconds on 4 cores of this machine, with other simulations
running beside it. On all 8 cores of the otherwise idle machine (`make flow` of a21d134, with the same figures) it
took 353 s and 1115 CPU seconds, of which detailed routing took 281 s and 888 CPU seconds.

The whole transistor settling run (`make loop-full`, design bench loop_full, schematic core) locks at the three
corners with the circuits as they stood before the core was drawn: 7.5 ppm and 0.042 degrees at tt, 17.2 ppm and 0.086 degrees at slow, 0.40 ppm and 0.002
degrees at fast over its last 25 cycles, in 57 to 67 CPU minutes a corner (`doc/runs/loop_full.txt`).

![Tuning curves of the 16 bands at tt, osc bench in the CI run of b925abb, extracted core](doc/plots/tuning_tt.png)

![vctrl and phase error per reference cycle at tt, loop bench settling run in the CI run of b925abb](doc/plots/lock_tt.png)

![Phase noise by source at the slow corner, noise bench in the CI run of b925abb, estimate with the extracted core](doc/plots/phase_noise_slow.png)

## Oscillator core layout

The oscillator core is the one block drawn. `layout/osc_core.tcl` places the kit's Magic device generators and
draws its own wiring, with the two OTAs and the core pair mirrored about the tank's axis, every matched pair ABBA
with dummies, and guard rings with substrate and n-well ties (design notes, Oscillator core layout). `make layout`
writes the GDS into `build/layout` and extracts it (capacitance only, parallel fingers merged into one device).
The core is 66.6 by 123.75 um, 8242 um^2 (signoff figure osc_core.area_um2, reported and not binding), with 911 fF
of wiring capacitance. `signoff run signoff/osc_core.toml` passes DRC, LVS and the row core_range_high with the
drawn core and the rest of the oscillator and its regulator as schematic, and every bench of
`signoff/tokla.toml` simulates the extracted core.

![Oscillator core layout, drawn by KLayout from the GDS of make layout](doc/plots/osc_core_layout.png)

What moved against the schematic core, from the CI runs of a56c0e5 (schematic) and b925abb (extracted core):

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| Highest frequency, all bands (MHz) | tt / slow / fast | 1591 / 1366 / 1966 | 1498 / 1304 / 1816 |
| Lowest frequency, all bands (MHz) | tt / slow / fast | 492 / 436 / 600 | 455 / 417 / 545 |
| Kvco of band 8 at vmid (MHz/V) | tt / slow / fast | 393 / 271 / 556 | 371 / 259 / 523 |
| Kvco of the band for N = 20 at vmid (MHz/V) | tt / slow / fast | 443 / 336 / 532 | 437 / 332 / 522 |
| Least differential amplitude (mV) | tt / slow / fast | 339 / 340 / 318 | 351 / 344 / 330 |
| Supply power in lock (mW) | tt / slow / fast | 9.24 / 8.37 / 10.61 | 9.17 / 8.30 / 10.54 |
| Bandwidth, five channels (MHz) | slow | 1.54 to 1.67 | 1.52 to 1.65 |
| Bandwidth, five channels (MHz) | fast | 2.48 to 2.70 | 2.58 to 2.74 |
| Phase margin, worst channel (deg) | tt / slow / fast | 64.4 / 65.0 / 63.5 | 64.4 / 64.9 / 63.5 |
| Integrated jitter, estimate (ps rms) | slow | 29.3 | 29.7 |

The wiring lowers every band by 4 to 8 %, and the search then picks a band one code higher for most channels, so
Kvco at the channel moves by 4 % at the most (up at fast, down at slow), and the loop keeps its filter and pump
current.

## Running it

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only its last line SIGNOFF PASS means signed off. Today the PLL's run
  (`signoff/tokla.toml`) ends in SIGNOFF OPEN, because the items of `signoff/pending` are not met or not built,
  and the core's run (`signoff/osc_core.toml`) ends in SIGNOFF PASS.
- ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, tclsh 8.6 and make.
- Magic 8.3, Netgen and KLayout, which draw, extract and check the oscillator core, and KLayout's Python module
  for the layout plot only.
- OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys (read_slang built in), for the flow bench.
- python3 with NumPy, SciPy, pytest and cocotb 2.1 (`.ci/run` installs them), and matplotlib for the plots only.
- The SKY130A kit in `$PDK_ROOT`.

The two commands:

| Command | What it does |
|---|---|
| `make` | The main job: the loop bench at the typical corner (settling run and transistor run), printing its lock figures. |
| `make test` | The unit tests, then `make layout`, then `signoff run signoff/tokla.toml` with `signoff run signoff/osc_core.toml` beside it (its output follows), which fail on SIGNOFF FAIL. `.ci/run` installs what it uses and calls this. |

For design work, `make sim BENCH=osc CORNER=slow` runs one bench at one corner. The benches are the modes of
`benches/run.tcl`.

| Bench | What it runs | In CI |
|---|---|---|
| osc | tuning curves of all 16 bands with the regulator, amplitude and vreg current | every corner |
| loop | band search and block fits, the settling run with a behavioural oscillator and divider and pll_control in Icarus, then the whole transistor loop from its DC operating point for 12 cycles with a 4 degree phase step and the model's response to it | every corner |
| model | every block measured (bands, pump, filter AC, detector, divider, regulator, start-up, ripple), then the model's bandwidth, margin, hops, cold start and ripple jitter | every corner |
| noise | ISF from 24 charge kicks, device noise at 8 points of the cycle, phase noise by source, jitter and FoM | slow and tt |
| spur | detector, pump and filter in lock around a behavioural oscillator with the measured gain, no pump trim | every corner and 5 mismatch samples |
| divider | LO buffer, prescaler and counters at every swallow code at 1.9 GHz and at N = 20 at 1 GHz | every corner |
| logic | the cocotb bench of pll_control around the model loop and the reset test in Icarus | once |
| flow | pll_control through the stock OpenROAD flow to a routed layout on all cores, then routing and antenna violations and the worst slack at the slow and fast corners with a 5 % derate (`make flow`) | once |
| pump, startup, ldo, operating, divider_speed, loop_full | design benches, recorded into `doc/runs` by make targets (`make review-runs`, `make loop-full`) | no |

Faults are patches in `tests/faults/` that signoff applies to a copy: C1 built from half its units (must fail
phase_margin), two swallow bits swapped (divider_count) and the lock window sampled on the compared edge
(logic_bench).

## CI time and CPU

`.ci/run` on a clean clone with an empty HOME took 31.0 minutes of wall time on this machine's 8 cores for
commit 5310d2c (2026-12-21): 1.3 for the installs, unit tests and layout, 23.2 for the benches and 6.6 for the
faults. That is over CI's 30-minute aim, and stands in signoff/pending (ci-wall-time). For its first 10 minutes
another job of two threads (an OpenROAD run of work not in this commit) held one to two cores, and was then
paused. The same figures came from the run of b925abb, which took 27.2 minutes with the machine to itself (0.9 for the
installs and tests, 1.6 for the core's configuration, 18.4 for the benches and 6.1 for the faults), and the run of
a56c0e5, before the core was drawn, took 20.4 minutes. The same decks took about twice as much CPU in the later
runs as in the run of a56c0e5 (design notes, CI time with the drawn core).

signoff starts the bench corners in the order of the rows of the limits, eight at a time, so the loop bench, whose
chain of runs is the longest, starts after the osc, model, noise and spur corners and the spur's mismatch samples,
and ends the benches phase. The faults phase runs every corner of a fault's bench again, two at a time, and the
model bench at slow and then at fast sets its length. The benches run their independent decks side by side,
adding runs only while the machine has free cores, and every bench but the loop runs at a lower priority (design
notes, CI wall time). `make test` runs the core's configuration beside the PLL's.

CPU minutes are ngspice's analysis time summed over the runs of a bench at a corner, on a machine shared by all
runs, so they are larger than on an idle machine. Every ngspice run uses one thread.

| Bench | a56c0e5 tt / slow / fast | 5310d2c tt / slow / fast |
|---|---|---|
| osc (16 bands, five vctrl levels each) | 6.4 / 5.5 / 7.3 | 13.1 / 11.7 / 15.1 |
| loop (fits, settling run, transistor run), whole bench | 8.4 / 7.9 / 9.1 | 11.7 / 11.1 / 12.6 |
| model (block measurements with the runs counted ahead) | 5.5 / 5.1 / 8.5 | 14.5 / 10.9 / 16.0 |
| noise (ISF, held-node noise) | 6.1 / 6.0 / - | 11.3 / 11.8 / - |
| spur, one run | 1.7 / 1.3 / 3.6 | 3.0 / 2.2 / 3.4 |

The divider bench and the logic bench print no ngspice total and take one to three minutes of wall time each. The
unit tests take about 45 to 60 s.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `osc`, `divider` and `pll` are the parents and hold the wire loads |
| `layout/` | the Magic script that draws the oscillator core, its extraction script and the layout plot |
| `rtl/` | `pll_control` and its step lengths, which the model reads too |
| `flow/` | the flow script of `pll_control`, its ORFS design config and its constraints |
| `benches/` | `run.tcl` and its modes, block measurements, the behavioural oscillator and divider of the settling run, the logic wrapper for d_cosim |
| `model/` | the phase-domain loop model, the logic's sequence, ISF, phase noise, jitter, spur, edge analysis and the model bench's glue |
| `tests/` | unit tests, the logic bench, test cases and the fault patches |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes, control logic, noise method, review runs and plots |
