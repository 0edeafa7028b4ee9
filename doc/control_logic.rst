Control logic
=============

pll_control (``rtl/pll_control.sv``) starts the PLL, trims the oscillator amplitude, fills a band table for the
five channels, hops between channels and reports lock. It runs on clk_ref alone, except for an 8-bit counter of
divider edges on clk_div whose Gray code is sampled into the clk_ref domain. Every step length is a localparam in
``rtl/pll_control_params.svh``, which the RTL includes and ``model/sequence.py`` reads, so the model's cold start
and hop times use the same numbers as the logic.

All cycle numbers below count rising edges of clk_ref. A cold start is counted from the edge that raises enable.
Every output changes just after a rising edge, except preset, which changes on the falling edge half a cycle later
(see Preset release).

Ports
-----

========================================= ===== ==========================================================
Port                                      Dir   Meaning
========================================= ===== ==========================================================
clk_ref                                   in    50 MHz reference clock
rst_n                                     in    asynchronous reset, released through two flip-flops
clk_div                                   in    divider output, up to about 105 MHz while bands are counted
amp_ok, phase_ok, vctrl_low, vctrl_high,  in    analog flags, asynchronous, two synchronising flip-flops
vreg_ok
channel[4:0]                              in    channel word N, asynchronous
reg_write, reg_addr[3:0], reg_wdata[7:0]  in    register write, sampled on the rising edge of clk_ref
reg_rdata[7:0]                            out   register at reg_addr, combinational from reg_addr
enable, fast_start                        out   bias and regulator start-up
preset                                    out   holds vctrl and the C1 node at vmid, pump and PFD off.
                                                Changes on the falling edge of clk_ref
band[3:0]                                 out   capacitor bank code, a higher code is a lower frequency
trim[3:0]                                 out   cancellation trim code
swallow[2:0]                              out   N - 16 in lock, 0 while bands are counted
lock                                      out   locked on the channel in use
lol                                       out   sticky loss of lock
cal_fail                                  out   calibration cannot reach the channel in use
========================================= ===== ==========================================================

After reset the outputs are: enable, fast_start, lock, lol and cal_fail low, preset high, band 8, trim 15 and
swallow 0.

Cold start
----------

The sequence starts by itself when rst_n rises. Enable and fast_start rise at edge 0.

#. fast_start is held while the bias settles. When vreg_ok rises after edge V, the logic sees it through its
   synchroniser at edge V + 3, and fast_start falls ``IB_OSC_SETTLE_CYCLES`` (64) edges later, at
   max(``FAST_START_CYCLES``, V + 67), so never before edge 25. If vreg_ok has not been seen by edge
   ``FAST_START_CYCLES`` + ``VREG_TIMEOUT_CYCLES`` (225), cal_fail is set and fast_start falls at that edge.
#. The amplitude trim starts one edge after fast_start falls, at max(26, V + 68), and runs at band 8 with preset
   high. It is a binary search in four steps of ``TRIM_STEP_CYCLES`` (16) for the highest code without amp_ok,
   with code 0 taken as failing. The code one above is the lowest passing code (1 when every code passes), and
   trim_failing holds that code less one after the search. The trim keeps the code ``TRIM_HEADROOM`` (14)
   above the lowest passing code, capped at 15. If code 15 fails, cal_fail is set and no code is kept.
#. The band search fills the table for all five channels (below).
#. The stored band of the channel in use is loaded, preset is held for ``PRESET_CYCLES`` (5) and released, and
   lock detection starts.

amp_ok only says that the tank runs, and the lowest code that gives it leaves too little cancellation for the
noise, the ripple and the band range. On transistors the trim bench finds amp_ok from code 1 at tt, slow and
fast, and the lowest passing code is 1, 2 or 8 at the crossings, so the kept code is 15 everywhere. At code 1 the
swing at band 8 is about 20 % lower than at code 15 and every band runs about 11 % faster. The jitter at slow
(8.74 ps at code 15 against 9.80 ps at code 1), the ripple jitter and the crossover at slow and -40 C, and the
band search at fast all need the full cancellation (design notes, Trim kept at its lowest passing code), so the
headroom is 14.

fast_start bypasses the vref filter and the gate filter of ib_osc and ib_trim in bias. It is also meant to bypass
the filter of the gate line (fixgate) from which tune copies a fixed share of the OTA tail current, whose time
constant is far longer than a cold start. That line must follow the settled bias before the bypass opens, so that the trim and
the band counts are made on the current that the loop will run on. fast_start stays low for the rest of the calibration,
through hops and in lock, and rises again only when a recalibration reruns the start-up. With vreg_ok already high
(a recalibration, or the settling run of the loop bench) the trim still starts at edge 26, as before the hold was
added.

Band search
-----------

Bands are counted with swallow at 0, so the divider runs at N = 16 for every channel. Each count settles for
``BAND_SETTLE_CYCLES`` (8) with vctrl at vmid and then counts divider edges over ``BAND_COUNT_CYCLES`` (32). A band
exactly on channel N counts 2N, and one count is 25 MHz of LO frequency.

The channels are searched in the order 16 to 20. Each search is a bisection for the boundary between bands whose
count is at or above the target and bands below it. Its bounds start from every count already taken in this search,
so no band is counted twice and later channels mostly reuse the counts of earlier ones. The tables of the three
corners need 5 to 8 counts for all five channels at their counts at vmid (``model.sequence`` on the tables of
113c944, 8 on those of d117cf4), and a count can fall on either side of a target with the divider's phase, so the
logic bench has seen up to 10. A count takes 41 cycles, and each channel adds three single-cycle steps.

The band kept is whichever of the two bands around the target has the count nearer to it (the higher-frequency
band on a tie). When the target lies beyond band 0 or band 15, that end band is kept. The channel is marked as
failed when the kept band's count is further from the target than ``FINE_RANGE_PER_64`` / 64 (4/64, 6.25 %) of
the target. An end band short of the target by less than that is kept, and the loop locks near an end of its fine
range.

``FINE_RANGE_PER_64`` follows the committed band tables. It is the least fine range on either side of vmid (to
0.45 V and to 1.25 V) over the bands that serve 800 to 1000 MHz in the tables of every corner, less one count
(1/32, 3.1 %), in 64ths and rounded down. A count may be off by one either way, so a kept band then never needs
more than the fine range. The tables in ``tests/cases`` (tuning design bench at d117cf4, extracted core, trim 15
with the chip's start) give 9.64 % below vmid at the slow corner (125 C) as the least, so the parameter is 4.
``model.band_drift.fine_range_per_64`` works it out, and ``tests/test_band_drift.py`` fails when the parameter
differs from the tables.

Hops
----

A new channel word is taken when its synchronised value has held for ``CHANNEL_STABLE_CYCLES`` (2) samples and
differs from the last word taken from the port. A write of the channel register has the same effect and wins
over the port in the same cycle. A word outside 16 to 20 sets bad_channel and changes nothing.

When the word changes after edge C, the request is taken at edge C + 5 and lock falls there, with the lock
windows and the phase run, so lock stays low until the new channel's own windows have passed. Preset rises on
the falling edge after edge C + 7, the stored band and swallow = N - 16 follow at edge C + 8, and preset is
released on the falling edge after edge C + 12, so 12.5 cycles after the change. A request during a calibration
is kept and served when the calibration ends.

Preset release
--------------

The PFD is held cleared while preset is high, so the first edge that reaches it after the release decides the
branch in which the loop starts. If the release came just after a rising edge of clk_ref, that reference edge
would be missed, and a divider edge that lags the reference by a few degrees would reach the detector first. The
loop would then start in the 330-degree branch with the pump down for almost a whole period, and it would slip a
cycle before it pulled in.

The sequencer therefore decides preset on a rising edge as before, and a flip-flop on the falling edge of clk_ref
passes it to the port. The rise and the release both fall half a reference period from the edges that the PFD
compares. The first edge after a release then belongs to the nearest pair of compared edges, and the loop starts
in the branch of its real phase error for any error within 180 degrees. The flip-flop is set by the internal reset, so preset is high from the moment rst_n falls.

Only preset moves. The band, trim and swallow outputs, the lock windows and the lock timeout still count from the
sequencer's edge, so the lock timeout ends 299.5 cycles after the port's release. ``model/sequence.py`` gives the
rise and the release of the port as half-cycle times (``PRESET_DELAY``), and ``model.loop.TimeLoop`` releases its
detector between steps, which is the same instant.

Lock and loss of lock
---------------------

After a release the logic counts divider edges in back-to-back windows of ``LOCK_WINDOW_CYCLES`` (16). The Gray
count is sampled on the falling edge of clk_ref, half a reference period from the edges that the PFD compares, so
a locked loop counts exactly 16 in every window. lock is set when ``LOCK_WINDOWS`` (4) windows in a row were exact
and phase_ok has held for ``PHASE_OK_CYCLES`` (32) cycles. lock therefore never comes earlier than 64 cycles after
a release.

- Once locked, any window that is not exact sets lol (sticky) and clears lock.
- lol, or no lock within ``LOCK_TIMEOUT_CYCLES`` (300) of the sequencer's release edge, starts a new search of
  that channel at once.
  The trim is repeated first, because a trim made cold may not start the oscillator hot. The search is counted
  from fresh counts and only that channel's entry changes.
- A second timeout ends the retries. When the release that times out came from a search that a lock timeout
  started, and that channel has not locked since, the entry is marked failed at the timeout edge instead of being
  searched again. A lock on the channel, a search of every channel and a table shift clear the mark.
- While locked, a fall of amp_ok raises trim by one code at once, and again every ``TRIM_STEP_CYCLES`` while amp_ok
  stays low. Note that at code 15, which the trim keeps on transistors, there is no code left, so trim stays at
  15 and lock is kept.
- While locked, vctrl_high held for ``SHIFT_HOLD_CYCLES`` (64) marks the table to move every entry one code down
  (higher frequency), and vctrl_low one code up. The shift is applied at the next hop, before the new band is
  loaded, and a new search clears the mark.

Failures
--------

cal_fail is set by a vreg_ok timeout or by a trim in which no code reaches amp_ok. Both stop the sequence with
preset high until a recalibration or a reset. A channel is marked failed by its search (a count beyond
``FINE_RANGE_PER_64``) or by a second lock timeout. It sets cal_fail only while it is the channel in use. The
logic then holds preset high on it with no search, a hop to another channel clears cal_fail, and only a
recalibration searches it again. lock is never set while cal_fail is high.

Manual mode
-----------

Control bit manual takes band and trim from the MANUAL_BAND and MANUAL_TRIM registers and skips the trim and the
search. Lock detection runs as usual, but lol and the lock timeout start no search. A manual bit set during the
start-up is taken at the edge after fast_start falls, where the trim would start, and the release comes
``PRESET_CYCLES`` + 1.5 cycles later, on the falling edge after edge 32 at the earliest. Set later, it is taken at once, or at the end of a calibration that is
running. In manual mode a write of MANUAL_BAND or MANUAL_TRIM reaches the outputs at the next edge with no
preset. Clearing manual starts a calibration of all five channels.

Note that writes are ignored while the internal reset is held, which lasts two edges after rst_n rises. A
testbench that sets manual mode must write from the third edge on.

Registers
---------

====== ============= ====== ===================================================================== =========
Addr   Name          Access Bits                                                                  Reset
====== ============= ====== ===================================================================== =========
0x0    CHANNEL       R/W    [4:0] channel in use (N). A write requests a hop                      16
0x1    CONTROL       R/W    [0] manual. [1] recalibrate: write 1 to rerun the start-up, reads 0   0x00
0x2    STATUS        R/W1C  [0] lock, [1] lol (W1C), [2] cal_fail, [3] bad_channel (W1C),         0x10
                            [4] busy, [5] table shift marked, [6] manual in use
0x3    BAND          R      [3:0] band output                                                     8
0x4    TRIM          R      [3:0] trim output                                                     15
0x5    MANUAL_BAND   R/W    [3:0] band in manual mode                                             8
0x6    MANUAL_TRIM   R/W    [3:0] trim in manual mode                                             15
0x7    COUNT         R      [7:0] last band count                                                 0
0x8    TABLE16       R      [3:0] band, [6] searched, [7] failed (0xc for channel 20)             0x08
to 0xc
0xd-f  none          R      reads 0                                                               0x00
====== ============= ====== ===================================================================== =========

busy is high from reset to the end of the first band search, and during every trim and search after it.

Verification
------------

The logic bench (``tests/logic``, cocotb with Icarus) closes the loop around the model. Its plant reads band,
trim, preset, enable and swallow, and returns the flags and the clk_div edges. While preset is high the divider
runs open loop from the corner's band table in ``tests/cases``, at vmid, with trim pulling the frequency by 0.87 %
a code. amp_ok holds from code 1 at every corner, as the trim bench finds on transistors, and follows a change of
trim after 10 cycles. Every case that needs the kept code takes it from ``model.sequence.trim_code``, the rule that
the RTL implements. After each release a fresh ``model.loop.TimeLoop`` with that corner's pump current and the
project's filter gives the divider edges, phase_ok (150 ps) and vctrl. The divider edges carry 2 ps rms of
seeded jitter. Each case is one cocotb test, and every test also fails on an unknown output, on lock with
cal_fail, on lock with preset, on a change of preset while clk_ref is high, on fast_start high outside the
start-up state and on a rise of lock between the edge that takes a channel request and the release that follows
it. The bench prints those rises, summed over the cases, as ``hop_locks``. Every case that starts from reset checks the fall of fast_start against ``model/sequence.py``, that it comes before the first trim
code and that fast_start stays low from there on.

The plant steps from one falling edge of clk_ref to the next and reads the outputs just after the falling edge, so
it sees a release at the instant it is made. It looks at preset again just after the rising edge. A release
there would be run again from that instant, with the reference edge already missed, and the remaining divider
edges of the step replaced. Release times are taken from the time at which preset changed, so the bench compares
them with ``model/sequence.py`` to the half cycle.

================================= ======== =================================================================
Case                              Tables   Checked
================================= ======== =================================================================
cold_start                        3        enable, fast_start, trim, search and release cycles, bands
                                           counted and kept, table, kept trim (15) and lowest passing code,
                                           nearest band, lock
every_hop                         3        all 20 ordered hops: preset and release cycles, band, lock, no lol
fresh_table                       3        bands placed so that 20 keeps a band 6.3 % fast and 16 one 4 %
                                           slow: all 20 hops to lock within 200 cycles (4 us), no shift mark
cycle_slip                        3        lol within two windows, new trim and search of that channel only,
                                           cycles, lock again, lol sticky until cleared
pinned (1 % and 2 %)              3        lol after lock, no lock while pinned, a new search at lol and
                                           300 cycles after its release, entry failed and cal_fail 300
                                           cycles after the next release, lock on 17 once free, 18 held
                                           without a search, lock on 18 after a recalibration
slow_settling                     3        pump at a quarter of its current: cold start and three hops lock
                                           only once settled, phase within 5 degrees for 100 cycles after
bad_channel                       tt       words 21, 0, 31 on the port and 15, 22 by register change nothing
registers                         tt       reset values, read-back, read-only registers, recalibration
manual                            tt       release cycle, no trim or search, codes, lock, leaving manual mode
trim_cold_hot                     3        amp_ok low at code 15 for about 190 cycles in lock: trim stays 15,
                                           lock holds, no lol. The new trim after a slip finds the hot
                                           lowest passing code (3) and keeps 15 again
table_shift                       3        drift to vctrl_high (vctrl_low at fast), mark after 64 cycles, every
                                           entry shifted at the next hop, lock
end_band (top and bottom)         3        band 0 5 % short of 1000 MHz and band 15 5 % above 800 MHz kept
end_band_8pct (top and bottom)    3        the same 8 % out: cal_fail, never lock, entry marked failed
cal_fail_trim, cal_fail_vreg      tt       no code reaches amp_ok, or no vreg_ok: cal_fail at the predicted
                                           edge, never lock, fast_start falls with a vreg_ok timeout
cal_fail_range                    3        channels out of reach fail, cal_fail and no lock on them only
preset_release (2 and 10 degrees) 3        divider held that far behind each reference edge until the release
                                           of a cold start and three hops: the first compared pair shows the
                                           lag, one divider edge in every cycle from release to lock (no slip),
                                           lock, preset changed exactly 7 times
================================= ======== =================================================================

Every cycle number is compared with ``model/sequence.py``, given the counts that the logic took. The reset test
(``tests/logic/reset_test.sv``, plain Icarus) counts outputs that are unknown at any check from reset through 600
cycles of running and a second reset, and also checks the reset values. ``benches/modes/logic.tcl`` runs both and
prints ``failures`` (failed cases plus wrong reset values), ``unknown_outputs`` and ``hop_locks``.

A case that fails for a known reason stays in the bench as a listed miss. ``tests/logic/run_bench.py`` names each
one with its reason, prints it on every run and leaves it out of ``failures``, and it reports a listed case that
passes. There are four. ``fresh_table`` places the entry of channel 20 6.3 % fast, just beyond the 6.25 % that
``FINE_RANGE_PER_64`` of 4 keeps, so the search marks 20 failed and the hop from 16 parks with cal_fail at all three
tables. In ``end_band_8pct`` the 8 % short end band counts 37 against 40 at the top and 34 or 35 against 32 at the
bottom, with the divider's phase at the count. 37 and 35 lie beyond the limit and end in cal_fail as the case
expects, but the bottom end at tt counts 34, which the limit keeps, so that run locks on the end band.

The logic fault (``tests/faults/logic_window_edge.patch``) samples the divider count on the rising edge of clk_ref.
Applied to a copy of the RTL of fe9dbfc and run by ``tests/logic/run_bench.py --rtl``, it gave ``failures = 23``
of 53 cases, because the windows of a locked loop then count 15 or 17.

Results
-------

From ``signoff sim signoff/tokla.toml logic`` at 6844f84 (RTL in Icarus, plant on the model loop and the band
tables of 9efd9cc, which come from the tuning design bench with the extracted core at trim 15 and the chip's start,
vreg_ok after 140, 182 and 102 cycles). Of its 53 cases 50 passed and the three listed misses failed, with no
unknown output and no rise of lock before a hop's release. Lock flag times include the four windows and the
phase_ok run, so they are later than the settling that the model reports. Release times end in .5 because preset
falls on the falling edge of clk_ref. The worst phase is the largest error between the release and the lock flag
over the cold start and three hops, all with one divider edge in every cycle.

=============================================== ====== ====== ======
Figure                                          tt     slow   fast
=============================================== ====== ====== ======
fast_start falls after enable (cycles)          207    249    169
Bands counted in the cold start                 8      8      8
Release after enable (cycles)                   622.5  664.5  584.5
Lock flag after enable (cycles)                 689    745    648
Worst of 20 hops, channel change to lock flag   82     88     81
preset_release at 10 degrees, worst phase (deg) 32.0   51.8   24.6
=============================================== ====== ====== ======

The hold of fast_start adds 65 cycles to a cold start whose vreg_ok comes late, as every cold start does.
``fresh_table`` gives no hop figures, because its hop to 20 is never released (a listed miss). Up to that hop its
lowest vctrl in lock is 0.756, 0.683 and 0.815 V, against the window comparator's low threshold of 0.550, 0.523
and 0.578 V.

The preset_release case was also run against the RTL as it stood before the falling-edge flip-flop, with preset
released just after a rising edge. All six of its runs failed. preset changed while clk_ref was high, and 23 of
the 24 releases showed a cycle with no divider edge, which is the slip of the 330-degree branch. The plant before
this case started its closed loop on the falling edge after the release, so it could not show the fault.

In ``make flow`` of 75f3eba (routed layout, 4 threads, 851 CPU seconds and 435 s of wall time on a shared
machine) the route had no DRC or antenna violation. The worst slack is the removal check of the divider counter's
reset, 0.276 ns at slow and 0.139 ns at fast. Setup has 1.30 ns at slow, on the fine-range test of the band search
into table_failed, and 3.89 ns at fast. The layout holds 2877 cells (26962 um^2 of cell area) in a core of
60808 um^2.

Synthesis with ``yosys -p "read_slang rtl/pll_control.sv; synth -top pll_control"`` gives about 3100 generic cells,
404 flip-flops (one of them the preset flip-flop on the falling edge) and no latch (``make logic-synth`` fails on a
latch). Icarus and Verilator find the included step lengths only with ``-I rtl``.
