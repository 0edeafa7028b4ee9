# Oscillator ISF and held-node device noise, then phase noise by source and jitter at 800 and 1000 MHz

source [file join [tokla::root] benches measure.tcl]

set vdd [tokla::vdd]
set vmid [tokla::measure::vmid]
set fref 50e6
set delta 0.05
set folder [tokla::need SIGNOFF_DIR]
set channels {16 20}

# Filter as designed
set r 6.0e3
set c1 56.8e-12
set c2 2.4e-12

# ISF runs: kicks alternate between the a and b pairs, 12 on each, six cycles apart, after 20 ns of
# start-up. 2 fC moves the phase by about 0.06 rad at most, well inside the linear range.
set kicks_per_pair 12
set kick_spacing 6
set kick_start 20e-9
set kick_charge 2e-15
set kick_width 5e-12
set held_points 8

# BANDS NEAREST EACH CHANNEL AT VMID
# Candidates come from the expected curve. A higher code runs slower, so the nearest band is settled once
# the highest code still at or above the target and the next code are both measured. That is the band
# that the logic's search would pick.
proc next_band {frequencies target} {
    set above {}
    foreach band [dict keys $frequencies] {
        if {[dict get $frequencies $band] >= $target} {
            lappend above $band
        }
    }
    if {[llength $above] == 0} {
        set lowest [tcl::mathfunc::min {*}[dict keys $frequencies]]
        if {$lowest == 0} {
            tokla::fail "band 0 runs at [dict get $frequencies 0] Hz at vmid, below $target Hz"
        }
        return [list more [expr {$lowest - 1}]]
    }
    set high [tcl::mathfunc::max {*}$above]
    if {$high == 15} {
        tokla::fail "band 15 runs at [dict get $frequencies 15] Hz at vmid, above $target Hz"
    }
    set low [expr {$high + 1}]
    if {![dict exists $frequencies $low]} {
        return [list more $low]
    }
    set nearer [expr {abs([dict get $frequencies $high] - $target) <= abs([dict get $frequencies $low] - $target)}]
    return [list done [expr {$nearer ? $high : $low}]]
}

# Returns the measured band frequencies at vmid and the chosen band of each channel
proc search_bands {} {
    global channels fref vmid
    set measured [dict create]
    set wanted {}
    foreach n $channels {
        set guess [expr {([tokla::measure::expected_hz 0] / ($n * $fref) - 1) / 0.113}]
        foreach band [list [expr {int(floor($guess))}] [expr {int(ceil($guess))}]] {
            lappend wanted [expr {max(0, min(15, $band))}]
        }
    }
    set choices [dict create]
    for {set round 0} {[llength $wanted] > 0} {incr round} {
        if {$round == 6} {
            tokla::fail "the band search did not settle in six rounds"
        }
        set points {}
        foreach band [lsort -integer -unique $wanted] {
            lappend points [list $band $vmid]
        }
        foreach result [tokla::measure::bands search$round $points] {
            dict set measured [dict get $result band] [dict get $result f_hz]
        }
        set wanted {}
        foreach n $channels {
            lassign [next_band $measured [expr {$n * $fref}]] state band
            if {$state eq "done"} {
                dict set choices $n $band
            } else {
                lappend wanted $band
            }
        }
    }
    return [list $measured $choices]
}

# KVCO OF EACH BAND AT VMID
# Runs after the search, in the same script, and returns kvco of each channel
proc measure_kvco {choices} {
    global channels vmid delta
    set points {}
    foreach n $channels {
        set band [dict get $choices $n]
        lappend points [list $band [expr {$vmid - $delta}]] [list $band [expr {$vmid + $delta}]]
    }
    set results [tokla::measure::bands kvco $points]
    set gains [dict create]
    foreach n $channels k {0 2} {
        dict set gains $n [expr {([dict get [lindex $results [expr {$k + 1}]] f_hz] - [dict get [lindex $results $k] f_hz]) / (2 * $delta)}]
    }
    return $gains
}

proc choose_bands {} {
    lassign [search_bands] measured choices
    return [list $measured $choices [measure_kvco $choices]]
}

# Interpolated pump current at a control voltage
proc at_vctrl {pump key vctrl} {
    set levels [dict get $pump vctrl]
    set values [dict get $pump $key]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set low [lindex $levels [expr {$k - 1}]]
        set high [lindex $levels $k]
        if {$vctrl >= $low && $vctrl <= $high} {
            set share [expr {($vctrl - $low) / ($high - $low)}]
            return [expr {[lindex $values [expr {$k - 1}]] * (1 - $share) + [lindex $values $k] * $share}]
        }
    }
    tokla::fail "vctrl $vctrl lies outside the pump sweep"
}

# BANDS, PUMP, DETECTOR AND DIVIDER
# The search rounds depend on each other and form the longest chain, so they start first. The blocks that
# need no band fill the other slots meanwhile. The divider's delay is taken once, at 1 GHz, for both
# channels to save a transient. It moves the phase margin by a fraction of a degree.
lassign [tokla::parallel \
    choose_bands \
    {tokla::measure::divider divider 1e9 4} \
    {tokla::measure::detector detector} \
    {tokla::measure::pump pump}] bands divider_delay detector pump

lassign $bands measured choices gains
set reset [dict get $detector reset_s]
foreach n $channels {
    set choice($n) [dict get $choices $n]
    set kvco($n) [dict get $gains $n]
    set f_vmid($n) [dict get $measured $choice($n)]
    # Locked control voltage on the band's line through vmid
    set vlock($n) [expr {$vmid + ($n * $fref - $f_vmid($n)) / $kvco($n)}]
    set icp_up($n) [at_vctrl $pump up_a $vlock($n)]
    set icp_dn($n) [at_vctrl $pump dn_a $vlock($n)]
    set delay($n) [expr {[dict get $detector delay_s] + $divider_delay}]
}

# ISF RUNS
# Visiting order of count equal phase steps with a stride near 0.38 of a turn, so that neighbouring kicks
# sit far apart in phase
proc spread {count} {
    set stride [expr {int(round(0.38 * $count))}]
    while {1} {
        set a $count
        set b $stride
        while {$b} {
            lassign [list $b [expr {$a % $b}]] a b
        }
        if {$a == 1} {
            break
        }
        incr stride
    }
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        lappend order [expr {($k * $stride) % $count}]
    }
    return $order
}

proc oscillator_deck {n extra stop} {
    global choice vlock f_vmid
    set step [format %.4g [expr {1.0 / (50 * $f_vmid($n))}]]
    return "
vsupply vdd 0 {vdd}
vctrl vctrl 0 $vlock($n)
[tokla::code band $choice($n)]
[tokla::measure::oscillator]
$extra
.options method=trap klu
.control
tran $step $stop 0 $step
let tank = v(ap) - v(an)
rusage time
"
}

# Kick pulses of one pair as a PWL current, each a 10 ps triangle holding the kick charge
proc kick_source {name plus minus times} {
    global kick_charge kick_width
    set peak [expr {$kick_charge / $kick_width}]
    set points "0 0"
    foreach time $times {
        append points [format " %.6e 0 %.6e %.6e %.6e 0" [expr {$time - $kick_width}] $time $peak [expr {$time + $kick_width}]]
    }
    return "$name $minus $plus pwl($points)"
}

# Unkicked and kicked runs of one channel and the ISF from them. Returns the oscillator's current and the
# ISF figures with the held points.
proc oscillator_runs {n} {
    global folder f_vmid kicks_per_pair kick_spacing kick_start kick_charge held_points
    set period [expr {1.0 / $f_vmid($n)}]
    set count [expr {2 * $kicks_per_pair}]
    set stop [format %.6e [expr {$kick_start + ($count + 1.5) * $kick_spacing * $period}]]

    # Unkicked run, which also gives the oscillator's current and the held points
    set free [file join $folder free$n.txt]
    set values [tokla::measure::simulate free$n "[oscillator_deck $n {} $stop]
wrdata $free tank v(ap) v(an) v(xosc.bp) v(xosc.bn)
quit
.endc
.meas tran ivreg avg i(vsense) from=$kick_start to=$stop
"]
    set ivreg [tokla::value $values ivreg]

    # Each kick lands at a set share of a cycle of the unkicked run
    set edges [tokla::measure::crossings $free 0 0]
    set order [spread $kicks_per_pair]
    set times(a) {}
    set times(b) {}
    set kicks [open [file join $folder kicks$n.txt] w]
    for {set k 0} {$k < $count} {incr k} {
        set pair [expr {$k % 2 ? "b" : "a"}]
        set share [expr {double([lindex $order [expr {$k / 2}]]) / $kicks_per_pair}]
        set after [expr {$kick_start + $k * $kick_spacing * $period}]
        set j 0
        while {$j < [llength $edges] - 1 && [lindex $edges $j] < $after} {
            incr j
        }
        if {$j >= [llength $edges] - 1} {
            tokla::fail "free$n: no cycle of the unkicked run after [expr {$after * 1e9}] ns"
        }
        set first [lindex $edges $j]
        set time [expr {$first + $share * ([lindex $edges [expr {$j + 1}]] - $first)}]
        lappend times($pair) $time
        puts $kicks [format "%.9e %s %.6e" $time $pair $kick_charge]
    }
    close $kicks

    set kicked [file join $folder kicked$n.txt]
    tokla::measure::simulate kicked$n "[oscillator_deck $n "[kick_source ikick_a ap an $times(a)]
[kick_source ikick_b xosc.bp xosc.bn $times(b)]" $stop]
wrdata $kicked tank
quit
.endc
"
    set isf [tokla::python {} -m model.noise isf --kicked $kicked --free $free \
        --kicks [file join $folder kicks$n.txt] --out [file join $folder isf$n.json] --points $held_points]
    return [list $ivreg $isf]
}

# PUMP NOISE WITH BOTH SIDES ON
# In lock both sides conduct for the reset width of every cycle, and the model scales this by that duty.
proc pump_noise {n} {
    global folder vlock
    set raw [file join $folder pump_noise$n.raw]
    file delete $raw
    tokla::measure::simulate pump_noise$n "
vdd vdd 0 {vdd}
venable enable 0 {vdd}
xbias vdd 0 enable 0 ib_osc ib_trim ib_aux icp vref vmid bias
vib_osc ib_osc 0 0.9
vib_trim ib_trim 0 0.9
xpump vdd 0 icp vdd 0 vdd 0 0 vctrl charge_pump
cw_icp icp 0 20f
cw_vctrl vctrl 0 30f
vhold vctrl 0 dc $vlock($n) ac 1
hout out 0 vhold 1
.control
set filetype=binary
noise v(out) vhold dec 5 1e4 2e9 1
setplot noise1
write $raw
rusage time
quit
.endc
"
    return $raw
}

# OSCILLATOR RUNS, TUNE PATH AND PUMP NOISE
# The two channels' oscillator runs are the long ones and start first
set scripts [lmap n $channels {list oscillator_runs $n}]
foreach n $channels {
    lappend scripts [list tokla::measure::tune_pole tune$n $choice($n)] [list pump_noise $n]
}
set results [tokla::parallel {*}$scripts]
foreach n $channels {
    lassign [lindex $results 0] ivreg($n) isf($n)
    set results [lrange $results 1 end]
}
foreach n $channels {
    lassign $results tune_pole($n) pump_raw($n)
    set results [lrange $results 2 end]
}

# HELD DECKS
# The tank nodes are held at points through the cycle and every device's short-circuit noise current
# reaches the holding sources. Each copy of the oscillator, regulator and bias feeds one output through
# a CCVS chain, so the noise analysis splits the devices by copy. The LO buffer is left out, since only
# its coupling capacitors reach the held tank.
set outputs {
    {vhold_ap_@ 1}
    {vhold_an_@ 1}
    {poly(2) vhold_ap_@ vhold_an_@ 0 1 -1}
    {vhold_bp_@ 1}
    {vhold_bn_@ 1}
    {poly(2) vhold_bp_@ vhold_bn_@ 0 1 -1}
}

proc held_copy {copy levels output previous} {
    lassign $levels ap an bp bn
    return [string map [list @ $copy] "
xbias_@ vdd 0 enable fast_start ib_osc_@ ib_trim_@ ib_aux_@ vdd vref_@ vmid_@ bias
xldo_@ vdd 0 enable vref_@ ib_aux_@ vreg_@ vreg_ok_@ ldo
xosc_@ vdd vreg_@ 0 fast_start vctrl ib_osc_@ ib_trim_@ ib_aux_@ band3 band2 band1 band0 trim3 trim2 trim1 trim0 ap_@ an_@ amp_ok_@ osc
cw_vreg_@ vreg_@ 0 8p
cw_ldo_gate_@ xldo_@.g 0 200f
cw_ldo_n1_@ xldo_@.n1 0 20f
cw_vref_@ vref_@ 0 20f
cw_vmid_@ vmid_@ 0 20f
cw_ib_osc_@ ib_osc_@ 0 20f
cw_ib_trim_@ ib_trim_@ 0 20f
cw_ib_aux_@ ib_aux_@ 0 40f
vhold_ap_@ ap_@ 0 $ap
vhold_an_@ an_@ 0 $an
vhold_bp_@ xosc_@.bp 0 $bp
vhold_bn_@ xosc_@.bn 0 $bn
hout_@ chain_@ $previous $output
"]
}

proc held_sources {n} {
    global choice vlock
    return "
.include [tokla::root]/spice/osc.spice
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vfast fast_start 0 0
vctrl vctrl 0 dc $vlock($n) ac 1
[tokla::code band $choice($n)]
[tokla::code trim $tokla::measure::trim]
"
}

# Node voltages of one copy, as nodesets for every copy. Without them each held deck spends most of its
# time in gmin stepping, and one seeded from another point of the cycle can fail to converge at all.
proc nodesets {file copies} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value] || [string first # $name] >= 0} {
            continue
        }
        if {[regexp {^(x[a-z]+)_0\.(.+)$} $name -> block rest]} {
            set pattern "${block}_%d.$rest"
        } elseif {[regexp {^(.+)_0$} $name -> base]} {
            set pattern "${base}_%d"
        } else {
            continue
        }
        for {set copy 0} {$copy < $copies} {incr copy} {
            lappend lines ".nodeset v([format $pattern $copy])=$value"
        }
    }
    if {[llength $lines] < 100} {
        tokla::fail "$file: only [llength $lines] node voltages"
    }
    return [join $lines \n]
}

# Operating point of one copy at a held point, then the noise deck seeded from it. Returns the raw file.
proc held_point {n k point} {
    global folder outputs
    set operating [file join $folder operating${n}_$k.txt]
    tokla::measure::simulate operating${n}_$k "[held_sources $n]
[held_copy 0 $point {vhold_ap_0 1} 0]
.control
op
print all > $operating
rusage time
quit
.endc
"
    set seeds [nodesets $operating [llength $outputs]]

    set copies ""
    set previous 0
    for {set copy 0} {$copy < [llength $outputs]} {incr copy} {
        append copies [held_copy $copy $point [string map [list @ $copy] [lindex $outputs $copy]] $previous]
        set previous chain_$copy
    }
    set raw [file join $folder held${n}_$k.raw]
    file delete $raw
    tokla::measure::simulate held${n}_$k "[held_sources $n]
$copies
$seeds
.control
set filetype=binary
noise v($previous) vctrl dec 5 1e4 2e9 1
setplot noise1
write $raw
rusage time
quit
.endc
"
    return $raw
}

set scripts {}
foreach n $channels {
    for {set k 0} {$k < $held_points} {incr k} {
        set point {}
        foreach node {ap an bp bn} {
            lappend point [tokla::value $isf($n) hold${k}_$node]
        }
        lappend scripts [list held_point $n $k $point]
    }
}
set raws [tokla::parallel {*}$scripts]
foreach n $channels {
    set held($n) [lrange $raws 0 [expr {$held_points - 1}]]
    set raws [lrange $raws $held_points end]
}

# PHASE NOISE AND JITTER
set temperature [tokla::need SIGNOFF_TEMP]
foreach n $channels {
    set setting [file join $folder setting$n.json]
    tokla::measure::write_json $setting [list fref $fref n $n kvco $kvco($n) icp_up $icp_up($n) \
        icp_dn $icp_dn($n) r $r c1 $c1 c2 $c2 delay $delay($n) tune_pole $tune_pole($n) reset $reset \
        temp $temperature power [expr {$ivreg($n) * $vdd}]]
    set estimate($n) [tokla::python {} -m model.noise combine --isf [file join $folder isf$n.json] \
        --held {*}$held($n) --pump $pump_raw($n) --setting $setting --out [file join $folder spectrum$n.csv]]
}

# FIGURES
set worst_jitter 0
set worst_noise -1e9
set worst_fom -1e9
foreach n $channels {
    set mhz [expr {$n * 50}]
    set values $estimate($n)
    tokla::figure band_$mhz $choice($n)
    tokla::figure kvco_${mhz}_mhz_v [expr {$kvco($n) / 1e6}]
    tokla::figure vlock_${mhz}_v $vlock($n)
    tokla::figure osc_power_${mhz}_mw [expr {$ivreg($n) * $vdd * 1e3}]
    foreach pair {a b} {
        tokla::figure isf_${pair}_rms_${mhz}_rad_per_fc [tokla::value $isf($n) isf_${pair}_rms_rad_per_fc]
        tokla::figure isf_${pair}_mean_${mhz}_rad_per_fc [tokla::value $isf($n) isf_${pair}_mean_rad_per_fc]
    }
    foreach source {oscillator regulator bias reference pump resistor} {
        tokla::figure jitter_${mhz}_${source}_ps [tokla::value $values jitter_${source}_ps]
    }
    tokla::figure pn_${mhz}_1mhz_dbc_hz [tokla::value $values pn_free_1mhz_dbc_hz]
    tokla::figure pn_lo_${mhz}_1mhz_dbc_hz [tokla::value $values pn_lo_1mhz_dbc_hz]
    tokla::figure fom_${mhz}_dbc_hz [tokla::value $values fom_dbc_hz]
    tokla::figure loudest_device_${mhz}_pct [tokla::value $values loudest_share_pct]
    tokla::figure jitter_${mhz}_ps [tokla::value $values jitter_ps]
    set worst_jitter [expr {max($worst_jitter, [tokla::value $values jitter_ps])}]
    set worst_noise [expr {max($worst_noise, [tokla::value $values pn_free_1mhz_dbc_hz])}]
    set worst_fom [expr {max($worst_fom, [tokla::value $values fom_dbc_hz])}]
}
tokla::figure pn_1mhz_dbc_hz $worst_noise
tokla::figure fom_dbc_hz $worst_fom
tokla::figure jitter_ps $worst_jitter
tokla::figure cpu_min [expr {[tokla::measure::cpu_seconds] / 60.0}]
