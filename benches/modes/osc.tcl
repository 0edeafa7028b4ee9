# Tuning curves of every band with the regulator, bias and LO buffer in place

set vdd [tokla::vdd]
set vmid [expr {0.47 * $vdd}]
set vlow 0.45
set vhigh 1.25
set delta 0.05
set trim 15
set middle_band 8

# Each band is one run. vctrl steps through these levels, and each level gets a
# settling time before a fixed count of cycles is timed. The first level also
# holds the start-up from the kick, and the levels after the long steps wait for
# the itune mirror (about 2 ns of time constant) to settle.
set levels [list $vlow [expr {$vmid - $delta}] $vmid [expr {$vmid + $delta}] $vhigh]
set settle_ns {16 10 5 5 10}
set cycles 4

# Expected frequency at vmid, from the typical corner, and the corner's factor.
# The window is sized for the slowest and the step for the fastest case that
# the factors allow, so a band far outside them fails its measures.
set corner_factor [dict get {tt 1.0 ss 0.83 ff 1.27} [tokla::need SIGNOFF_PROCESS]]
proc expected_mhz {band} {
    global corner_factor
    return [expr {$corner_factor * 1450.0 / (1 + 0.08 * $band)}]
}

# Level k holds from its start time to the next one, with 0.5 ns ramps
proc window_ns {band} {
    global cycles
    return [expr {($cycles + 1) * 1e3 / (0.7 * [expected_mhz $band])}]
}

proc level_start {band k} {
    global settle_ns
    set t 0
    for {set j 0} {$j < $k} {incr j} {
        set t [expr {$t + [lindex $settle_ns $j] + [window_ns $band]}]
    }
    return [format %.3f $t]
}

proc control_source {band} {
    global levels
    set points [format "0 %.4f" [lindex $levels 0]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set t [level_start $band $k]
        append points [format " %.3fn %.4f %.3fn %.4f" [expr {$t - 0.5}] [lindex $levels [expr {$k - 1}]] $t [lindex $levels $k]]
    }
    return "vctrl vctrl 0 pwl($points)"
}

proc measures {band} {
    global levels settle_ns cycles
    set lines {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        set from [expr {[level_start $band $k] + [lindex $settle_ns $k]}]
        set to [expr {[level_start $band [expr {$k + 1}]] - 0.5}]
        lappend lines ".meas tran first$k when v(ap)=v(an) td=${from}n rise=1"
        lappend lines ".meas tran last$k when v(ap)=v(an) td=${from}n rise=[expr {$cycles + 1}]"
        lappend lines ".meas tran freq$k param='$cycles/(last$k-first$k)'"
        lappend lines ".meas tran top$k max par('v(ap)-v(an)') from=${from}n to=${to}n"
        lappend lines ".meas tran bottom$k min par('v(ap)-v(an)') from=${from}n to=${to}n"
        lappend lines ".meas tran ivreg$k avg i(vsense) from=${from}n to=${to}n"
    }
    return [join $lines \n]
}

# The step is held to 50 a cycle at the fastest that the band can run.
proc band_run {band} {
    global trim levels
    set step [format %.3g [expr {1.0 / (50 * 1.3e6 * [expected_mhz $band])}]]
    set stop [level_start $band [llength $levels]]
    return [tokla::simulate osc_band$band "
.include [tokla::root]/spice/osc.spice
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vfast fast_start 0 0
[control_source $band]
[tokla::code band $band]
[tokla::code trim $trim]
xbias vdd 0 enable fast_start ib_osc ib_trim ib_aux vdd vref vmid bias
xldo vdd 0 enable vref ib_aux vreg vreg_ok ldo
vsense vreg vreg_osc 0
xosc vdd vreg_osc 0 fast_start vctrl ib_osc ib_trim ib_aux band3 band2 band1 band0 trim3 trim2 trim1 trim0 ap an amp_ok osc
[tokla::lo_load]
* clock input of the prescaler
cprescaler clk_osc 0 10f
.ic v(ap)=1.0 v(an)=0.8
.options method=trap klu
.tran $step ${stop}n 0 $step
[measures $band]
"]
}

# RUNS
set last_level [expr {[llength $levels] - 1}]
set scripts {}
for {set band 0} {$band < 16} {incr band} {
    lappend scripts [list band_run $band]
}
set runs [tokla::parallel {*}$scripts]
for {set band 0} {$band < 16} {incr band} {
    set values [lindex $runs $band]
    for {set k 0} {$k <= $last_level} {incr k} {
        set freq($band,$k) [expr {[tokla::value $values freq$k] / 1e6}]
        set swing($band,$k) [expr {500 * ([tokla::value $values top$k] - [tokla::value $values bottom$k])}]
        set current($band,$k) [tokla::value $values ivreg$k]
    }
}

# TUNING TABLE FOR THE PLOTS
set handle [open [file join [tokla::need SIGNOFF_DIR] tuning.csv] w]
puts $handle "band,vctrl_v,f_mhz"
for {set band 0} {$band < 16} {incr band} {
    for {set k 0} {$k <= $last_level} {incr k} {
        puts $handle [format "%d,%.4f,%.3f" $band [lindex $levels $k] $freq($band,$k)]
    }
}
close $handle

# RANGE AND OVERLAP
# A higher code adds capacitance, so band i + 1 lies below band i.
set fmin 1e12
set fmax 0
set overlap 1e12
set amplitude 1e12
for {set band 0} {$band < 16} {incr band} {
    set fmin [expr {min($fmin, $freq($band,0))}]
    set fmax [expr {max($fmax, $freq($band,$last_level))}]
    set amplitude [expr {min($amplitude, $swing($band,0), $swing($band,$last_level))}]
    if {$band < 15} {
        set next [expr {$band + 1}]
        set shared [expr {$freq($next,$last_level) - $freq($band,0)}]
        set span [expr {max($freq($band,$last_level) - $freq($band,0), $freq($next,$last_level) - $freq($next,0))}]
        set overlap [expr {min($overlap, 100.0 * $shared / $span)}]
    }
}

tokla::figure fmin_mhz $fmin
tokla::figure fmax_mhz $fmax
tokla::figure overlap_pct $overlap
# Differential peak, half the peak-to-peak of v(ap) - v(an)
tokla::figure amp_min_mv $amplitude
for {set band 0} {$band < 16} {incr band} {
    tokla::figure kvco_b${band}_mhz_v [expr {($freq($band,3) - $freq($band,1)) / (2 * $delta)}]
}
for {set band 0} {$band < 16} {incr band} {
    tokla::figure fvmid_b${band}_mhz $freq($band,2)
}
tokla::figure ivreg_delta_ua [expr {1e6 * ($current($middle_band,$last_level) - $current($middle_band,0))}]
tokla::figure ivreg_ma [expr {1e3 * $current($middle_band,2)}]
