# Every band at all five control levels, for the tuning plots and the band tables

set osc_table 1
source [file join [tokla::root] benches modes osc.tcl]
