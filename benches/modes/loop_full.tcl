# Whole transistor loop at N = 20 from preset codes, with the band's Kvco and Icp

set vdd [tokla::vdd]
set fref 50e6
set n 20
set target [expr {$n * $fref}]
set vmid [expr {0.47 * $vdd}]
set trim 15
set settle_cycles 25
set phase_deg 30
set step 20p

# Release of preset and length of the settling run, in reference cycles. The
# bias and regulator start from their operating point, so preset only has to
# cover the tank's start-up.
set release_cycles 8
set lock_cycles 110

# OSCILLATOR WITH ITS REGULATOR
# The regulator and bias start from their operating point and the tank from a
# kick. vctrl then steps through the levels, each held 20 ns before 10 cycles
# are timed.
proc osc_run {band levels} {
    global trim step
    set points "0 [lindex $levels 0]"
    set measures {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        set start [expr {40 * $k}]
        if {$k > 0} {
            append points " [expr {$start - 0.5}]n [lindex $levels [expr {$k - 1}]] ${start}n [lindex $levels $k]"
        }
        append measures ".meas tran first$k when v(ap)=v(an) td=[expr {$start + 20}]n rise=1\n"
        append measures ".meas tran last$k when v(ap)=v(an) td=[expr {$start + 20}]n rise=11\n"
        append measures ".meas tran freq$k param='10/(last$k-first$k)'\n"
    }
    set values [tokla::simulate osc_b$band "
.include [tokla::root]/spice/osc.spice
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vfast fast_start 0 0
vctrl vctrl 0 pwl($points)
[tokla::code band $band]
[tokla::code trim $trim]
xbias vdd 0 enable fast_start ib_osc ib_trim ib_aux vdd vref vmid bias
xldo vdd 0 enable vref ib_aux vreg vreg_ok ldo
xosc vdd vreg 0 vctrl ib_osc ib_trim ib_aux band3 band2 band1 band0 trim3 trim2 trim1 trim0 ap an amp_ok osc
[tokla::lo_load]
xload vdd 0 clk_osc mc clk_pre prescaler
vmc mc 0 0
.ic v(ap)=1.0 v(an)=0.8
.options method=trap
.tran $step [expr {40 * [llength $levels]}]n 0 $step
$measures"]
    set result {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        lappend result [tokla::value $values freq$k]
    }
    return $result
}

# BAND NEAREST THE CHANNEL AT VMID
# A higher code adds capacitance, so the frequency falls as the code rises.
set band 0
for {set bit 3} {$bit >= 0} {incr bit -1} {
    set trial [expr {$band | (1 << $bit)}]
    if {[lindex [osc_run $trial [list $vmid]] 0] >= $target} {
        set band $trial
    }
}
set levels [list [expr {$vmid - 0.05}] $vmid [expr {$vmid + 0.05}]]
lassign [osc_run $band $levels] f_low f_band f_high
if {$band < 15} {
    lassign [osc_run [expr {$band + 1}] $levels] f_next_low f_next f_next_high
    if {abs($f_next - $target) < abs($f_band - $target)} {
        incr band
        lassign [list $f_next_low $f_next $f_next_high] f_low f_band f_high
    }
}

# KVCO AT VMID
set kvco [expr {($f_high - $f_low) / 0.1}]

# PUMP CURRENT AT VMID
set values [tokla::simulate pump "
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vfast fast_start 0 0
vctrl vctrl 0 $vmid
vpreset preset 0 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
xbias vdd 0 enable fast_start ib_osc ib_trim ib_aux icp vref vmid bias
xpump vdd 0 icp up upb dn dnb preset vctrl charge_pump
vosc ib_osc 0 0.9
vtrim ib_trim 0 0.9
.control
op
let i_up = i(vctrl)
print i_up
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
op
let i_dn = -i(vctrl)
print i_dn
.endc
"]
set icp [expr {([tokla::value $values i_up] + [tokla::value $values i_dn]) / 2}]

# WHOLE LOOP
# The divider's dynamic nodes float at DC. At the fast corner, where leakage is
# least, the operating point of the whole loop then fails to converge, and 1 Gohm
# on every node gives them a DC path. At tt and slow the same option sends the
# operating point into ngspice's slow transient fallback, so it is left out there.
proc shunt_option {} {
    return [expr {[tokla::need SIGNOFF_PROCESS] eq "ff" ? "rshunt=1e9" : ""}]
}

proc pll_deck {ref_delay release stop} {
    global band trim step
    return "
.include [tokla::root]/spice/osc.spice
.include [tokla::root]/spice/divider.spice
.include [tokla::root]/spice/pll.spice
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vfast fast_start 0 0
vpreset preset 0 pwl(0 {vdd} $release {vdd} [expr {$release + 0.2e-9}] 0)
vref ref_source 0 pulse(0 {vdd} $ref_delay 200p 200p 9.8n 20n)
rref ref_source ref 50
[tokla::code band $band]
[tokla::code trim $trim]
vswallow2 swallow2 0 {vdd}
vswallow1 swallow1 0 0
vswallow0 swallow0 0 0
xpll vdd 0 ref lo enable fast_start preset band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ swallow2 swallow1 swallow0 clk_ref clk_div amp_ok phase_ok vctrl_low vctrl_high vreg_ok pll
cload lo 0 100f
.ic v(xpll.ap)=1.0 v(xpll.an)=0.8
.options method=trap [shunt_option]
.tran $step $stop 0 $step
"
}

# DIVIDER EDGE WITH THE LOOP HELD OPEN
# The tank's start-up phase follows every difference in the time steps, so the
# reference stays low for its first 60 ns in both runs and the start-up is the
# same. The open-loop run then gives the divider edge that the reference must
# lead by the phase error.
set release [expr {$release_cycles / $fref}]
set quiet 60e-9
set folder [tokla::need SIGNOFF_DIR]
set values [tokla::simulate preset "[pll_deck $quiet 1 [expr {$release + 60e-9}]]
.meas tran t_div when v(clk_div)=[expr {$vdd / 2}] rise=2 td=$release
"]
set t_div [tokla::value $values t_div]

set t_ref [expr {$t_div - $phase_deg / 360.0 / $fref}]
set ref_delay [expr {$quiet + fmod($t_ref - $quiet, 1 / $fref)}]

set stop [expr {$release + $lock_cycles / $fref}]
set from [expr {$stop - $settle_cycles / $fref}]
set values [tokla::simulate loop "[pll_deck $ref_delay $release $stop]
.meas tran i_supply avg i(vsupply) from=$from to=$stop
.control
run
wrdata $folder/loop_edges.txt v(clk_ref) v(clk_div) v(lo)
wrdata $folder/loop_vctrl.txt v(xpll.vctrl)
.endc
"]
set power [expr {-[tokla::value $values i_supply] * $vdd}]
set cpu [tokla::cpu_seconds loop]
set lock [tokla::python {2} -m model.edges lock $folder/loop_edges.txt --n $n --fref $fref --cycles $settle_cycles --vth [expr {$vdd / 2}] --start $release]

# FIGURES
tokla::figure band $band
tokla::figure f_band_mhz [expr {$f_band / 1e6}]
tokla::figure kvco_mhz_v [expr {$kvco / 1e6}]
tokla::figure icp_ua [expr {$icp * 1e6}]
tokla::figure lock_ppm [tokla::value $lock lock_ppm]
tokla::figure lock_deg [tokla::value $lock lock_deg]
tokla::figure phase_mean_deg [tokla::value $lock phase_mean_deg]
tokla::figure settle_us [tokla::value $lock settle_us]
tokla::figure power_mw [expr {$power * 1e3}]
tokla::figure cpu_s_per_us [expr {$cpu / ($stop * 1e6)}]
