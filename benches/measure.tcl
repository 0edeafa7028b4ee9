namespace eval tokla::measure {
    variable cpu 0.0
    variable fixture ""
    variable gates [dict create]
    variable gate_runs [dict create]
    variable gates_done 0
}

# The trim code that the logic keeps on the transistors, from the rule of model/sequence.py, with the band and
# the reset code at which the logic starts the oscillator
proc tokla::measure::trim_rule {} {
    set values [tokla::python {} -m model.sequence kept-trim \
        --params [file join [tokla::root] rtl pll_control_params.svh]]
    set codes {}
    foreach name {kept_trim trim_band trim_reset} {
        set code [tokla::value $values $name]
        if {$code != int($code) || $code < 0 || $code > 15} {
            tokla::fail "$name = $code is not a 4-bit code"
        }
        lappend codes [expr {int($code)}]
    }
    if {[lindex $codes 0] < 1} {
        tokla::fail "the kept trim code [lindex $codes 0] is code 0, which the search never keeps"
    }
    return $codes
}

lassign [tokla::measure::trim_rule] tokla::measure::trim tokla::measure::trim_band tokla::measure::trim_reset

# tokla::simulate, adding the deck's analysis time to the bench's total
proc tokla::measure::simulate {name body {mayfail {}}} {
    variable cpu
    set values [tokla::simulate $name $body $mayfail]
    set cpu [expr {$cpu + [tokla::cpu_seconds $name]}]
    return $values
}

proc tokla::measure::cpu_seconds {} {
    variable cpu
    return $cpu
}

proc tokla::measure::vmid {} {
    return [expr {0.47 * [tokla::vdd]}]
}

# Expected band frequency at vmid, from the typical corner, and the process factor
proc tokla::measure::expected_hz {band} {
    set factor [dict get {tt 1.0 ss 0.83 ff 1.27} [tokla::need SIGNOFF_PROCESS]]
    return [expr {$factor * 1400e6 / (1 + 0.113 * $band)}]
}

# A header that does not switch the kit's mismatch off counts as a mismatch sample
proc tokla::measure::mismatch_run {} {
    set handle [open [tokla::need SIGNOFF_HEADER] r]
    set header [read $handle]
    close $handle
    return [expr {![regexp {(?i)\mMC_MM_SWITCH\s*=\s*0(?![.\w])} $header]}]
}

# A .temp line after the header moves the whole deck to another temperature
proc tokla::measure::temperature_line {temperature} {
    if {$temperature eq ""} {
        return ""
    }
    return ".temp $temperature"
}

# OSCILLATOR WITH ITS REGULATOR

# Bias, regulator and oscillator with the LO buffer, the prescaler's input and the wire loads of the PLL
# parent. vsense carries the oscillator's current from vreg. The caller drives vdd, vctrl and the band bits.
proc tokla::measure::oscillator {{temperature {}}} {
    variable fixture
    return "$fixture
.include [tokla::root]/spice/osc.spice
venable enable 0 {vdd}
[tokla::measure::start_sources $temperature]
[tokla::measure::oscillator_blocks]"
}

# The blocks and loads of the oscillator decks. bank names the nodes that set the band bank.
proc tokla::measure::oscillator_blocks {{bank band}} {
    return "xbias vdd 0 enable fast_start ib_osc ib_trim ib_aux vdd vref vmid bias
xldo vdd 0 enable vref ib_aux vreg vreg_ok ldo
vsense vreg vreg_osc 0
xosc vdd vreg_osc 0 fast_start vctrl ib_osc ib_trim ib_aux ${bank}3 ${bank}2 ${bank}1 ${bank}0 trim3 trim2 trim1 trim0 ap an amp_ok osc
[tokla::lo_load]
* prescaler input and its routing
cprescaler clk_osc 0 10f
cw_clk_osc clk_osc 0 10f
cw_vreg vreg 0 8p
cw_ldo_gate xldo.g 0 200f
cw_ldo_n1 xldo.n1 0 20f
cw_vref vref 0 20f
cw_vmid vmid 0 20f
cw_ib_osc ib_osc 0 20f
cw_ib_trim ib_trim 0 20f
cw_ib_aux ib_aux 0 40f
"
}

# CHIP START
# The logic holds fast_start, which bypasses the 8 MOhm filter of the tails' fixed gate line (fixgate), while the
# tank runs at band TRIM_BAND, trim TRIM_RESET and vmid, so fixgate settles on its diode (ifix). Once released,
# fixgate keeps its charge, and its voltage follows the tails' state through their gate capacitance: every band,
# vctrl and trim code that the chip visits moves it. A deck started from its operating point with the tank
# balanced has another tail state, and the tank's onset alone moves fixgate by 1.5 to 2.5 mV, about 3 to 5 % of
# frequency. The start run therefore measures that onset at the chip's own start point. Every deck then holds
# fixgate at the diode's voltage less that onset through its operating point (.ic), so that its charge is the
# chip's, and starts the tank from a kick with its two nodes released from the common mode. The bypass's own release charge moved fixgate
# by under 0.05 mV in scratch runs at fast and is left out, because an operating point with fast_start high did
# not converge for every band. A deck that starts at another vctrl than vmid moves there from vmid, as the chip
# does, because the operating point of another vctrl gives fixgate another charge.

# The start run at band TRIM_BAND, trim TRIM_RESET and vmid, with fast_start low and the tank kicked from its
# operating point. Returns the fixgate voltage for the decks' operating point. At fast the onset read from 15 to
# 30 ns came within 0.01 mV of the one read from 20 to 40 ns.
proc tokla::measure::start_run {temperature} {
    variable trim_band
    variable trim_reset
    variable fixture
    set band $trim_band
    set expected [tokla::measure::expected_hz $band]
    set step [format %.3g [expr {1.0 / (50 * 1.3 * $expected)}]]
    set values [tokla::measure::simulate start_gate[string map {- m . p} $temperature] "
[tokla::measure::temperature_line $temperature]
vsupply vdd 0 {vdd}
vctrl vctrl 0 [tokla::measure::vmid]
[tokla::code band $band]
$fixture
.include [tokla::root]/spice/osc.spice
venable enable 0 {vdd}
vfast fast_start 0 0
[tokla::code trim $trim_reset]
[tokla::measure::kick ap an]
[tokla::measure::oscillator_blocks]
.options method=trap klu
.control
tran $step 30n 0 $step
rusage time
quit
.endc
.meas tran gate_start find v(xosc.fixgate) at=10p
.meas tran gate_running avg v(xosc.fixgate) from=15n to=30n
.meas tran diode_running avg v(xosc.ifix) from=15n to=30n
.meas tran top max par('v(ap)-v(an)') from=15n to=30n
.meas tran bottom min par('v(ap)-v(an)') from=15n to=30n
"]
    set swing [expr {([tokla::value $values top] - [tokla::value $values bottom]) / 2}]
    if {$swing < 0.1} {
        tokla::fail "start run: the tank did not start from its kick (differential peak [format %.3f $swing] V)"
    }
    return [tokla::measure::start_gate_value [tokla::value $values diode_running] \
        [tokla::value $values gate_start] [tokla::value $values gate_running]]
}

# fixgate for the decks' operating point: the diode's voltage with the tank running, less the onset's move of a
# held fixgate. The onset raises fixgate, and a diode outside 0.3 to 1.2 V means a start run gone wrong.
proc tokla::measure::start_gate_value {diode gate_start gate_running} {
    foreach value [list $diode $gate_start $gate_running] {
        if {![tokla::measure::is_number $value]} {
            tokla::fail "start gate: $value is not a number"
        }
    }
    set onset [expr {$gate_running - $gate_start}]
    if {$diode < 0.3 || $diode > 1.2 || $onset < 0 || $onset > 0.02} {
        tokla::fail "start gate: diode [format %.4f $diode] V and onset [format %.4f $onset] V are not a running tank's"
    }
    return [expr {$diode - $onset}]
}

# The start run's gate at a temperature, run once a bench and shared by its decks. A script that asks while the
# run is going waits for it.
proc tokla::measure::start_gate {{temperature {}}} {
    variable gates
    variable gate_runs
    if {[dict exists $gates $temperature]} {
        return [dict get $gates $temperature]
    }
    if {![dict exists $gate_runs $temperature]} {
        dict set gate_runs $temperature 1
        if {[info coroutine] eq ""} {
            tokla::measure::record_gate $temperature [tokla::measure::start_run $temperature]
        } else {
            tokla::start "tokla::measure::record_gate [list $temperature] \[tokla::measure::start_run [list $temperature]\]" 1
        }
    }
    while {![dict exists $gates $temperature]} {
        if {[info coroutine] eq ""} {
            vwait ::tokla::measure::gates_done
        } else {
            after 200 [info coroutine]
            yield
        }
    }
    return [dict get $gates $temperature]
}

proc tokla::measure::record_gate {temperature value} {
    variable gates
    variable gates_done
    dict set gates $temperature $value
    incr gates_done
    return $value
}

# A current kick into the tank from its balanced operating point. The cross-coupled pairs also give the tank two
# latched operating points, and the solver found one at ff with high passives (ap 0.75 V below an, 60 ns to
# escape) and, with a node set in place of the hold, at fast. Both tank nodes are therefore held together at the
# common mode that the tank's loop sets (0.65 of vreg) for the operating point alone. The start run holds them the
# same way, so the onset that it measures includes their release.
proc tokla::measure::kick {plus minus} {
    set common [format %.3f [expr {0.65 * 0.8 * [tokla::vdd]}]]
    return "ikick 0 $plus pulse(0 200u 0.2n 0.1n 0.1n 0.3n 1)\n.ic v($plus)=$common v($minus)=$common"
}

# fast_start, the trim bits and the start: the trim leaves TRIM_RESET for the kept code 1 ns in, as the chip's
# search leaves it once fast_start has fallen. prefix is the oscillator's instance path.
proc tokla::measure::start_sources {{temperature {}} {prefix xosc} {plus ap} {minus an}} {
    variable trim
    variable trim_reset
    set gate [tokla::measure::start_gate $temperature]
    set lines [list "vfast fast_start 0 0"]
    if {$trim == $trim_reset} {
        lappend lines [tokla::code trim $trim]
    } else {
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set from [expr {($trim_reset >> $bit) & 1 ? "{vdd}" : "0"}]
            set to [expr {($trim >> $bit) & 1 ? "{vdd}" : "0"}]
            lappend lines "vtrim$bit trim$bit 0 pwl(0 $from 1n $from 1.1n $to)"
        }
    }
    lappend lines [tokla::measure::kick $plus $minus] [format ".ic v(%s.fixgate)=%.6f" $prefix $gate]
    return [join $lines \n]
}

# Settling before each count. The first point holds the start-up from the kick, and a band change or a
# long vctrl step waits for the itune mirror (2 to 3.5 ns of time constant) and the amplitude.
proc tokla::measure::settle_ns {previous point} {
    if {$previous eq ""} {
        return 16.0
    }
    lassign $previous band_before vctrl_before
    lassign $point band vctrl
    if {$band != $band_before || abs($vctrl - $vctrl_before) > 0.1} {
        return 10.0
    }
    return 5.0
}

# Frequency, current from vreg, vreg, tank common mode and differential amplitude at a list of {band vctrl} points, all in
# one transient. The count window is sized for the slowest frequency that the corner allows (slowest, as a
# share of the expected one) and the step for the fastest. Returns one dict a point. A band change inside
# one run needs far longer settling than a vctrl step, so a band is best counted in a run of its own.
# measured: band to a frequency already counted at vmid, which sizes the band's windows where it runs below the
# process estimate, as it does with high capacitors under fast transistors. A point may give its own share in
# place of slowest as a third element.
proc tokla::measure::bands {name points {temperature {}} {cycles 4} {slowest 0.7} {measured {}}} {
    if {[llength $points] == 0} {
        tokla::fail "$name: no band points to measure"
    }
    set vdd [tokla::vdd]
    set times {}
    set time 0.0
    set previous ""
    set fastest 0.0

    # The tank starts at vmid, where the chip's start leaves it, and is then moved to a first point more than
    # 20 mV away, which moves fixgate by about 0.05 mV
    set vmid [tokla::measure::vmid]
    set steps $points
    set onset 0
    if {abs([lindex $points 0 1] - $vmid) > 0.02} {
        set steps [linsert $points 0 [list [lindex $points 0 0] $vmid]]
        set onset 1
        lappend times {0.0 16.0 16.0}
        set time 16.0
        set previous [lindex $steps 0]
    }
    foreach point $points {
        lassign $point band vctrl share
        if {$share eq ""} {
            set share $slowest
        }
        if {$band < 0 || $band > 15 || $vctrl < 0 || $vctrl > $vdd} {
            tokla::fail "$name: point $point is outside the bands or the supply"
        }
        if {![tokla::measure::is_number $share] || $share <= 0} {
            tokla::fail "$name: point $point has no share of the expected frequency"
        }
        set expected [tokla::measure::expected_hz $band]
        if {[dict exists $measured $band]} {
            set expected [expr {min($expected, [dict get $measured $band])}]
        }
        set fastest [expr {max($fastest, $expected)}]
        set settle [tokla::measure::settle_ns $previous $point]
        set window [expr {($cycles + 1) * 1e9 / ($share * $expected)}]
        lappend times [list $time [expr {$time + $settle}] [expr {$time + $settle + $window}]]
        set time [expr {$time + $settle + $window}]
        set previous $point
    }

    # Sources
    set vctrl_points [format "0 %.4f" [lindex $steps 0 1]]
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set band_points($bit) [format "0 %s" [expr {([lindex $steps 0 0] >> $bit) & 1 ? $vdd : 0}]]
    }
    for {set k 1} {$k < [llength $steps]} {incr k} {
        set start [lindex $times $k 0]
        set before [expr {$start - 0.5}]
        lassign [lindex $steps [expr {$k - 1}]] band_before vctrl_before
        lassign [lindex $steps $k] band vctrl
        append vctrl_points [format " %.3fn %.4f %.3fn %.4f" $before $vctrl_before $start $vctrl]
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set old [expr {($band_before >> $bit) & 1 ? $vdd : 0}]
            set new [expr {($band >> $bit) & 1 ? $vdd : 0}]
            append band_points($bit) [format " %.3fn %s %.3fn %s" $before $old $start $new]
        }
    }
    set sources "vsupply vdd 0 {vdd}\nvctrl vctrl 0 pwl($vctrl_points)\n"
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        append sources "vband$bit band$bit 0 pwl($band_points($bit))\n"
    }

    # Measures
    set measures {}
    for {set k 0} {$k < [llength $points]} {incr k} {
        lassign [lindex $times [expr {$k + $onset}]] start from to
        set from [format %.3f $from]
        set to [format %.3f $to]
        append measures ".meas tran first$k when v(ap)=v(an) td=${from}n rise=1\n"
        append measures ".meas tran last$k when v(ap)=v(an) td=${from}n rise=[expr {$cycles + 1}]\n"
        append measures ".meas tran freq$k param='$cycles/(last$k-first$k)'\n"
        append measures ".meas tran top$k max par('v(ap)-v(an)') from=${from}n to=${to}n\n"
        append measures ".meas tran bottom$k min par('v(ap)-v(an)') from=${from}n to=${to}n\n"
        append measures ".meas tran ivreg$k avg i(vsense) from=${from}n to=${to}n\n"
        append measures ".meas tran vreg$k avg v(vreg) from=${from}n to=${to}n\n"
        append measures ".meas tran common$k avg par('(v(ap)+v(an))/2') from=${from}n to=${to}n\n"
        append measures ".meas tran gate$k avg par('v(xosc.fixgate)-v(xosc.ifix)') from=${from}n to=${to}n\n"
    }
    append measures ".meas tran vreg_start find v(vreg) at=20p\n"

    set step [format %.3g [expr {1.0 / (50 * 1.3 * $fastest)}]]
    set values [tokla::measure::simulate $name "
[tokla::measure::temperature_line $temperature]
$sources
[tokla::measure::oscillator $temperature]
.options method=trap klu
.control
tran $step [format %.3f $time]n 0 $step
rusage time
quit
.endc
$measures"]

    set result {}
    for {set k 0} {$k < [llength $points]} {incr k} {
        lappend result [dict create \
            band [lindex $points $k 0] vctrl [lindex $points $k 1] \
            f_hz [tokla::value $values freq$k] \
            ivreg_a [tokla::value $values ivreg$k] \
            vreg_v [tokla::value $values vreg$k] \
            common_v [tokla::value $values common$k] \
            fixgate_offset_v [tokla::value $values gate$k] \
            vreg_start_v [tokla::value $values vreg_start] \
            amplitude_v [expr {0.5 * ([tokla::value $values top$k] - [tokla::value $values bottom$k])}]]
    }
    return $result
}

# Range and overlap of the bands from both ends of each, given as {band f_low f_high amplitude_low
# amplitude_high} in any order, with the bands numbered from 0 without a gap. A higher code adds
# capacitance, so band i + 1 lies below band i. Returns fmin, fmax, overlap (the least share of the wider
# span of two adjacent bands that both reach, in %) and amplitude (the least at either end), in the units given.
proc tokla::measure::band_range {ends} {
    foreach end $ends {
        if {[llength $end] != 5} {
            tokla::fail "band ends: $end is not a band with two frequencies and two amplitudes"
        }
        foreach value $end {
            if {![string is double -strict $value]} {
                tokla::fail "band ends: $end holds $value, not a number"
            }
        }
        set band [lindex $end 0]
        if {[info exists low($band)]} {
            tokla::fail "band ends: band $band is given twice"
        }
        lassign $end - low($band) high($band) amplitude_low amplitude_high
        set least($band) [expr {min($amplitude_low, $amplitude_high)}]
    }
    set count [llength $ends]
    if {$count < 2} {
        tokla::fail "band ends: $count bands, two or more needed"
    }
    for {set band 0} {$band < $count} {incr band} {
        if {![info exists low($band)]} {
            tokla::fail "band ends: band $band is missing"
        }
    }

    set fmin $low(0)
    set fmax $high(0)
    set amplitude $least(0)
    set overlap ""
    for {set band 0} {$band < $count} {incr band} {
        set fmin [expr {min($fmin, $low($band))}]
        set fmax [expr {max($fmax, $high($band))}]
        set amplitude [expr {min($amplitude, $least($band))}]
        if {$band + 1 < $count} {
            set next [expr {$band + 1}]
            set shared [expr {$high($next) - $low($band)}]
            set span [expr {max($high($band) - $low($band), $high($next) - $low($next))}]
            if {$span <= 0} {
                tokla::fail "band ends: bands $band and $next do not tune upward"
            }
            set share [expr {100.0 * $shared / $span}]
            if {$overlap eq "" || $share < $overlap} {
                set overlap $share
            }
        }
    }
    return [dict create fmin $fmin fmax $fmax overlap $overlap amplitude $amplitude]
}

# Oscillator frequency against vreg, with vreg from a source in place of the regulator. Returns Hz/V.
proc tokla::measure::vreg_sensitivity {name band vreg_nominal {delta 0.05}} {
    set vmid [tokla::measure::vmid]
    set expected [tokla::measure::expected_hz $band]
    set step [format %.3g [expr {1.0 / (50 * 1.3 * $expected)}]]
    set window [expr {5 * 1e9 / (0.7 * $expected)}]
    set low [expr {$vreg_nominal - $delta}]
    set high [expr {$vreg_nominal + $delta}]
    set second [expr {16 + $window}]
    set values [tokla::measure::simulate $name "
.include [tokla::root]/spice/osc.spice
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vctrl vctrl 0 $vmid
[tokla::code band $band]
[tokla::measure::start_sources]
xbias vdd 0 enable fast_start ib_osc ib_trim ib_aux vdd vref vmid bias
vreg vreg 0 pwl(0 $low ${second}n $low [expr {$second + 0.5}]n $high)
xosc vdd vreg 0 fast_start vctrl ib_osc ib_trim ib_aux band3 band2 band1 band0 trim3 trim2 trim1 trim0 ap an amp_ok osc
[tokla::lo_load]
cprescaler clk_osc 0 10f
cw_clk_osc clk_osc 0 10f
.options method=trap klu
.control
tran $step [format %.3f [expr {$second + 10 + $window}]]n 0 $step
rusage time
quit
.endc
.meas tran first_low when v(ap)=v(an) td=16n rise=1
.meas tran last_low when v(ap)=v(an) td=16n rise=5
.meas tran first_high when v(ap)=v(an) td=[format %.3f [expr {$second + 10}]]n rise=1
.meas tran last_high when v(ap)=v(an) td=[format %.3f [expr {$second + 10}]]n rise=5
.meas tran f_low param='4/(last_low-first_low)'
.meas tran f_high param='4/(last_high-first_high)'
"]
    return [expr {([tokla::value $values f_high] - [tokla::value $values f_low]) / (2 * $delta)}]
}

# Lag of the tune path taken as one pole: the itune node against vctrl at a given frequency, with the
# oscillator held at its operating point
proc tokla::measure::tune_pole {name band {frequency 20e6}} {
    set vmid [tokla::measure::vmid]
    set values [tokla::measure::simulate $name "
vsupply vdd 0 {vdd}
vctrl vctrl 0 dc $vmid ac 1
[tokla::code band $band]
[tokla::measure::oscillator]
.control
ac dec 10 [expr {$frequency / 100}] $frequency
let phase = cph(v(xosc.itune))
meas ac phase_low find phase at=[expr {$frequency / 100}]
meas ac phase_high find phase at=$frequency
rusage time
quit
.endc
"]
    set lag [expr {[tokla::value $values phase_low] - [tokla::value $values phase_high]}]
    if {$lag <= 0 || $lag >= 1.5} {
        tokla::fail "$name: tune path lag of $lag rad at [expr {$frequency / 1e6}] MHz is not one pole"
    }
    return [expr {tan($lag) / (2 * acos(-1) * $frequency)}]
}

# CHARGE PUMP

# Up and down currents over the control range from one sweep. xsource has only up on and xsink only dn
# on, each with its own bias block. Returns dicts of lists: vctrl, up_a, dn_a.
proc tokla::measure::pump {name {low 0.45} {high 1.25} {step 0.05}} {
    set file [file join [tokla::need SIGNOFF_DIR] $name.data]
    file delete $file
    tokla::measure::simulate $name "
vdd vdd 0 {vdd}
venable enable 0 {vdd}
xbias_source vdd 0 enable 0 ib_osc_source ib_trim_source ib_aux_source icp_source vref_source vmid_source bias
xbias_sink vdd 0 enable 0 ib_osc_sink ib_trim_sink ib_aux_sink icp_sink vref_sink vmid_sink bias
vib_osc_source ib_osc_source 0 0.9
vib_trim_source ib_trim_source 0 0.9
vib_osc_sink ib_osc_sink 0 0.9
vib_trim_sink ib_trim_sink 0 0.9
xsource vdd 0 icp_source vdd 0 0 vdd 0 out_source charge_pump
xsink vdd 0 icp_sink 0 vdd vdd 0 0 out_sink charge_pump
cw_icp_source icp_source 0 20f
cw_icp_sink icp_sink 0 20f
vcontrol control 0 0.8
vsource control out_source 0
vsink out_sink control 0
.control
dc vcontrol $low $high $step
let up = -i(vsource)
let down = -i(vsink)
wrdata $file up down
rusage time
quit
.endc
"
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set vctrl {}
    set up {}
    set down {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 4} {
            tokla::fail "$name: unreadable line in $file: $line"
        }
        lassign $line level current_up - current_down
        lappend vctrl $level
        lappend up $current_up
        lappend down $current_down
    }
    set expected [expr {int(round(($high - $low) / $step)) + 1}]
    if {[llength $vctrl] != $expected} {
        tokla::fail "$name: [llength $vctrl] sweep points, expected $expected"
    }
    return [dict create vctrl $vctrl up_a $up dn_a $down]
}

# LOOP FILTER

# Impedance at vctrl with the pump (off) and the window comparator in place, and the PLL's wire loads.
# Writes frequency, real and imaginary impedance to a file and returns its path.
proc tokla::measure::filter {name {from 10e3} {to 300e6}} {
    set file [file join [tokla::need SIGNOFF_DIR] $name.data]
    file delete $file
    set vmid [tokla::measure::vmid]
    tokla::measure::simulate $name "
vdd vdd 0 {vdd}
venable enable 0 {vdd}
vpreset preset 0 0
vmid_source vmid 0 $vmid
vib_osc ib_osc 0 0.9
vib_trim ib_trim 0 0.9
xbias vdd 0 enable 0 ib_osc ib_trim ib_aux icp vref vmid_bias bias
xpump vdd 0 icp 0 vdd 0 vdd preset vctrl charge_pump
xfilter vdd 0 vctrl vmid preset loop_filter
xwindow vdd 0 vctrl ib_aux vctrl_low vctrl_high window_comparator
* The operating point comes from vmid through an inductor, which is open across the fitted band. A
* resistor would let the off pump's leakage pull vctrl away at 125 C.
lhold vmid vctrl 1e4
iprobe 0 vctrl dc 0 ac 1
cw_vctrl vctrl 0 30f
cw_filter_c1 xfilter.c1 0 0.5p
cw_pump_dummy xpump.vdum 0 45f
cw_pump_replica xpump.rep 0 0.1p
cw_icp icp 0 20f
cw_ib_aux ib_aux 0 40f
.control
ac dec 20 $from $to
let z_real = real(v(vctrl))
let z_imag = imag(v(vctrl))
wrdata $file z_real z_imag
rusage time
quit
.endc
"
    if {![file exists $file] || [file size $file] == 0} {
        tokla::fail "$name: no impedance data in $file"
    }
    return $file
}

# DETECTOR

# Two reference buffers from one 50 Ohm source feed both detector inputs, so up and dn rise together and
# the narrower pulse is the reset width. The delay runs from clk_div to up at half supply.
proc tokla::measure::detector {name {step 5e-12}} {
    set half [expr {[tokla::vdd] / 2}]
    set values [tokla::measure::simulate $name "
vdd vdd 0 {vdd}
venable enable 0 {vdd}
xbias vdd 0 enable 0 ib_osc ib_trim ib_aux icp vref vmid bias
vib_osc ib_osc 0 0.9
vib_trim ib_trim 0 0.9
vreference source 0 pulse(0 {vdd} 2n 200p 200p 9.8n 20n)
rsource source ref 25
xref_a vdd 0 ref clk_ref ref_buffer
xref_b vdd 0 ref clk_div ref_buffer
xpfd vdd 0 clk_ref clk_div 0 up upb dn dnb phase_ok pfd
xpump vdd 0 icp up upb dn dnb 0 vctrl charge_pump
vctrl vctrl 0 {0.47*vdd}
cw_clk_ref clk_ref 0 15f
cw_clk_div clk_div 0 20f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_icp icp 0 20f
.options method=trap klu
.control
tran $step 26n 0 $step
meas tran width_up trig v(up) val=$half rise=2 targ v(up) val=$half fall=2
meas tran width_dn trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2
meas tran div_edge when v(clk_div)=$half rise=2
meas tran up_edge when v(up)=$half rise=2
rusage time
quit
.endc
"]
    return [dict create \
        reset_s [expr {min([tokla::value $values width_up], [tokla::value $values width_dn])}] \
        delay_s [expr {[tokla::value $values up_edge] - [tokla::value $values div_edge]}]]
}

# DIVIDER

# Crossings of one vector of a wrdata file (time and value pairs, column counted from 0), rising unless
# falling is set
proc tokla::measure::crossings {file column threshold {falling 0}} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set edges {}
    set previous ""
    foreach line [split [string trim $text] \n] {
        set time [lindex $line 0]
        set value [lindex $line [expr {2 * $column + 1}]]
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            tokla::fail "unreadable line in $file: $line"
        }
        set value [expr {$falling ? $threshold - $value : $value - $threshold}]
        if {$previous ne ""} {
            lassign $previous time_before value_before
            if {$value_before < 0 && $value >= 0} {
                lappend edges [expr {$time_before - $value_before * ($time - $time_before) / ($value - $value_before)}]
            }
        }
        set previous [list $time $value]
    }
    return $edges
}

proc tokla::measure::last_before {edges time} {
    set found ""
    foreach edge $edges {
        if {$edge < $time && ($found eq "" || $edge > $found)} {
            set found $edge
        }
    }
    if {$found eq ""} {
        tokla::fail "no edge before [expr {$time * 1e9}] ns"
    }
    return $found
}

# Delay from the tank's differential crossing to clk_div through the LO buffer and the divider, with a
# 50 Ohm differential sine in place of the tank. A clk_div edge follows a clk_pre edge, which follows a
# clk_osc edge, each within its own input period, so the stages are traced back one at a time. The
# buffer is taken to be faster than half a tank period, since either tank crossing can launch clk_osc.
# The run holds three output periods, because the first period after power-up can be one count long
# while the swallow counter starts from its power-up state.
proc tokla::measure::divider {name frequency swallow} {
    set half [expr {[tokla::vdd] / 2}]
    set step [expr {1.0 / $frequency / 50}]
    set n [expr {16 + $swallow}]
    set period [expr {$n / $frequency}]
    set file [file join [tokla::need SIGNOFF_DIR] $name.data]
    file delete $file
    set swallow_sources ""
    for {set bit 2} {$bit >= 0} {incr bit -1} {
        append swallow_sources "vswallow$bit swallow$bit 0 [expr {($swallow >> $bit) & 1 ? "{vdd}" : "0"}]\n"
    }
    tokla::measure::simulate $name "
.include [tokla::root]/spice/divider.spice
vdd vdd 0 {vdd}
* the regulator's output, which follows vref at 0.8 vdd
vreg vreg 0 {0.8 * vdd}
vp source_p 0 sin(0.75 0.25 $frequency)
vn source_n 0 sin(0.75 -0.25 $frequency)
rp source_p ap 50
rn source_n an 50
vib ib_aux 0 0
$swallow_sources
xbuffer vdd vreg 0 ap an ib_aux lo clk_osc lo_buffer
xdivider vdd 0 clk_osc swallow2 swallow1 swallow0 clk_div divider
cbottom_a xbuffer.in_a 0 13f
cbottom_b xbuffer.in_b 0 13f
cw_clk_osc clk_osc 0 10f
cload lo 0 100f
cw_clk_div clk_div 0 20f
.options method=trap klu
.control
tran $step [expr {3.2 * $period}] 0 $step
let tank = v(ap) - v(an)
wrdata $file tank v(clk_osc) v(xdivider.clk_pre) v(clk_div)
rusage time
quit
.endc
"
    set divided [tokla::measure::crossings $file 3 $half]
    if {[llength $divided] < 2} {
        tokla::fail "$name: [llength $divided] clk_div edges, two needed"
    }
    set measured [expr {([lindex $divided end] - [lindex $divided end-1]) * $frequency}]
    if {abs($measured - $n) > 0.25} {
        tokla::fail "$name: the divider counts $measured, not $n"
    }
    set edge [lindex $divided end]
    set prescaled [tokla::measure::last_before [tokla::measure::crossings $file 2 $half] $edge]
    set clocked [tokla::measure::last_before [tokla::measure::crossings $file 1 $half] $prescaled]
    set tank [tokla::measure::last_before [concat [tokla::measure::crossings $file 0 0] \
        [tokla::measure::crossings $file 0 0 1]] $clocked]
    return [expr {$edge - $tank}]
}

# REGULATOR

# Rejection from vdd to vreg and the output impedance at one frequency, with a kit current sink standing
# in for the oscillator. Two copies of the bench sit in one AC run: the first is driven on vdd, the
# second by a current into vreg.
proc tokla::measure::regulator {name load_a {frequency 10e6}} {
    set reference [expr {$load_a / 100}]
    set copies ""
    foreach copy {supply output} {
        set supply_ac [expr {$copy eq "supply" ? 1 : 0}]
        set probe_ac [expr {$copy eq "output" ? 1 : 0}]
        append copies [string map [list @SUPPLY@ $supply_ac @PROBE@ $probe_ac @REF@ $reference @ $copy] {
vdd_@ vdd_@ 0 dc {vdd} ac @SUPPLY@
xbias_@ vdd_@ 0 enable fast_start ib_osc_@ ib_trim_@ ib_aux_@ icp_@ vref_@ vmid_@ bias
xldo_@ vdd_@ 0 enable vref_@ ib_aux_@ vreg_@ vreg_ok_@ ldo
xrosc_@ ib_osc_@ ib_osc_@ vreg_@ vreg_@ sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrtrim_@ ib_trim_@ ib_trim_@ vreg_@ vreg_@ sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xricp_@ icp_@ icp_@ vdd_@ vdd_@ sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
iref_@ 0 ld_@ @REF@
xsink_ref_@ ld_@ ld_@ 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_@ vreg_@ ld_@ 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
xcosc_@ vreg_@ 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
iprobe_@ 0 vreg_@ dc 0 ac @PROBE@
cw_g_@ xldo_@.g 0 200f
cw_n1_@ xldo_@.n1 0 20f
cw_vreg_@ vreg_@ 0 8p
cw_vref_@ vref_@ 0 20f
}]
    }
    set values [tokla::measure::simulate $name "
venable enable 0 {vdd}
vfast fast_start 0 0
$copies
.control
ac lin 1 $frequency $frequency
let rejection_db = -vdb(vreg_supply)
let zout_ohm = mag(v(vreg_output))
print rejection_db zout_ohm
rusage time
quit
.endc
"]
    return [dict create psrr_db [tokla::value $values rejection_db] zout_ohm [tokla::value $values zout_ohm]]
}

# Trim and pump receivers, a kit sink for the oscillator at a given current, and the regulator's wire loads
proc tokla::measure::regulator_load {load_a} {
    set reference [expr {$load_a / 100}]
    return "
xrtrim ib_trim ib_trim vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xricp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
iref 0 ld $reference
xsink_ref ld ld 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink vreg ld 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
xcosc vreg 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xlogic vreg_ok 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cw_g xldo.g 0 200f
cw_n1 xldo.n1 0 20f
cw_vreg vreg 0 8p
cw_vref vref 0 20f
"
}

# Time from enable to vreg_ok with the oscillator stand-in at a given current. The sequencer holds
# fast_start from enable until well after vreg_ok, so it stays high for the whole run. The run stops once
# vreg_ok is up, and stop is only the bound for a regulator that never gets there.
proc tokla::measure::startup {name {load_a 12.5e-3} {stop 8e-6}} {
    set enable_at 0.2e-6
    set half [expr {[tokla::vdd] / 2}]
    set values [tokla::measure::simulate $name "
vdd vdd 0 {vdd}
ven en_source 0 pulse(0 {vdd} $enable_at 200p 200p 1 2)
ren en_source enable 100
vfast fast_source 0 pulse(0 {vdd} $enable_at 200p 200p 1 2)
rfast fast_source fast_start 100
xbias vdd 0 enable fast_start ib_osc ib_trim ib_aux icp vref vmid bias
xldo vdd 0 enable vref ib_aux vreg vreg_ok ldo
xrosc ib_osc ib_osc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
[tokla::measure::regulator_load $load_a]
.options method=trap klu
.control
stop when v(vreg_ok) > [expr {0.9 * [tokla::vdd]}]
tran 2n $stop
meas tran ok_rise when v(vreg_ok)=$half rise=1
rusage time
quit
.endc
"]
    return [expr {[tokla::value $values ok_rise] - $enable_at}]
}

# START-UP SEQUENCE

# A finite number as ngspice writes it. Tcl's own test takes nan and inf as well.
proc tokla::measure::is_number {text} {
    return [regexp {^\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$} $text]
}

# Time at which the logic lowers fast_start. Enable rises at reference edge 0. vreg_ok, rising after edge
# V, passes a synchroniser of sync stages, is seen one edge later and then waits settle cycles, and
# fast_start is never lowered before edge least.
proc tokla::measure::release_time {enable_at period ok_time sync settle least} {
    foreach value [list $enable_at $period $ok_time] {
        if {![tokla::measure::is_number $value]} {
            tokla::fail "release time: $value is not a number"
        }
    }
    if {$period <= 0 || $ok_time <= $enable_at} {
        tokla::fail "release time: vreg_ok at $ok_time s is not after enable at $enable_at s"
    }
    set edge [expr {int(floor(($ok_time - $enable_at) / $period))}]
    set release [expr {max($least, $edge + $sync + 1 + $settle)}]
    return [expr {$enable_at + $release * $period}]
}

# Last time after from at which a column of a wrdata file (counted from 0) lies further than tolerance, a
# fraction of final, from final. A waveform that ends outside the band has not settled, and fails.
proc tokla::measure::settling_time {file column final tolerance from} {
    if {![file exists $file]} {
        tokla::fail "settling time: no file $file"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set band [expr {abs($tolerance * $final)}]
    if {$band <= 0} {
        tokla::fail "settling time: no band around $final"
    }
    set settled $from
    set previous ""
    set first ""
    foreach line [split [string trim $text] \n] {
        set time [lindex $line 0]
        set value [lindex $line [expr {2 * $column + 1}]]
        if {![tokla::measure::is_number $time] || ![tokla::measure::is_number $value]} {
            tokla::fail "settling time: unreadable line in $file: $line"
        }
        if {$first eq ""} {
            set first $time
        }
        set deviation [expr {abs($value - $final)}]
        if {$previous ne "" && $time > $from} {
            lassign $previous time_before deviation_before
            if {$deviation_before > $band && $deviation <= $band} {
                set share [expr {($deviation_before - $band) / ($deviation_before - $deviation)}]
                set settled [expr {max($from, $time_before + $share * ($time - $time_before))}]
            }
        }
        set previous [list $time $deviation]
    }
    if {$previous eq "" || $first > $from} {
        tokla::fail "settling time: $file does not cover [expr {$from * 1e6}] us"
    }
    if {[lindex $previous 1] > $band} {
        tokla::fail "settling time: $file ends [format %.3g [expr {100.0 * [lindex $previous 1] / abs($final)}]] % away from its final value"
    }
    return $settled
}

# The value of a list furthest from settled, as a signed fraction of settled
proc tokla::measure::worst_deviation {settled values} {
    if {![tokla::measure::is_number $settled] || $settled == 0 || [llength $values] == 0} {
        tokla::fail "worst deviation: no values around $settled"
    }
    set worst 0.0
    foreach value $values {
        if {![tokla::measure::is_number $value]} {
            tokla::fail "worst deviation: $value is not a number"
        }
        set deviation [expr {($value - $settled) / $settled}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    return $worst
}

# SUPPLY RIPPLE

# The oscillator with its regulator free-running at one band and vctrl, with a sine on vdd. Writes the
# tank and LO waveforms from the start of the window and returns the file's path. The step gives 65 a
# cycle at the given frequency of the band. With a quiet run beside it, the jitter at 65 steps came within
# 0.6 % of the jitter at 200, where 100 steps gave 2.4 % and 50 steps 11 %.
proc tokla::measure::ripple {name band vctrl frequency_hz {peak_to_peak 0.02} {frequency 10e6} {periods 1} {start 30e-9}} {
    set file [file join [tokla::need SIGNOFF_DIR] $name.data]
    file delete $file
    set step [format %.3g [expr {1.0 / (65 * 1.03 * $frequency_hz)}]]
    set stop [expr {$start + $periods / $frequency}]
    set vdd [tokla::vdd]
    tokla::measure::simulate $name "
vsupply vdd 0 sin($vdd [expr {$peak_to_peak / 2}] $frequency)
vctrl vctrl 0 $vctrl
[tokla::code band $band]
[tokla::measure::oscillator]
.options method=trap klu
.control
tran $step $stop $start $step
let tank = v(ap) - v(an)
wrdata $file tank v(lo)
rusage time
quit
.endc
"
    if {![file exists $file] || [file size $file] == 0} {
        tokla::fail "$name: no waveform in $file"
    }
    return $file
}

# FIGURES FILE

# A flat JSON object of numbers and lists of numbers
proc tokla::measure::write_json {path figures} {
    set items {}
    foreach {key value} $figures {
        if {[llength $value] == 1 && [string is double -strict $value]} {
            lappend items "  \"$key\": [format %.10g $value]"
        } else {
            set list {}
            foreach item $value {
                if {![string is double -strict $item]} {
                    tokla::fail "figure $key holds $item, not a number"
                }
                lappend list [format %.10g $item]
            }
            lappend items "  \"$key\": \[[join $list {, }]\]"
        }
    }
    set handle [open $path w]
    puts $handle "\{\n[join $items ",\n"]\n\}"
    close $handle
    return $path
}
