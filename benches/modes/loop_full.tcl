# Whole transistor loop at N = 20 from preset codes, settling on transistors alone

set vdd [tokla::vdd]
set fref 50e6
set n 20
set target [expr {$n * $fref}]
set vmid [expr {0.47 * $vdd}]
set settle_cycles 25
set phase_deg 30
set step 20p

# Release of preset and length of the settling run, in reference cycles. The
# bias and regulator start from their operating point, so preset only has to
# cover the tank's start-up.
set release_cycles 8
set lock_cycles 110

# BAND, KVCO AND PUMP CURRENT AT VMID
source [file join [tokla::root] benches loop_blocks.tcl]
set band [loop::band_search $target]
set levels [list [expr {$vmid - 0.05}] $vmid [expr {$vmid + 0.05}]]
lassign [dict get [loop::osc_levels osc_kvco $band $levels] f] f_low f_band f_high
set kvco [expr {($f_high - $f_low) / 0.1}]
lassign [loop::pump_currents $vmid] icp_up icp_dn
set icp [expr {($icp_up + $icp_dn) / 2}]

# WHOLE LOOP
# Started with uic from the operating point with preset high and the tank
# kicked, as the loop bench's transistor run is
set state [loop::pll_state $band 0]
loop::check_settled $state
set start [loop::pll_start $state [dict create xpll.ap 1.0 xpll.an 0.8]]

proc pll_deck {ref_delay release} {
    global band start
    return "[loop::pll_circuit $band "pwl(0 {vdd} $release {vdd} [expr {$release + 0.2e-9}] 0)" \
        "pulse(0 {vdd} $ref_delay 200p 200p 9.8n 20n)"]
.include $start
.options klu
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
set values [tokla::simulate preset "[pll_deck $quiet 1]
.tran $step [expr {$release + 60e-9}] 0 $step uic
.meas tran t_div when v(clk_div)=[expr {$vdd / 2}] rise=2 td=$release
"]
set t_div [tokla::value $values t_div]

set t_ref [expr {$t_div - $phase_deg / 360.0 / $fref}]
set ref_delay [expr {$quiet + fmod($t_ref - $quiet, 1 / $fref)}]

set stop [expr {$release + $lock_cycles / $fref}]
set from [expr {$stop - $settle_cycles / $fref}]
set values [tokla::simulate loop "[pll_deck $ref_delay $release]
.control
tran $step $stop 0 $step uic
meas tran i_supply avg i(vsupply) from=$from to=$stop
wrdata $folder/loop_edges.txt v(clk_ref) v(clk_div) v(lo)
wrdata $folder/loop_vctrl.txt v(xpll.vctrl)
rusage all
quit
.endc
"]
set power [expr {-[tokla::value $values i_supply] * $vdd}]
set cpu [tokla::cpu_seconds loop]
set cpu_all 0
foreach log [glob -directory $folder -tails osc_*.log] {
    set cpu_all [expr {$cpu_all + [tokla::cpu_seconds [file rootname $log]]}]
}
foreach name {pump pll_core pll_divider pll_op preset loop} {
    set cpu_all [expr {$cpu_all + [tokla::cpu_seconds $name]}]
}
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
tokla::figure cpu_min [expr {$cpu_all / 60.0}]
