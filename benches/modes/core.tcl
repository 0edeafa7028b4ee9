# The top of the control range, with the drawn core from the configuration and the rest of the oscillator
# and its regulator as schematic

source [file join [tokla::root] benches measure.tcl]

# The row is on the core alone, so the bench holds only the core and takes the other blocks from spice/
set tokla::measure::fixture [join [lmap cell {bias ldo band_bank tune trim_dac peak_detector lo_buffer} {
    format ".include %s" [file join [tokla::root] spice $cell.spice]
}] \n]

set vhigh 1.25

# BANDS
# Band 0 switches in the least capacitance, so it holds the highest frequency
set bands {0}

# RUNS
set scripts {}
foreach band $bands {
    lappend scripts [list tokla::measure::bands core_b$band [list [list $band $vhigh]]]
}
set points [lmap result [tokla::parallel {*}$scripts] {lindex $result 0}]

# FIGURES
set fmax 0.0
set amplitude 1e12
foreach point $points {
    set fmax [expr {max($fmax, [dict get $point f_hz])}]
    set amplitude [expr {min($amplitude, [dict get $point amplitude_v])}]
}
tokla::figure fmax_mhz [expr {$fmax / 1e6}]
foreach point $points {
    tokla::figure f_b[dict get $point band]_mhz [expr {[dict get $point f_hz] / 1e6}]
}
# Differential peak, half the peak-to-peak of v(ap) - v(an)
tokla::figure amp_min_mv [expr {1e3 * $amplitude}]
tokla::figure ivreg_b0_ma [expr {1e3 * [dict get [lindex $points 0] ivreg_a]}]
tokla::figure cpu_s [tokla::measure::cpu_seconds]
