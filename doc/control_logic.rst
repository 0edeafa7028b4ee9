Control logic
=============

pll_control is the SystemVerilog controller of the PLL. It is not written yet. This page holds the rules that it
must follow, so that the logic bench can be written against them.

It runs on clk_ref and keeps a small Gray-coded counter on clk_div, synchronized into the clk_ref domain. It
drives enable, fast_start, preset, band, trim and swallow, and reads amp_ok, phase_ok, vctrl_low, vctrl_high and
vreg_ok.

Cold start
----------

- enable with fast_start for 25 reference cycles, then wait for vreg_ok. A timeout of 200 cycles sets cal_fail.
- Amplitude trim at band 8, a binary search on amp_ok in four steps of 16 cycles. The lowest passing code is
  kept.
- Band table for all five channels, by binary searches that share their counts. Each band is counted at most
  once (8 cycles to settle, 32 to count, vctrl held at vmid). The band kept is the one whose count lies nearest
  the target.
- Preset release and acquisition on the start channel.

Rules
-----

- cal_fail is set by a search only when the nearest band's count differs from the target by more than the fine
  range can correct. An end band short of the target by less than that is kept, because the loop still reaches
  the channel.
- cal_fail is set by the trim only when no code reaches amp_ok.
- Lock needs four exact windows of 16 reference cycles and phase_ok held for 32 cycles. Window boundaries lie
  half a reference period away from the compared edges.
- Once locked, a window that is not exact sets lol. lol, or no lock within 300 cycles of a release, starts a new
  search of that channel at once.
- The amplitude trim is repeated before every search started by lol or a timeout, because a trim made cold may no
  longer start the oscillator hot.
- While locked, a fall of amp_ok raises trim by one code.
- While locked, vctrl_low or vctrl_high held for 64 cycles marks the table to shift every entry by one code
  toward the centre at the next hop.
- On a channel change the stored band is loaded and the filter is preset to vmid for 5 cycles, then released.

Reset values
------------

.. list-table::
   :header-rows: 1

   * - Output
     - Reset value
   * - band
     - 8
   * - trim
     - 15
   * - preset
     - high
   * - enable, fast_start, lock, lol
     - low
