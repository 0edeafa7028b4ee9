# Oscillator ISF and held-node device noise, then phase noise by source and jitter at 800 and 1000 MHz

source [file join [tokla::root] benches measure.tcl]
source [file join [tokla::root] benches phase_noise.tcl]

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

# Tank pair, then the inductor pair
set pairs {{a ap an} {b xosc.bp xosc.bn}}

# The locked jitter is judged at slow alone. At tt the bench's one row is the free-running figure of merit,
# so the decks that feed only the loop's noise (pump, detector, divider, tune path and edge blocks) are left
# out there. The Kvco run stays, since it sets the locked control voltage of the oscillator runs.
set locked [expr {[tokla::need SIGNOFF_CORNER] ne "tt"}]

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

# EDGE BLOCKS
# The LO buffer at its self-bias point, with the tank's nodes on sources beyond its coupling capacitors,
# and a logic inverter of the smallest size in the detector and divider at its trip point. The buffer's
# sweep reaches past the carrier, where the model reads the stage's gain.
proc edge_noise {} {
    global folder
    set buffer [file join $folder buffer_noise.raw]
    set edges [file join $folder edge_noise.raw]
    file delete $buffer $edges
    tokla::measure::simulate buffer_noise "
vdd vdd 0 {vdd}
* the regulator's output, which follows vref at 0.8 vdd
vreg vreg 0 {0.8 * vdd}
vap ap 0 dc 0.9 ac 1
van an 0 0.9
vib ib_aux 0 0
xbuffer vdd vreg 0 ap an ib_aux lo clk_osc lo_buffer
cload lo 0 100f
cw_buffer_a xbuffer.in_a 0 13f
cw_buffer_b xbuffer.in_b 0 13f
cprescaler clk_osc 0 10f
cw_clk_osc clk_osc 0 10f
[tokla::noise::noise_control v(xbuffer.out_a) vap {dec 5 1e4 1e10} $buffer]
"
    tokla::measure::simulate edge_noise "
vdd vdd 0 {vdd}
vinput input 0 dc 0 ac 1
ginput trip 0 input 0 1u
xn trip trip 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_trip trip 0 5f
[tokla::noise::noise_control v(trip) vinput {dec 5 1e4 1e8} $edges]
"
    return [list $buffer $edges]
}

# BANDS, PUMP, DETECTOR AND DIVIDER
# The search rounds depend on each other and form the longest chain, so they start first. The blocks that
# need no band fill the other slots meanwhile. The divider's delay is taken once, at 1 GHz, for both
# channels to save a transient. It moves the phase margin by a fraction of a degree.
if {$locked} {
    lassign [tokla::parallel \
        choose_bands \
        {tokla::measure::divider divider 1e9 4} \
        {tokla::measure::detector detector} \
        {tokla::measure::pump pump} \
        edge_noise] bands divider_delay detector pump edge_raws
    lassign $edge_raws buffer_raw edge_raw
    set reset [dict get $detector reset_s]
} else {
    set bands [choose_bands]
}

lassign $bands measured choices gains
foreach n $channels {
    set choice($n) [dict get $choices $n]
    set kvco($n) [dict get $gains $n]
    set f_vmid($n) [dict get $measured $choice($n)]
    # Locked control voltage on the band's line through vmid
    set vlock($n) [expr {$vmid + ($n * $fref - $f_vmid($n)) / $kvco($n)}]
    if {$locked} {
        set icp_up($n) [at_vctrl $pump up_a $vlock($n)]
        set icp_dn($n) [at_vctrl $pump dn_a $vlock($n)]
        set delay($n) [expr {[dict get $detector delay_s] + $divider_delay}]
    }
}

# ISF RUNS
proc oscillator_circuit {n extra} {
    global choice vlock
    return "
vsupply vdd 0 {vdd}
vctrl vctrl 0 $vlock($n)
[tokla::code band $choice($n)]
[tokla::measure::oscillator]
$extra
"
}

# Unkicked and kicked runs of one channel. Returns the oscillator's current and the ISF figures with the
# held points.
proc oscillator_runs {n} {
    global f_vmid pairs
    lassign [tokla::noise::isf $n [list oscillator_circuit $n] $pairs $f_vmid($n) \
        ".meas tran ivreg avg i(vsense) from=@START@ to=@STOP@"] values isf
    return [list [tokla::value $values ivreg] $isf]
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
[tokla::noise::noise_control v(out) vhold {dec 5 1e4 2e9} $raw]
"
    return $raw
}

# OSCILLATOR RUNS, TUNE PATH AND PUMP NOISE
# The two channels' oscillator runs are the long ones and start first
set scripts [lmap n $channels {list oscillator_runs $n}]
if {$locked} {
    foreach n $channels {
        lappend scripts [list tokla::measure::tune_pole tune$n $choice($n)] [list pump_noise $n]
    }
}
set results [tokla::parallel {*}$scripts]
foreach n $channels {
    lassign [lindex $results 0] ivreg($n) isf($n)
    set results [lrange $results 1 end]
}
if {$locked} {
    foreach n $channels {
        lassign $results tune_pole($n) pump_raw($n)
        set results [lrange $results 2 end]
    }
}

# HELD DECKS
# Each copy holds the oscillator, regulator and bias. The LO buffer is left out, since only its coupling
# capacitors reach the held tank.
proc oscillator_copy {} {
    return "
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
cw_ib_aux_@ ib_aux_@ 0 40f"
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

set held_pairs {{a ap_@ an_@} {b xosc_@.bp xosc_@.bn}}
set scripts {}
foreach n $channels {
    for {set k 0} {$k < $tokla::noise::held_points} {incr k} {
        set levels [tokla::noise::levels $isf($n) $pairs $k]
        lappend scripts [list tokla::noise::held ${n}_$k [held_sources $n] oscillator_copy $held_pairs $levels vctrl 17]
    }
}
set raws [tokla::parallel {*}$scripts]
foreach n $channels {
    set held($n) [lrange $raws 0 [expr {$tokla::noise::held_points - 1}]]
    set raws [lrange $raws $tokla::noise::held_points end]
}

# PHASE NOISE AND JITTER
set temperature [tokla::need SIGNOFF_TEMP]
foreach n $channels {
    set spectrum [file join $folder spectrum$n.csv]
    if {!$locked} {
        set estimate($n) [tokla::python {} -m model.noise combine --isf [file join $folder isf$n.json] \
            --held {*}$held($n) --out $spectrum]
        dict set estimate($n) fom_dbc_hz [tokla::noise::free_fom [tokla::value $estimate($n) pn_free_1mhz_dbc_hz] \
            [expr {[tokla::value $estimate($n) f0_mhz] * 1e6}] [expr {$ivreg($n) * $vdd}]]
        continue
    }
    set setting [file join $folder setting$n.json]
    tokla::measure::write_json $setting [list fref $fref n $n kvco $kvco($n) icp_up $icp_up($n) \
        icp_dn $icp_dn($n) r $r c1 $c1 c2 $c2 delay $delay($n) tune_pole $tune_pole($n) reset $reset \
        temp $temperature power [expr {$ivreg($n) * $vdd}]]
    set estimate($n) [tokla::python {} -m model.noise combine --isf [file join $folder isf$n.json] \
        --held {*}$held($n) --pump $pump_raw($n) --setting $setting --buffer $buffer_raw --edges $edge_raw \
        --out $spectrum]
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
    tokla::figure pn_${mhz}_1mhz_dbc_hz [tokla::value $values pn_free_1mhz_dbc_hz]
    tokla::figure fom_${mhz}_dbc_hz [tokla::value $values fom_dbc_hz]
    tokla::figure loudest_device_${mhz}_pct [tokla::value $values loudest_share_pct]
    foreach part {slow white} {
        tokla::figure pn_${mhz}_${part}_1mhz_dbc_hz [tokla::value $values pn_free_${part}_1mhz_dbc_hz]
    }
    set worst_noise [expr {max($worst_noise, [tokla::value $values pn_free_1mhz_dbc_hz])}]
    set worst_fom [expr {max($worst_fom, [tokla::value $values fom_dbc_hz])}]
    if {!$locked} {
        continue
    }

    foreach source {oscillator regulator bias reference pump resistor buffer edges} {
        tokla::figure jitter_${mhz}_${source}_ps [tokla::value $values jitter_${source}_ps]
    }
    tokla::figure pn_lo_${mhz}_1mhz_dbc_hz [tokla::value $values pn_lo_1mhz_dbc_hz]
    tokla::figure jitter_${mhz}_ps [tokla::value $values jitter_ps]
    foreach part {slow white} {
        tokla::figure osc_${part}_jitter_${mhz}_ps [tokla::value $values osc_${part}_jitter_ps]
    }
    foreach block {buffer edges} {
        tokla::figure pn_${block}_${mhz}_1mhz_dbc_hz [tokla::value $values pn_${block}_1mhz_dbc_hz]
    }
    if {[tokla::value $values jitter_ps] > $worst_jitter} {
        set worst $n
    }
    set worst_jitter [expr {max($worst_jitter, [tokla::value $values jitter_ps])}]
}
tokla::figure pn_1mhz_dbc_hz $worst_noise
tokla::figure fom_dbc_hz $worst_fom
if {$locked} {
    tokla::figure jitter_ps $worst_jitter
    # Parts of the channel that sets jitter_ps
    tokla::figure osc_slow_jitter_ps [tokla::value $estimate($worst) osc_slow_jitter_ps]
    tokla::figure osc_white_jitter_ps [tokla::value $estimate($worst) osc_white_jitter_ps]
}
tokla::figure cpu_min [expr {[tokla::measure::cpu_seconds] / 60.0}]
