# The loop bench with a transistor run of 40 cycles after the phase step, long enough to hold its undershoot
set transistor_cycles 45
set late_cycles 7
source [file join [tokla::root] benches modes loop.tcl]
