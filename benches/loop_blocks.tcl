# Block measurements and decks shared by the loop and loop_full modes
source [file join [tokla::root] benches measure.tcl]

namespace eval loop {
    # fixgate less ifix in the oscillator decks of the channel's band, for the transistor run's start, and how
    # far fixgate moves in the first 20 ns of that start (from the pre-run)
    variable start_gate_offset ""
    variable start_gate_shift 0
    variable fref 50e6
    variable n 20
    variable trim $::tokla::measure::trim
    variable step 20p
}

proc loop::vmid {} {
    return [expr {0.47 * [tokla::vdd]}]
}

# OSCILLATOR WITH ITS REGULATOR
# The regulator and bias start from their operating point and the tank from a
# kick. vctrl steps through the levels with 0.5 ns ramps. The first level holds
# for 40 ns to cover the start-up, the others for 30 ns, and 10 cycles from 14 ns
# before the end of each are timed. The last level is held 12 ns longer, so a
# band far below the target still completes its count. Returns a dict of lists: f (Hz), vreg (V), common (tank
# common mode, V) and swing (differential peak, V).
proc loop::osc_levels {name band levels} {
    variable step
    set points "0 [lindex $levels 0]"
    set measures {}
    set start 0
    # The tank starts at vmid, where the chip's start leaves it
    if {abs([lindex $levels 0] - [loop::vmid]) > 1e-3} {
        set points "0 [loop::vmid] 15.5n [loop::vmid] 16n [lindex $levels 0]"
        set start 16
    }
    for {set k 0} {$k < [llength $levels]} {incr k} {
        set hold [expr {$k == 0 ? 40 : 30}]
        set stop [expr {$start + $hold}]
        if {$k > 0} {
            append points " [expr {$start - 0.5}]n [lindex $levels [expr {$k - 1}]] ${start}n [lindex $levels $k]"
        }
        set from [expr {$stop - 14}]
        append measures ".meas tran first$k when v(ap)=v(an) td=${from}n rise=1\n"
        append measures ".meas tran last$k when v(ap)=v(an) td=${from}n rise=11\n"
        append measures ".meas tran freq$k param='10/(last$k-first$k)'\n"
        append measures ".meas tran vreg$k avg v(vreg) from=${from}n to=${stop}n\n"
        append measures ".meas tran common$k avg par('(v(ap)+v(an))/2') from=${from}n to=${stop}n\n"
        append measures ".meas tran top$k max par('v(ap)-v(an)') from=${from}n to=${stop}n\n"
        append measures ".meas tran bottom$k min par('v(ap)-v(an)') from=${from}n to=${stop}n\n"
        set start $stop
    }
    set values [tokla::simulate $name "
.include [tokla::root]/spice/osc.spice
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vctrl vctrl 0 pwl($points)
[tokla::code band $band]
[tokla::measure::start_sources]
xbias vdd 0 enable fast_start ib_osc ib_trim ib_aux vdd vref vmid bias
xldo vdd 0 enable vref ib_aux vreg vreg_ok ldo
xosc vdd vreg 0 fast_start vctrl ib_osc ib_trim ib_aux band3 band2 band1 band0 trim3 trim2 trim1 trim0 ap an amp_ok osc
[tokla::lo_load]
xload vdd 0 clk_osc mc clk_pre prescaler
vmc mc 0 0
.options method=trap klu
.tran $step [expr {$start + 12}]n 0 $step
$measures"]
    set result [dict create f {} vreg {} common {} swing {}]
    for {set k 0} {$k < [llength $levels]} {incr k} {
        dict lappend result f [tokla::value $values freq$k]
        dict lappend result vreg [tokla::value $values vreg$k]
        dict lappend result common [tokla::value $values common$k]
        dict lappend result swing [expr {([tokla::value $values top$k] - [tokla::value $values bottom$k]) / 2}]
    }
    return $result
}

# One band at vmid, counted as the model bench counts it. The point is kept
# for the divider run that follows the search.
proc loop::vmid_frequency {band} {
    variable vmid_points
    set point [lindex [tokla::measure::bands osc_b$band [list [list $band [loop::vmid]]] {} 3] 0]
    set vmid_points($band) $point
    return [dict get $point f_hz]
}

proc loop::vmid_point {band} {
    variable vmid_points
    return $vmid_points($band)
}

# Band nearest the target at vmid. A higher code adds capacitance, so the
# frequency falls as the code rises, and the search ends on the band at or
# above the target. The next code may lie nearer.
proc loop::band_search {target} {
    set band 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$band | (1 << $bit)}]
        set at($trial) [loop::vmid_frequency $trial]
        if {$at($trial) >= $target} {
            set band $trial
        }
    }
    if {$band == 15} {
        return $band
    }
    set next [expr {$band + 1}]
    foreach code [list $band $next] {
        if {![info exists at($code)]} {
            set at($code) [loop::vmid_frequency $code]
        }
    }
    if {abs($at($next) - $target) < abs($at($band) - $target)} {
        return $next
    }
    return $band
}

# Linear interpolation in a rising table, linear beyond its ends
proc loop::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 2}]
    for {set k 0} {$k < $last} {incr k} {
        if {$x < [lindex $xs [expr {$k + 1}]]} {
            break
        }
    }
    set x0 [lindex $xs $k]
    set x1 [lindex $xs [expr {$k + 1}]]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys [expr {$k + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc loop::slope {xs ys x} {
    set last [expr {[llength $xs] - 2}]
    for {set k 0} {$k < $last} {incr k} {
        if {$x < [lindex $xs [expr {$k + 1}]]} {
            break
        }
    }
    set k1 [expr {$k + 1}]
    return [expr {([lindex $ys $k1] - [lindex $ys $k]) / ([lindex $xs $k1] - [lindex $xs $k])}]
}

# PUMP CURRENTS
# Two pumps, each with its own bias block: xsource has only up on and xsink
# only dn on, both held at the control voltage. One operating point gives both.
proc loop::pump_currents {vctrl} {
    set values [tokla::simulate pump "
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
xbias_source vdd 0 enable 0 ib_osc_source ib_trim_source ib_aux_source icp_source vref_source vmid_source bias
xbias_sink vdd 0 enable 0 ib_osc_sink ib_trim_sink ib_aux_sink icp_sink vref_sink vmid_sink bias
xreceivers_source vdd ib_osc_source ib_trim_source bias_receivers
xreceivers_sink vdd ib_osc_sink ib_trim_sink bias_receivers
xsource vdd 0 icp_source vdd 0 0 vdd 0 out_source charge_pump
xsink vdd 0 icp_sink 0 vdd vdd 0 0 out_sink charge_pump
vcontrol control 0 $vctrl
vsource control out_source 0
vsink out_sink control 0
[loop::receivers_subckt]
.control
op
let i_up = -i(vsource)
let i_dn = -i(vsink)
print i_up i_dn
rusage all
quit
.endc
"]
    return [list [tokla::value $values i_up] [tokla::value $values i_dn]]
}

# Kit diodes that take ib_osc and ib_trim, as the oscillator's mirrors do. They
# return to vdd because the regulator is left out of these runs.
proc loop::receivers_subckt {} {
    return "
.subckt bias_receivers vdd ib_osc ib_trim
xosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrim ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends"
}

# FILTER VALUES
# One AC run into the filter with preset low. 1/Z is s C2 + 1/(R + 1/(s C1)),
# so the capacitance at 1 kHz is C1 + C2, and the conductance and capacitance
# at 1 GHz are 1/R and C2 to well under 1 %.
proc loop::filter_values {} {
    set values [tokla::simulate filter "
vsupply vdd 0 {vdd}
vmid vmid_source 0 {0.47*vdd}
rmid vmid_source vmid 100k
vpreset preset 0 0
itest 0 vctrl dc 0 ac 1
xfilter vdd 0 vctrl vmid preset loop_filter
.control
ac dec 1 1e3 1e9
let y = 1 / v(vctrl)
let c_total = imag(y\[0\]) / (2 * pi * 1e3)
let c2 = imag(y\[6\]) / (2 * pi * 1e9)
let g = real(y\[6\])
print c_total c2 g
rusage all
quit
.endc
"]
    set c2 [tokla::value $values c2]
    set r [expr {1.0 / [tokla::value $values g]}]
    set c1 [expr {[tokla::value $values c_total] - $c2}]
    return [list $r $c1 $c2]
}

# DIVIDER DELAY
# LO buffer and divider at N = 20, driven by a tank-like source at the band's
# frequency, swing and common mode. Stage delays give the tank to clk_div
# delay, and the edge of the counters' inner node div_b is kept for the
# behavioural divider.
proc loop::divider_delay {frequency common swing} {
    set folder [tokla::need SIGNOFF_DIR]
    set step [expr {1.0 / $frequency / 50}]
    set stop [expr {3.5 * 20 / $frequency}]
    set values [tokla::simulate divider "
.include [tokla::root]/spice/divider.spice
vsupply vdd 0 {vdd}
* the regulator's output, which follows vref at 0.8 vdd
vreg vreg 0 {0.8 * vdd}
vp source_p 0 sin($common $swing $frequency)
vn source_n 0 sin($common -$swing $frequency)
rp source_p ap 50
rn source_n an 50
vib ib_aux 0 0
vswallow2 swallow2 0 {vdd}
vswallow1 swallow1 0 0
vswallow0 swallow0 0 0
[tokla::lo_load]
xdivider vdd 0 clk_osc swallow2 swallow1 swallow0 clk_div divider
cw_clk_osc clk_osc 0 10f
cw_clk_div clk_div 0 20f
.options method=trap klu
.control
tran $step $stop 0 $step
wrdata $folder/divider_edges.txt v(ap) v(an) v(clk_osc) v(xdivider.clk_pre) v(clk_div) v(xdivider.xcounters.div_b)
rusage all
quit
.endc
"]
    return [tokla::python {} -m model.edges delay $folder/divider_edges.txt --vth [expr {[tokla::vdd] / 2}] --skip [expr {20 / $frequency}]]
}

# SETTLING RUN
# Reference buffer, detector, pump, filter, window comparator and bias in
# transistors, the oscillator and divider behavioural, and pll_control in
# Icarus. The logic sees clk_ref, clk_div, phase_ok and the window flags. It
# gives preset inverted, and one kit inverter drives the preset net, because a
# bridge output is low at the operating point: preset is then high from the
# start, as the logic's reset value requires.
proc loop::settle_deck {levels frequencies lag edge logic ref_delay} {
    variable n
    set tuning {}
    for {set k 0} {$k < 7} {incr k} {
        append tuning " v[expr {$k + 1}]=[lindex $levels $k] f[expr {$k + 1}]=[lindex $frequencies $k]"
    }
    return [string map [list @ROOT@ [tokla::root] @TUNING@ $tuning @N@ $n @LAG@ $lag @EDGE@ $edge \
        @LOGIC@ $logic @REF_DELAY@ $ref_delay @RECEIVERS@ [loop::receivers_subckt]] {
.include @ROOT@/benches/behavioural/vco_divider.sp
.subckt logic_inverter vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
@RECEIVERS@

vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vfast fast_start 0 0
vref ref_source 0 pulse(0 {vdd} @REF_DELAY@ 200p 200p 9.8n 20n)
rref ref_source ref 50

* REFERENCE PATH
xref vdd 0 ref clk_ref ref_buffer
xpfd vdd 0 clk_ref clk_div preset up upb dn dnb phase_ok pfd
xpump vdd 0 icp up upb dn dnb preset vctrl charge_pump
xfilter vdd 0 vctrl vmid preset loop_filter
xwindow vdd 0 vctrl ib_aux vctrl_low vctrl_high window_comparator
xbias vdd 0 enable fast_start ib_osc ib_trim ib_aux icp vref vmid bias
xreceivers vdd ib_osc ib_trim bias_receivers

* OSCILLATOR AND DIVIDER
xvco vdd 0 vctrl clk_div vco_divider n=@N@ lag=@LAG@ edge=@EDGE@
+ @TUNING@

* CONTROL LOGIC
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model control d_cosim simulation="ivlng" sim_args=["@LOGIC@"] delay=300p
aread [clk_ref clk_div phase_ok vctrl_low vctrl_high] [d_clk_ref d_clk_div d_phase_ok d_low d_high] logic_in
acontrol [d_clk_ref d_clk_div d_phase_ok d_low d_high] [d_preset_b d_lock d_band3 d_band2 d_band1 d_band0] control
adrive [d_preset_b d_lock d_band3 d_band2 d_band1 d_band0] [preset_b lock band3 band2 band1 band0] logic_out
xpreset vdd 0 preset_b preset logic_inverter
cw_lock lock 0 5f
cw_band3 band3 0 5f
cw_band2 band2 0 5f
cw_band1 band1 0 5f
cw_band0 band0 0 5f

* WIRE LOADS, AS IN THE PLL
cw_clk_ref clk_ref 0 15f
cw_clk_div clk_div 0 20f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_vctrl vctrl 0 30f
cw_filter_c1 xfilter.c1 0 0.5p
cw_pump_dummy xpump.vdum 0 45f
cw_pump_replica xpump.rep 0 0.1p
cw_icp icp 0 20f
cw_ib_osc ib_osc 0 20f
cw_ib_trim ib_trim 0 20f
cw_ib_aux ib_aux 0 40f
cw_vref vref 0 20f
cw_vmid vmid 0 20f
cw_preset preset 0 20f

.options method=trap klu
}]
}

# WHOLE TRANSISTOR LOOP
# Started in lock from a state written by the bench, with no operating point
# of its own (uic). The state is the whole loop's operating point with preset
# high, where the detector is cleared, and a release 4 ns before its end. The
# filter and tank nodes are then set: vctrl, C1 and the resistor's middle from
# the settling run, and the tank kicked at its own swing and common mode. The
# deck depends on the reference only through its source, so a run whose
# reference starts later has the same time steps up to that start. A divider
# given as text stands in for the transistor divider.
proc loop::pll_circuit {band preset reference {divider {}}} {
    variable trim
    if {$divider eq ""} {
        set divider ".include [tokla::root]/spice/divider.spice"
    }
    return "
.include [tokla::root]/spice/osc.spice
$divider
.include [tokla::root]/spice/pll.spice
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vfast fast_start 0 0
vpreset preset 0 $preset
vref ref_source 0 $reference
rref ref_source ref 50
[tokla::code band $band]
[tokla::code trim $trim]
vswallow2 swallow2 0 {vdd}
vswallow1 swallow1 0 0
vswallow0 swallow0 0 0
xpll vdd 0 ref lo enable fast_start preset band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ swallow2 swallow1 swallow0 clk_ref clk_div amp_ok phase_ok vctrl_low vctrl_high vreg_ok pll
cload lo 0 100f
.options method=trap
"
}

# NODE FILES
# wrnodev writes one ".ic v(NODE) = VALUE" line a node
proc loop::read_nodes {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set nodes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.ic v\(([^)]+)\) = (\S+)} $line -> node value]} {
            dict set nodes $node $value
        }
    }
    if {[dict size $nodes] == 0} {
        tokla::fail "no node voltages in $path"
    }
    return $nodes
}

proc loop::write_nodes {path nodes {statement .nodeset}} {
    set handle [open $path w]
    dict for {node value} $nodes {
        puts $handle "$statement v($node) = $value"
    }
    close $handle
    return $path
}

# Operating point of a run, written as .ic lines
proc loop::operating_run {name body {prints {}}} {
    set path [file join [tokla::need SIGNOFF_DIR] $name.ic]
    file delete $path
    set values [tokla::simulate $name "$body
.control
op
wrnodev $path
$prints
rusage all
quit
.endc
"]
    if {![file exists $path]} {
        tokla::fail "$name: no node voltages were written"
    }
    return [dict create path $path values $values method [loop::operating_method $name]]
}

# How ngspice found an operating point: 0 Newton from the start, 1 gmin
# stepping, 2 source stepping, 3 the transient fallback
proc loop::operating_method {name} {
    set handle [open [file join [tokla::need SIGNOFF_DIR] $name.log] r]
    set log [read $handle]
    close $handle
    if {[regexp {Transient op started} $log]} {
        if {![regexp {Transient op finished successfully} $log]} {
            tokla::fail "$name: ngspice's transient operating point did not finish (see $name.log)"
        }
        return 3
    }
    if {[regexp {Source stepping completed} $log]} {
        return 2
    }
    if {[regexp -nocase {gmin stepping completed} $log]} {
        return 1
    }
    return 0
}

# OPERATING POINT OF THE WHOLE LOOP
# Newton starts from node sets made of two smaller operating points: the loop
# with a resistor in place of the divider, then the divider alone with its
# clock held at the LO buffer's level from the first. Only the divider's gates
# and clk_div join the two, so the node sets lie close to the answer.
# Without them ngspice fell to its transient fallback at every corner, which
# drops every .ic and ramps the sources, and at the slow corner it stopped
# before the vref filter and the bias gate filters had settled.
proc loop::operating_point {band} {
    set stand_in "
.subckt divider vdd vss clk_osc swallow2 swallow1 swallow0 clk_div
rhold clk_div vss 10k
.ends"
    set core [loop::operating_run pll_core [loop::pll_circuit $band {{vdd}} 0 $stand_in]]
    set nodes [loop::read_nodes [dict get $core path]]
    if {![dict exists $nodes xpll.clk_osc]} {
        tokla::fail "pll_core: no node xpll.clk_osc in the operating point"
    }

    set divider [loop::operating_run pll_divider "
.include [tokla::root]/spice/divider.spice
.subckt clocked_divider vdd vss swallow2 swallow1 swallow0 clk_div
vclock clk_osc vss [dict get $nodes xpll.clk_osc]
xdivider vdd vss clk_osc swallow2 swallow1 swallow0 clk_div divider
.ends
vsupply vdd 0 {vdd}
vswallow2 swallow2 0 {vdd}
vswallow1 swallow1 0 0
vswallow0 swallow0 0 0
xpll vdd 0 swallow2 swallow1 swallow0 clk_div clocked_divider
"]
    dict for {node value} [loop::read_nodes [dict get $divider path]] {
        dict set nodes $node $value
    }
    set sets [loop::write_nodes [file join [tokla::need SIGNOFF_DIR] pll_nodeset.inc] $nodes]

    set whole [loop::operating_run pll_op "[loop::pll_circuit $band {{vdd}} 0]
.include $sets
" {
let vreg_v = v(xpll.vreg)
let vctrl_v = v(xpll.vctrl)
let clk_osc_v = v(xpll.clk_osc)
let supply_ma = -1e3 * i(vsupply)
print vreg_v vctrl_v clk_osc_v supply_ma
}]
    set method [dict get $whole method]
    tokla::figure op_method $method
    if {$method > 1} {
        tokla::fail "pll_op: the whole loop's operating point needed [lindex {{} {} {source stepping} {the transient fallback}} $method] (see pll_op.log)"
    }
    return $whole
}

# START STATE
# The whole loop's operating point with preset high, or with release, the
# node voltages 4 ns after preset falls. The release moves C1 by about 2 mV
# through the charge of the preset switches and buffer, so the filter is set
# after it.
proc loop::pll_state {band {release 1}} {
    set operating [loop::operating_point $band]
    if {!$release} {
        return [dict get $operating path]
    }

    set path [file join [tokla::need SIGNOFF_DIR] pll_state.ic]
    file delete $path
    tokla::simulate pll_state "[loop::pll_circuit $band {pwl(0 {vdd} 20p 0)} 0]
.include [dict get $operating path]
.control
tran 20p 4n 0 20p uic
wrnodev $path
rusage all
quit
.endc
"
    if {![file exists $path]} {
        tokla::fail "pll_state: no node voltages were written"
    }
    return $path
}

# The slow RC nodes must start settled: no voltage across the vref filter,
# the bias gate filter of ib_osc and ib_trim, or the regulator's bias filter.
# Leakage alone leaves well under 1 mV.
proc loop::check_settled {state} {
    set nodes [loop::read_nodes $state]
    set worst 0
    foreach {from to} {xpll.xbias.t4 xpll.vref xpll.xbias.ng xpll.xbias.ngf xpll.ib_aux xpll.xldo.ibf} {
        foreach node [list $from $to] {
            if {![dict exists $nodes $node]} {
                tokla::fail "start state: no node $node in $state"
            }
        }
        set drop [expr {abs([dict get $nodes $from] - [dict get $nodes $to])}]
        if {$drop > $worst} {
            set worst $drop
            set where "$from to $to"
        }
    }
    tokla::figure start_filter_mv [expr {$worst * 1e3}]
    if {$worst > 1e-3} {
        tokla::fail "start state: [format %.2f [expr {$worst * 1e3}]] mV from $where, the filters have not settled"
    }
    return $nodes
}

# The start state: the operating point with the nodes of settings replaced
proc loop::pll_start {state settings {name pll_start}} {
    variable start_gate_offset
    variable start_gate_shift
    set handle [open $state r]
    set lines [split [read $handle] \n]
    close $handle

    # The filtered tail gate holds for a tenth of a millisecond whatever the tank's start pulled it to, and
    # the oscillator decks that the behavioural fit comes from start the tank from rest. The transistor run
    # starts its gate at the same offset from its diode, less the pull of its own start that the pre-run
    # shows, so that both run at the same point of the curve.
    if {$start_gate_offset ne "" && ![dict exists $settings xpll.xosc.fixgate]} {
        set nodes [loop::read_nodes $state]
        if {![dict exists $nodes xpll.xosc.ifix]} {
            tokla::fail "pll_start: no node xpll.xosc.ifix in $state"
        }
        dict set settings xpll.xosc.fixgate \
            [expr {[dict get $nodes xpll.xosc.ifix] + $start_gate_offset - $start_gate_shift}]
    }
    set path [file join [tokla::need SIGNOFF_DIR] $name.ic]
    set handle [open $path w]
    set found {}
    foreach line $lines {
        if {[regexp {^\.ic v\(([^)]+)\) = } $line -> node] && [dict exists $settings $node]} {
            set line ".ic v($node) = [dict get $settings $node]"
            lappend found $node
        }
        puts $handle $line
    }
    close $handle
    foreach node [dict keys $settings] {
        if {$node ni $found} {
            tokla::fail "pll_start: no node $node in the operating point"
        }
    }
    return $path
}

# The operating points keep the default solver, and these transients from them use KLU
proc loop::pll_deck {band start reference} {
    return "[loop::pll_circuit $band 0 $reference]
.include $start
.options klu
"
}

# The start state: the operating point after the release, with the filter at
# vctrl and C1 and the tank kicked at its settled swing and common mode
proc loop::lock_settings {vctrl vc1 common swing} {
    return [dict create xpll.vctrl $vctrl xpll.xfilter.c1 $vc1 xpll.xfilter.r1 [expr {($vctrl + $vc1) / 2}] \
        xpll.ap [expr {$common + $swing / 2}] xpll.an [expr {$common - $swing / 2}]]
}

# The pre-run holds the reference low and stops after the first divider edge,
# which the main run's first reference edge then meets at the settled phase.
# It starts from the tuning curve's vctrl at the channel, so that it can run
# beside the settling run. The settling run locks its behavioural oscillator,
# which follows the same curve, within a few ppm of that vctrl, and the edge
# moves by well under a picosecond for it.
proc loop::first_divider_edge {band state vctrl common swing} {
    variable start_gate_shift
    set half [expr {[tokla::vdd] / 2}]

    # The first run gives the pull of the start on the filtered tail gate over 20 ns, and the second, started as
    # the main run will be, the edge. The second stops once clk_div has risen, because nothing after the edge is
    # read (ngspice's stop ends the one analysis early).
    set start_gate_shift 0
    set start [loop::pll_start $state [loop::lock_settings $vctrl $vctrl $common $swing] pll_pre_gate_start]
    set pre [tokla::simulate pll_pre_gate "[loop::pll_deck $band $start 0]
.control
tran 20p 20n 0 20p uic
meas tran gate_start find v(xpll.xosc.fixgate) at=20p
meas tran gate_end find v(xpll.xosc.fixgate) at=20n
rusage all
quit
.endc
"]
    set start_gate_shift [expr {[tokla::value $pre gate_end] - [tokla::value $pre gate_start]}]

    set start [loop::pll_start $state [loop::lock_settings $vctrl $vctrl $common $swing] pll_pre_start]
    set pre [tokla::simulate pll_pre "[loop::pll_deck $band $start 0]
.control
stop when v(clk_div) > [expr {0.9 * [tokla::vdd]}]
tran 20p 26n 0 20p uic
meas tran first_div when v(clk_div)=$half rise=1
rusage all
quit
.endc
"]
    return [tokla::value $pre first_div]
}

# Reference source of the transistor runs: edges first to last - 1 of a pulse
# train from source_start, each edge from step_cycle on moved by shift, with
# times taken from zero
proc loop::reference_points {source_start first last step_cycle shift zero} {
    variable fref
    set vdd [tokla::vdd]
    set period [expr {1.0 / $fref}]
    set points "0 0"
    for {set k $first} {$k < $last} {incr k} {
        set t [expr {$source_start + $k * $period + ($k >= $step_cycle ? $shift : 0) - $zero}]
        append points [format " %.6e 0 %.6e %.4f %.6e %.4f %.6e 0" $t [expr {$t + 200e-12}] $vdd \
            [expr {$t + 0.5 * $period}] $vdd [expr {$t + 0.5 * $period + 200e-12}]]
    }
    return $points
}

# The transistor runs start from the state that loop::pll_state wrote, with
# the settling run's vctrl and C1. pll_common runs up to a quarter period
# before edge step_cycle, where the pulses of the edge before have ended, and
# writes its state. Two runs go on from there side by side: pll, whose
# reference moves step_deg later from edge step_cycle on, and pll_unstepped,
# whose reference does not move. Each is joined to the common part, so the
# pair shares one start and every edge before the step.
#
# The state holds the circuit's nodes but not the devices' internal nodes, so
# the two runs go on from an operating point with every node held at its
# state (no uic). Started with uic, the internal nodes began at 0 V, and the
# kick moved the phase of both runs by up to 0.15 degrees (loop bench, tt);
# from the operating point each run stays within 0.005 degrees of one
# unbroken run.
proc loop::transistor_run {band state first_div vctrl vc1 common swing phase_deg buffer_delay c1 c2 step_deg step_cycle cycles} {
    variable fref
    variable n
    set folder [tokla::need SIGNOFF_DIR]
    set vdd [tokla::vdd]
    set half [expr {$vdd / 2}]
    set period [expr {1.0 / $fref}]

    loop::check_settled $state
    set start [loop::pll_start $state [loop::lock_settings $vctrl $vc1 $common $swing]]

    # The source's 200 ps edge crosses half its swing 100 ps after it starts
    set source_start [expr {$first_div - $phase_deg / 360.0 * $period - $buffer_delay - 100e-12}]
    if {$source_start < 0.2e-9} {
        tokla::fail "pll_pre: the first divider edge at [expr {$first_div * 1e9}] ns leaves no room for a reference edge before it"
    }

    set shift [expr {$step_deg / 360.0 * $period}]
    set fork [expr {$source_start + ($step_cycle - 0.25) * $period}]
    set stop [expr {$source_start + ($cycles - 0.4) * $period + $shift}]
    set power_from [expr {$source_start + $period}]
    set power_to [expr {$source_start + ($cycles - 2) * $period}]
    set fork_state [file join $folder pll_fork.ic]
    file delete $fork_state

    # COMMON PART
    set values [tokla::simulate pll_common "[loop::pll_deck $band $start \
        pwl([loop::reference_points $source_start 0 $step_cycle $step_cycle 0 0])]
.control
tran 20p $fork 0 20p uic
meas tran i_common avg i(vsupply) from=$power_from to=$fork
wrdata $folder/pll_common_edges.txt v(clk_ref) v(clk_div) v(lo)
wrdata $folder/pll_common_filter.txt v(xpll.vctrl) v(xpll.xfilter.c1)
wrnodev $fork_state
rusage all
quit
.endc
"]
    if {![file exists $fork_state]} {
        tokla::fail "pll_common: no node voltages were written"
    }
    set i_common [tokla::value $values i_common]

    # WITH AND WITHOUT THE STEP
    set scripts {}
    foreach {name moved} [list pll $shift pll_unstepped 0] {
        lappend scripts [list tokla::simulate $name "[loop::pll_deck $band $fork_state \
            pwl([loop::reference_points $source_start $step_cycle $cycles $step_cycle $moved $fork])]
.control
tran 20p [expr {$stop - $fork}] 0 20p
meas tran i_supply avg i(vsupply) from=0 to=[expr {$power_to - $fork}]
wrdata $folder/${name}_edges.txt v(clk_ref) v(clk_div) v(lo)
wrdata $folder/${name}_filter.txt v(xpll.vctrl) v(xpll.xfilter.c1)
rusage all
quit
.endc
"]
    }
    lassign [tokla::parallel {*}$scripts] values
    set i_supply [expr {($i_common * ($fork - $power_from) + [tokla::value $values i_supply] * ($power_to - $fork)) \
        / ($power_to - $power_from)}]

    foreach name {pll pll_unstepped} {
        foreach kind {edges filter} {
            tokla::python {} -m model.edges join $folder/pll_common_$kind.txt $folder/${name}_$kind.txt \
                $folder/${name}_whole_$kind.txt --at $fork
        }
        set runs($name) [tokla::python {} -m model.edges cycles $folder/${name}_whole_edges.txt \
            $folder/${name}_whole_filter.txt $folder/${name}_cycles.csv --n $n --fref $fref --vth $half \
            --c1 $c1 --c2 $c2 --step-cycle $step_cycle]
    }
    set result $runs(pll)
    if {[tokla::value $result judged_cycles] < 3} {
        tokla::fail "pll: fewer than three cycles after the step are large enough to judge the pump's sign"
    }
    set cpu 0
    foreach name {pll_core pll_divider pll_op pll_state pll_pre_gate pll_pre pll_common pll pll_unstepped} {
        set cpu [expr {$cpu + [tokla::cpu_seconds $name]}]
    }
    return [dict create cycles $result unstepped $runs(pll_unstepped) power [expr {-$i_supply * $vdd}] \
        cpu $cpu cpu_common [tokla::cpu_seconds pll_common] cpu_stepped [tokla::cpu_seconds pll] \
        cpu_unstepped [tokla::cpu_seconds pll_unstepped] state $state]
}
