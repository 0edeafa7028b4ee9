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
