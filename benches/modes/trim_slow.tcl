# The trim bench with a 100 MHz reference, which doubles every step of the logic in time
set clock_hz 100e6
source [file join [tokla::root] benches modes trim.tcl]
