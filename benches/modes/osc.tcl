# Tuning curves of every band with the regulator, bias and LO buffer in place

source [file join [tokla::root] benches measure.tcl]

set vdd [tokla::vdd]
set vmid [expr {0.47 * $vdd}]
set delta 0.05
set trim $tokla::measure::trim
set middle_band 8

# LEVELS
# The rows read both ends of every band. The middle band keeps all five levels, so its vreg current figures
# come from the same run as in the tuning design bench, which sets osc_table to 1 before it sources this file
# and counts all five levels of every band for the plots and the band tables.
if {![info exists osc_table]} {
    set osc_table 0
}
set level_values [dict create start $vmid low 0.45 minus [expr {$vmid - $delta}] mid $vmid plus [expr {$vmid + $delta}] high 1.25]
proc band_levels {band} {
    global osc_table middle_band
    if {$osc_table || $band == $middle_band} {
        return {low minus mid plus high}
    }
    return {low high}
}

# A run starts at vmid, where the chip's start leaves the tank, and is counted from its first level on
proc run_levels {band} {
    return [linsert [band_levels $band] 0 start]
}

# Each band is one run. vctrl steps through the band's levels, and each level gets a settling time before a
# fixed count of cycles is timed. The start level holds the start-up from the kick, and a step of more
# than 0.1 V waits for the itune mirror (about 2 ns of time constant) to settle. The step across the whole
# control range gets 15 ns, which brings its frequency within 0.03 % of the value reached through vmid.
# Three cycles a count keep the bench short; the model bench measures the sensitivity to vreg.
set cycles 3
proc settle_times {band} {
    global level_values
    set times {}
    set previous ""
    foreach name [run_levels $band] {
        set level [dict get $level_values $name]
        if {$previous eq ""} {
            lappend times 16
        } elseif {abs($level - $previous) > 0.5} {
            lappend times 15
        } elseif {abs($level - $previous) > 0.1} {
            lappend times 10
        } else {
            lappend times 5
        }
        set previous $level
    }
    return $times
}

# Expected frequency at vmid, from the typical corner, and the corner's factor.
# The window is sized for the slowest and the step for the fastest case that
# the factors allow, so a band far outside them fails its measures.
set corner_factor [dict get {tt 1.0 ss 0.83 ff 1.27} [tokla::need SIGNOFF_PROCESS]]
proc expected_mhz {band} {
    global corner_factor
    return [expr {$corner_factor * 1450.0 / (1 + 0.08 * $band)}]
}

# Level k holds from its start time to the next one, with 0.5 ns ramps. The start level is not counted.
proc window_ns {band {k 1}} {
    global cycles
    if {$k == 0} {
        return 0
    }
    return [expr {($cycles + 1) * 1e3 / (0.7 * [expected_mhz $band])}]
}

proc level_start {band k} {
    set settle [settle_times $band]
    set t 0
    for {set j 0} {$j < $k} {incr j} {
        set t [expr {$t + [lindex $settle $j] + [window_ns $band $j]}]
    }
    return [format %.3f $t]
}

proc control_source {band} {
    global level_values
    set levels [lmap name [run_levels $band] {dict get $level_values $name}]
    set points [format "0 %.4f" [lindex $levels 0]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set t [level_start $band $k]
        append points [format " %.3fn %.4f %.3fn %.4f" [expr {$t - 0.5}] [lindex $levels [expr {$k - 1}]] $t [lindex $levels $k]]
    }
    return "vctrl vctrl 0 pwl($points)"
}

proc measures {band} {
    global cycles
    set settle [settle_times $band]
    set lines {}
    for {set k 0} {$k < [llength $settle] - 1} {incr k} {
        set from [expr {[level_start $band [expr {$k + 1}]] + [lindex $settle [expr {$k + 1}]]}]
        set to [expr {[level_start $band [expr {$k + 2}]] - 0.5}]
        lappend lines ".meas tran first$k when v(ap)=v(an) td=${from}n rise=1"
        lappend lines ".meas tran last$k when v(ap)=v(an) td=${from}n rise=[expr {$cycles + 1}]"
        lappend lines ".meas tran freq$k param='$cycles/(last$k-first$k)'"
        lappend lines ".meas tran top$k max par('v(ap)-v(an)') from=${from}n to=${to}n"
        lappend lines ".meas tran bottom$k min par('v(ap)-v(an)') from=${from}n to=${to}n"
        lappend lines ".meas tran ivreg$k avg i(vsense) from=${from}n to=${to}n"
        lappend lines ".meas tran vreg$k avg v(vreg) from=${from}n to=${to}n"
        lappend lines ".meas tran tailone$k min v(xosc.xcore.tail1) from=${from}n to=${to}n"
        lappend lines ".meas tran tailtwo$k min v(xosc.xcore.tail2) from=${from}n to=${to}n"
    }
    return [join $lines \n]
}

# The step is held to 50 a cycle at the fastest that the band can run. The tuning bench takes 52, because
# at 50 ngspice stopped band 0 at slow and 125 C with Timestep too small on the first vctrl breakpoint after
# vmid (schematic and extracted core alike). The two steps agree within 0.03 % where both run.
set steps_per_cycle [expr {$osc_table ? 52 : 50}]
proc band_run {band} {
    global trim steps_per_cycle
    set step [format %.3g [expr {1.0 / ($steps_per_cycle * 1.3e6 * [expected_mhz $band])}]]
    set stop [level_start $band [llength [run_levels $band]]]
    return [tokla::measure::simulate osc_band$band "
.include [tokla::root]/spice/osc.spice
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
[control_source $band]
[tokla::code band $band]
[tokla::measure::start_sources]
xbias vdd 0 enable fast_start ib_osc ib_trim ib_aux vdd vref vmid bias
xldo vdd 0 enable vref ib_aux vreg vreg_ok ldo
vsense vreg vreg_osc 0
xosc vdd vreg_osc 0 fast_start vctrl ib_osc ib_trim ib_aux band3 band2 band1 band0 trim3 trim2 trim1 trim0 ap an amp_ok osc
[tokla::lo_load]
* clock input of the prescaler
cprescaler clk_osc 0 10f
.options method=trap klu
.tran $step ${stop}n 0 $step
[measures $band]
"]
}

# RUNS
tokla::measure::start_gate
set scripts {}
for {set band 0} {$band < 16} {incr band} {
    lappend scripts [list band_run $band]
}
set runs [tokla::parallel {*}$scripts]
for {set band 0} {$band < 16} {incr band} {
    set values [lindex $runs $band]
    set k 0
    foreach name [band_levels $band] {
        set freq($band,$name) [expr {[tokla::value $values freq$k] / 1e6}]
        set swing($band,$name) [expr {500 * ([tokla::value $values top$k] - [tokla::value $values bottom$k])}]
        set current($band,$name) [tokla::value $values ivreg$k]
        set tail($band,$name) [expr {min([tokla::value $values tailone$k], [tokla::value $values tailtwo$k])}]
        incr k
    }
}

# RANGE AND OVERLAP
set ends {}
for {set band 0} {$band < 16} {incr band} {
    lappend ends [list $band $freq($band,low) $freq($band,high) $swing($band,low) $swing($band,high)]
}
set range [tokla::measure::band_range $ends]
tokla::figure fmin_mhz [dict get $range fmin]
tokla::figure fmax_mhz [dict get $range fmax]
tokla::figure overlap_pct [dict get $range overlap]
# Differential peak, half the peak-to-peak of v(ap) - v(an)
tokla::figure amp_min_mv [dict get $range amplitude]
tokla::figure ivreg_delta_ua [expr {1e6 * ($current($middle_band,high) - $current($middle_band,low))}]
tokla::figure ivreg_ma [expr {1e3 * $current($middle_band,mid)}]

# OTA TAIL HEADROOM
# Least drain voltage of either OTA tail over the cycle, at every band and level
set tail_least 1e12
foreach key [array names tail] {
    set tail_least [expr {min($tail_least, $tail($key))}]
}
tokla::figure tail_vds_min_mv [expr {1e3 * $tail_least}]

# TUNING TABLE
if {$osc_table} {
    set handle [open [file join [tokla::need SIGNOFF_DIR] tuning.csv] w]
    puts $handle "band,vctrl_v,f_mhz"
    for {set band 0} {$band < 16} {incr band} {
        foreach name [band_levels $band] {
            puts $handle [format "%d,%.4f,%.3f" $band [dict get $level_values $name] $freq($band,$name)]
        }
    }
    close $handle
    for {set band 0} {$band < 16} {incr band} {
        tokla::figure kvco_b${band}_mhz_v [expr {($freq($band,plus) - $freq($band,minus)) / (2 * $delta)}]
    }
    for {set band 0} {$band < 16} {incr band} {
        tokla::figure fvmid_b${band}_mhz $freq($band,mid)
    }
}
tokla::figure cpu_s [tokla::measure::cpu_seconds]
