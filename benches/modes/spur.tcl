# Reference spur of the detector, pump and filter in lock, with the oscillator's measured gain

source [file join [tokla::root] benches measure.tcl]

set vdd [tokla::vdd]
set fref 50e6
set n 20
set target [expr {$n * $fref}]
set vmid [tokla::measure::vmid]
set delta 0.05
set offset_cycles 30
set settle_cycles 20
set window_cycles 10
set harmonics 10

# BAND AND GAIN OF THE CHANNEL
# The two bands that the typical-corner estimate puts either side of the channel are measured at vmid and
# 50 mV either side. The pair moves one band only when the step between them predicts that the next band
# lies nearer the channel, so a band a few MHz past the channel costs no second run.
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

# The estimate runs about 14 % below the drawn core's bands near the channel (band 6 at tt, 3 at slow, 9 at
# fast), so the nominal run starts where the next band's estimate lies 12.5 % below the channel, on its own
# pair. A mismatch sample starts where it is 3 % below and walks up. Its band spreads over 4 to 6 at tt, and
# a sample started above its pair can stop one pair higher with the same band counted in another deck.
set margin [expr {[tokla::measure::mismatch_run] ? 0.97 : 0.875}]
set low 0
for {set band 0} {$band < 15} {incr band} {
    if {[tokla::measure::expected_hz [expr {$band + 1}]] < $margin * $target} {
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
    if {$f_second >= $f_first} {
        tokla::fail "band [expr {$low + 1}] is not below band $low at vmid"
    }
    set ratio [expr {$f_first / $f_second}]
    if {$low > 0 && abs($f_first * $ratio - $target) < abs($f_first - $target)} {
        set next [expr {$low - 1}]
    } elseif {$low < 14 && abs($f_second / $ratio - $target) < abs($f_second - $target)} {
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
    tokla::fail "band $band does not tune upward with vctrl (Kvco [format %.4g [expr {$kvco / 1e6}]] MHz/V)"
}
set side [expr {$target >= $f_band ? $above : $below}]
set slope [expr {abs([dict get $side f_hz] - $f_band) / $delta}]
set vlock [expr {$vmid + ($target - $f_band) / $slope}]

# LOOP IN LOCK
# The behavioural oscillator and divider take the measured band as a table of seven levels over vmid +-50 mV,
# linear between the three measured points and beyond them. The lag (tune pole and divider delay) barely
# touches a 2 MHz loop, and the spur is read from vctrl ahead of it, so the default of 1 ns is kept. An edge of
# 100 ps gives div_b 80 ps (10 to 90 %), near the 45 to 90 ps of the counters' own div_b at the three corners
# with the LO buffer driven at 1 GHz.
set table {}
for {set k 0} {$k < 7} {incr k} {
    set distance [expr {$delta * ($k - 3) / 3.0}]
    set side [expr {$distance >= 0 ? $above : $below}]
    set f_level [expr {$f_band + abs($distance) / $delta * ([dict get $side f_hz] - $f_band)}]
    append table [format " v%d=%.6f f%d=%.6e" [expr {$k + 1}] [expr {$vmid + $distance}] [expr {$k + 1}] $f_level]
}

# The divider's first rising edge comes half a period after the start, so the reference edge is placed there.
# A run ends 0.6 of a cycle after its last reference edge, which then has its divider edge.
set t_ref [expr {0.5 / $fref}]
set start [expr {$t_ref - 100e-12}]
set folder [tokla::need SIGNOFF_DIR]

proc loop_run {name cycles step ref_shift} {
    global fref n table t_ref start vlock folder
    set stop [expr {$t_ref + ($cycles + 0.6) / $fref}]
    tokla::measure::simulate $name "
.include [tokla::root]/benches/behavioural/vco_divider.sp
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vfast fast_start 0 0
voff off 0 0

* REFERENCE
vsource source 0 pulse(0 {vdd} [expr {$start + $ref_shift}] 200p 200p 9.8n 20n)
rsource source ref 50
xref vdd 0 ref clk_ref ref_buffer

* OSCILLATOR AND DIVIDER
xvco vdd 0 vctrl clk_div vco_divider n=$n$table lag=1n edge=100p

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

* C1 is left to the operating point, which holds it where the filter's leakage balances the current in R
.ic v(xvco.tuned)=$vlock v(vctrl)=$vlock
.options method=trap klu
.control
tran 10p $stop 0 $step
wrdata $folder/$name.txt v(clk_ref) v(clk_div) v(vctrl)
rusage time
quit
.endc
"
}

# STATIC PHASE OFFSET
# The offset that nulls the pump's mismatch and the filter's leakage builds up through the loop's slow
# pole-zero tail, and until it has, the net charge of every cycle reads as ripple. A first run at 50 steps a
# cycle finds the offset, and the measured run starts on it, with the reference moved by the difference.
loop_run spur_offset $offset_cycles 400p 0
set offset [tokla::python {} -m model.spur offset $folder/spur_offset.txt --fref $fref --last 10 \
    --vth [expr {$vdd / 2}]]
set ref_shift [expr {1e-12 * ([tokla::value $offset first_ps] - [tokla::value $offset last_ps])}]

# SPUR
# 200 steps a reference cycle. The pump's switching edges get finer steps from the truncation error.
loop_run spur [expr {$settle_cycles + $window_cycles}] 100p $ref_shift
set spur [tokla::python {} -m model.spur spur $folder/spur.txt --kvco $kvco --fref $fref \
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
