# Reference spur of the detector, pump and filter in lock, with the oscillator's measured gain

source [file join [tokla::root] benches measure.tcl]

set vdd [tokla::vdd]
set fref 50e6
set n 20
set target [expr {$n * $fref}]
set vmid [tokla::measure::vmid]
set delta 0.05
set settle_cycles 30
set window_cycles 20
set harmonics 10

# 200 steps a reference cycle; the pump's switching edges get finer steps from the truncation error
set step 100p

# BAND AND GAIN OF THE CHANNEL
# The two bands that the typical-corner estimate puts either side of the channel are measured at vmid and
# 50 mV either side. A miss of the estimate moves the pair one band and measures again.
proc band_pair {low} {
    global vmid delta
    set points {}
    foreach band [list $low [expr {$low + 1}]] {
        foreach vctrl [list [expr {$vmid - $delta}] $vmid [expr {$vmid + $delta}]] {
            lappend points [list $band $vctrl]
        }
    }
    return [tokla::measure::bands spur_bands_$low $points]
}

set low 0
for {set band 0} {$band < 15} {incr band} {
    if {[tokla::measure::expected_hz [expr {$band + 1}]] < $target} {
        set low $band
        break
    }
}
set tried {}
while 1 {
    lappend tried $low
    set points [band_pair $low]
    set f_first [dict get [lindex $points 1] f_hz]
    set f_second [dict get [lindex $points 4] f_hz]
    if {$f_first < $target && $low > 0} {
        set next [expr {$low - 1}]
    } elseif {$f_second > $target && $low < 14} {
        set next [expr {$low + 1}]
    } else {
        break
    }
    if {[lsearch $tried $next] >= 0} {
        tokla::fail "band search for $target Hz does not converge between bands $low and $next"
    }
    set low $next
}
set chosen [expr {abs($f_first - $target) <= abs($f_second - $target) ? 0 : 3}]
lassign [lrange $points $chosen [expr {$chosen + 2}]] below centre above
set band [dict get $centre band]
set f_band [dict get $centre f_hz]
set kvco [expr {([dict get $above f_hz] - [dict get $below f_hz]) / (2 * $delta)}]
if {$kvco <= 0} {
    tokla::fail "band $band does not tune upward with vctrl (Kvco [expr {$kvco / 1e6}] MHz/V)"
}
set vlock [expr {$vmid + ($target - $f_band) / $kvco}]

# LOOP IN LOCK
# The oscillator and divider are one phase node: phase holds the divider's lead on the reference in
# cycles, so it stays near zero and the simulator's tolerances apply to the error and not to a phase
# that grows without bound. Its edge is squared by a copy of the counters' output stage.
set t_ref 10e-9
set stop [expr {$t_ref + ($settle_cycles + $window_cycles) / $fref}]
set folder [tokla::need SIGNOFF_DIR]
set values [tokla::measure::simulate spur "
.subckt divider_output vdd vss in clk_div
* TSPC output stage of the counters, then their 1u/2u clk_div inverter
XMP1 div_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 div_b in n1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMP3 clk_div div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 clk_div div_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vfast fast_start 0 0
voff off 0 0

* REFERENCE
vsource source 0 pulse(0 {vdd} [expr {$t_ref - 100e-12}] 200p 200p 9.8n 20n)
rsource source ref 50
xref vdd 0 ref clk_ref ref_buffer

* OSCILLATOR AND DIVIDER
bphase 0 phase i=([format %.6e $f_band] + [format %.6e $kvco]*(v(vctrl) - [format %.6f $vmid]))/$n - $fref
cphase phase 0 1
bdivider divider 0 v={vdd}/2*(1 + tanh(60*sin(2*pi*($fref*(time - $t_ref) + v(phase)))))
xdivider vdd 0 divider clk_div divider_output

* DETECTOR, PUMP AND FILTER
* The detector alone is cleared for the first 5 ns. Preset on the pump and filter would drive vctrl to vmid.
vclear clear 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
xpfd vdd 0 clk_ref clk_div clear up upb dn dnb phase_ok pfd
xpump vdd 0 icp up upb dn dnb off vctrl charge_pump
xfilter vdd 0 vctrl vmid off loop_filter
xwindow vdd 0 vctrl ib_aux vctrl_low vctrl_high window_comparator
xbias vdd 0 enable fast_start ib_osc ib_trim ib_aux icp vref vmid bias
vib_osc ib_osc 0 0.9
vib_trim ib_trim 0 0.9
* gate of the tune stage's 10/0.5 input device
ctune vctrl 0 30f

* WIRE LOADS OF THE PLL
cw_clk_ref clk_ref 0 15f
cw_clk_div clk_div 0 20f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_phase_ok phase_ok 0 5f
cw_vctrl vctrl 0 30f
cw_filter_c1 xfilter.c1 0 0.5p
cw_pump_dummy xpump.vdum 0 45f
cw_pump_replica xpump.rep 0 0.1p
cw_icp icp 0 20f
cw_ib_aux ib_aux 0 40f
cw_vref vref 0 20f
cw_vmid vmid 0 20f

.ic v(phase)=0 v(vctrl)=$vlock v(xfilter.c1)=$vlock v(xfilter.r1)=$vlock
.options method=trap
.control
tran 10p $stop 0 $step
wrdata $folder/spur.txt v(clk_ref) v(clk_div) v(vctrl)
rusage time
quit
.endc
"]
set spur [tokla::python {} -m model.spur $folder/spur.txt --kvco $kvco --fref $fref \
    --cycles $window_cycles --harmonics $harmonics --vth [expr {$vdd / 2}]]

# FIGURES
tokla::figure band $band
tokla::figure f_band_mhz [expr {$f_band / 1e6}]
tokla::figure kvco_mhz_v [expr {$kvco / 1e6}]
tokla::figure vctrl_lock_v $vlock
tokla::figure spur_dbc [tokla::value $spur spur_dbc]
tokla::figure spur_harmonic [tokla::value $spur spur_harmonic]
tokla::figure ripple_uv [expr {1e3 * [tokla::value $spur ripple_mv]}]
tokla::figure phase_offset_ps [tokla::value $spur phase_offset_ps]
tokla::figure cpu_s [tokla::measure::cpu_seconds]
