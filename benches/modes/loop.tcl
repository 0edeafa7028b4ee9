# Loop at N = 20 in two runs: settling on a fitted behavioural oscillator and divider, then the whole transistor loop
source [file join [tokla::root] benches loop_blocks.tcl]
set tokla::niceness 0
set tokla::yields 0
set tokla::jobs 4

set vdd [tokla::vdd]
set half [expr {$vdd / 2}]
set fref $loop::fref
set period [expr {1.0 / $fref}]
set n $loop::n
set target [expr {$n * $fref}]
set vmid [loop::vmid]
set folder [tokla::need SIGNOFF_DIR]

set lead_deg 30
set settle_cycles 110
set window_cycles 25
set step_deg 4.0
set step_cycle 5

# Transistor run length, and the cycles after the step that the late figures skip. The loop_step mode sets
# both before it sources this file, and CI runs the 12 cycles alone.
if {![info exists transistor_cycles]} {
    set transistor_cycles 12
}
if {![info exists late_cycles]} {
    set late_cycles {}
}

proc cpu {names} {
    set total 0
    foreach name $names {
        set total [expr {$total + [tokla::cpu_seconds $name]}]
    }
    return $total
}

# BAND AND TUNING CURVE
# Each level of the tuning curve is counted in its own run from the kick, as
# the band search counts, and the divider runs beside them, driven at the
# band's frequency, common mode and swing from its search run at vmid.
set band [loop::band_search $target]
set levels {}
foreach offset {-0.2 -0.1 -0.05 0 0.05 0.1 0.2} {
    lappend levels [format %.4f [expr {$vmid + $offset}]]
}
set point [loop::vmid_point $band]
set scripts [list \
    {loop::divider_delay [dict get $point f_hz] [dict get $point common_v] [dict get $point amplitude_v]} \
    {loop::filter_values}]
for {set k 0} {$k < [llength $levels]} {incr k} {
    lappend scripts [list tokla::measure::bands osc_fit$k [list [list $band [lindex $levels $k]]]]
}
lappend scripts [list tokla::measure::vreg_sensitivity osc_kvreg $band [dict get $point vreg_v]]
set results [tokla::parallel {*}$scripts]
lassign $results divider filter
set kvreg [lindex $results end]
set results [lrange $results 0 end-1]

# The tank starts from rest in each level's run and draws less current running than at rest, so the regulator
# is still rising from its operating point when the level is counted (up to 16 mV at fast). The transistor run
# starts at that operating point, so each level is taken back to it with the band's own sensitivity to vreg.
set curve [dict create f {} vreg {} common {} swing {} gate {}]
set rise 0
foreach result [lrange $results 2 end] {
    set level [lindex $result 0]
    set offset [expr {[dict get $level vreg_v] - [dict get $level vreg_start_v]}]
    set rise [expr {max($rise, abs($offset))}]
    dict set level f_hz [expr {[dict get $level f_hz] - $kvreg * $offset}]
    dict lappend curve f [dict get $level f_hz]
    dict lappend curve vreg [dict get $level vreg_v]
    dict lappend curve common [dict get $level common_v]
    dict lappend curve swing [dict get $level amplitude_v]
    dict lappend curve gate [dict get $level fixgate_offset_v]
}
set frequencies [dict get $curve f]
set vreg_levels [dict get $curve vreg]
set common [lindex [dict get $curve common] 3]
set swing [lindex [dict get $curve swing] 3]
set loop::start_gate_offset [lindex [dict get $curve gate] 3]
tokla::figure start_gate_offset_mv [expr {1e3 * $loop::start_gate_offset}]
tokla::figure fit_vreg_rise_mv [expr {1e3 * $rise}]
tokla::figure kvreg_mhz_v [expr {$kvreg / 1e6}]
set osc_runs {}
foreach log [glob -nocomplain -directory $folder -tails osc_*.log] {
    lappend osc_runs [file rootname $log]
}

# DIVIDER DELAY AND FILTER
set divider_delay [tokla::value $divider delay_s]
set edge [tokla::value $divider edge_s]
lassign $filter r c1 c2

# SETTLING RUN
# pll_control runs in manual mode with the band found above. A pre-run up to
# the release gives the divider edges under preset, and the reference and the
# release it times are then moved together so that the first edge after
# release is a divider edge lead_deg ahead of the reference. The tune pole is
# left out of the lag, so the behavioural loop has the divider's delay alone.
# The whole loop's operating point and the transistor run's pre-run need the
# band and the tuning curve alone, so they run beside the settling run.
set vctrl_curve [loop::interpolate $frequencies $levels $target]
set settling {
    set logic [file join $folder control]
    exec iverilog -g2012 -I [file join [tokla::root] rtl] -o $logic -P manual_control.BAND=$band \
        -P manual_control.TRIM=$loop::trim -P manual_control.CHANNEL=$n \
        [file join [tokla::root] benches logic manual_control.sv] [file join [tokla::root] rtl pll_control.sv]

    # The pre-run stops once preset has fallen, because only the edges up to the release are read. Forty
    # periods remain the limit, so a release that never comes still fails in model.edges.
    set first_edge 2e-9
    set pre_stop [expr {40 * $period}]
    tokla::simulate settle_pre "[loop::settle_deck $levels $frequencies $divider_delay $edge $logic $first_edge]
.control
stop when v(preset) < [expr {0.1 * $vdd}]
tran 20p $pre_stop 0 400p
wrdata $folder/settle_pre.txt v(clk_ref) v(clk_div) v(preset)
rusage all
quit
.endc
"
    set placement [tokla::python {} -m model.edges release $folder/settle_pre.txt --fref $fref --vth $half --lead $lead_deg]
    set release [expr {[tokla::value $placement release_s] + [tokla::value $placement shift_s]}]
    set ref_delay [expr {$first_edge + [tokla::value $placement shift_s]}]

    set settle_stop [expr {$release + $settle_cycles * $period}]
    set last [expr {$settle_stop - $period}]
    set values [tokla::simulate settle "[loop::settle_deck $levels $frequencies $divider_delay $edge $logic $ref_delay]
.control
tran 20p $settle_stop 0 400p
meas tran vctrl_end avg v(vctrl) from=$last to=$settle_stop
meas tran vc1_end avg v(xfilter.c1) from=$last to=$settle_stop
meas tran vref_end avg v(vref) from=$last to=$settle_stop
meas tran ngf_end avg v(xbias.ngf) from=$last to=$settle_stop
meas tran band3_end find v(band3) at=$last
meas tran band2_end find v(band2) at=$last
meas tran band1_end find v(band1) at=$last
meas tran band0_end find v(band0) at=$last
meas tran buffer_delay when v(clk_ref)=$half rise=3
wrdata $folder/settle_edges.txt v(clk_ref) v(clk_div)
wrdata $folder/settle_vctrl.txt v(vctrl)
wrdata $folder/settle_flags.txt v(lock) v(preset) v(phase_ok)
wrdata $folder/settle_pump.txt v(clk_div) v(up) v(dn)
rusage all
quit
.endc
"]
}
lassign [tokla::parallel $settling {
    set state [loop::pll_state $band]
    loop::first_divider_edge $band $state $vctrl_curve $common $swing
}] values first_div
set settle_cpu [cpu {settle_pre settle}]

set logic_band 0
foreach bit {3 2 1 0} {
    if {[tokla::value $values band${bit}_end] > $half} {
        set logic_band [expr {$logic_band | (1 << $bit)}]
    }
}
if {$logic_band != $band} {
    tokla::fail "settle: pll_control drove band $logic_band, the bench found band $band"
}
set vctrl_lock [tokla::value $values vctrl_end]
set vc1_lock [tokla::value $values vc1_end]
set settle_bias [dict create xpll.vref [tokla::value $values vref_end] xpll.xbias.ngf [tokla::value $values ngf_end]]
# The source's 200 ps edge crosses half its swing 100 ps after it starts
set buffer_delay [expr {[tokla::value $values buffer_delay] - ($ref_delay + 2 * $period + 100e-12)}]

set settle [tokla::python {2} -m model.edges lock $folder/settle_edges.txt --n $n --fref $fref \
    --cycles $window_cycles --vth $half --start $release --columns "v(clk_ref) v(clk_div)" --lo none]
set flags "v(lock) v(preset) v(phase_ok)"
set lock [tokla::python {} -m model.edges flag $folder/settle_flags.txt --column v(lock) --columns $flags --vth $half]
set lock_at [tokla::value $lock rise_s]
set pump_columns "v(clk_div) v(up) v(dn)"
set skip [expr {$settle_stop - $window_cycles * $period}]
set detector_delay [tokla::value [tokla::python {} -m model.edges stage $folder/settle_pump.txt \
    --columns $pump_columns --source v(clk_div) --target v(dn) --vth $half --skip $skip] delay_s]
set reset [tokla::value [tokla::python {} -m model.edges stage $folder/settle_pump.txt \
    --columns $pump_columns --source v(up) --target v(up) --falling --rising-source --vth $half \
    --skip $skip] delay_s]

# PUMP CURRENTS AT THE LOCKED CONTROL VOLTAGE
lassign [loop::pump_currents $vctrl_lock] icp_up icp_dn

# TRANSISTOR RUN
tokla::figure start_gate_shift_mv [expr {1e3 * $loop::start_gate_shift}]
set transistor [loop::transistor_run $band $state $first_div $vctrl_lock $vc1_lock $common $swing \
    [tokla::value $settle phase_mean_deg] $buffer_delay $c1 $c2 $step_deg $step_cycle $transistor_cycles]
set transistor_cpu [dict get $transistor cpu]
set power [dict get $transistor power]
set cycles [dict get $transistor cycles]

# The start state's bias against the settling run's, whose bias is on transistors as well
set state [loop::read_nodes [dict get $transistor state]]
set bias_offset 0
dict for {node settled} $settle_bias {
    set bias_offset [expr {max($bias_offset, abs([dict get $state $node] - $settled))}]
}

# MODEL AGREEMENT
set late_options {}
if {$late_cycles ne ""} {
    set late_options [list --late-from $late_cycles]
}

# A later reference edge is a divider that leads, which the model counts negative. The response to the step
# is the stepped run less the unstepped one, so the drift that both share while the tail gate and the
# regulator settle drops out.
set agreement [tokla::python {} -m model.agreement $folder/pll_cycles.csv $folder/pll_unstepped_cycles.csv \
    --fref $fref --n $n \
    --levels $levels --frequencies $frequencies --vctrl $vctrl_lock --icp-up $icp_up --icp-dn $icp_dn \
    --r $r --c1 $c1 --c2 $c2 --delay [expr {$divider_delay + $detector_delay}] --reset $reset \
    --step-cycle $step_cycle --step [expr {-$step_deg}] --offset-ppm [tokla::value $cycles offset_ppm] \
    --lock-phase [tokla::value $settle phase_mean_deg] --table $folder/model_step.csv {*}$late_options]

# FIGURES
set blocks_cpu [cpu [concat $osc_runs divider filter pump]]

tokla::figure band $band
tokla::figure f_band_mhz [expr {[lindex $frequencies 3] / 1e6}]
tokla::figure kvco_mhz_v [expr {([lindex $frequencies 4] - [lindex $frequencies 2]) / 0.1e6}]
tokla::figure vreg_shift_mv [expr {1e3 * ([lindex $vreg_levels end] - [lindex $vreg_levels 0])}]
tokla::figure divider_delay_ps [expr {$divider_delay * 1e12}]
tokla::figure r_kohm [expr {$r / 1e3}]
tokla::figure c1_pf [expr {$c1 * 1e12}]
tokla::figure c2_pf [expr {$c2 * 1e12}]

tokla::figure lock_ppm [tokla::value $settle lock_ppm]
tokla::figure lock_deg [tokla::value $settle lock_deg]
tokla::figure phase_mean_deg [tokla::value $settle phase_mean_deg]
tokla::figure settle_us [tokla::value $settle settle_us]
tokla::figure lock_us [expr {($lock_at - $release) * 1e6}]
tokla::figure vctrl_lock_v $vctrl_lock
tokla::figure pre_vctrl_offset_mv [expr {1e3 * ($vctrl_lock - $vctrl_curve)}]

tokla::figure icp_up_ua [expr {$icp_up * 1e6}]
tokla::figure icp_dn_ua [expr {$icp_dn * 1e6}]
tokla::figure count_errors [tokla::value $cycles count_errors]
tokla::figure wrong_sign [tokla::value $cycles wrong_sign]
tokla::figure transistor_offset_ppm [tokla::value $cycles offset_ppm]
tokla::figure model_error_pct [tokla::value $agreement model_error_pct]
tokla::figure unstepped_drift_deg [tokla::value $agreement unstepped_drift_deg]
tokla::figure model_unstepped_drift_deg [tokla::value $agreement model_unstepped_drift_deg]
tokla::figure pre_step_split_deg [tokla::value $agreement pre_step_split_deg]
if {$late_cycles ne ""} {
    tokla::figure transistor_cycles $transistor_cycles
    tokla::figure late_from_cycle [expr {$step_cycle + $late_cycles}]
    foreach name {model_error_late_pct count_errors_late wrong_sign_late judged_late} {
        tokla::figure $name [tokla::value $agreement $name]
    }
}
tokla::figure power_mw [expr {$power * 1e3}]
tokla::figure start_bias_offset_mv [expr {$bias_offset * 1e3}]

tokla::figure cpu_blocks_s $blocks_cpu
tokla::figure cpu_settle_s $settle_cpu
tokla::figure cpu_transistor_s $transistor_cpu
tokla::figure cpu_common_s [dict get $transistor cpu_common]
tokla::figure cpu_stepped_s [dict get $transistor cpu_stepped]
tokla::figure cpu_unstepped_s [dict get $transistor cpu_unstepped]
tokla::figure cpu_min [expr {($blocks_cpu + $settle_cpu + $transistor_cpu) / 60.0}]

# The lock figures hold only if lock rose and held through the whole window
if {![tokla::value $lock held] || $lock_at > $settle_stop - $window_cycles * $period} {
    tokla::fail "settle: lock rose at [expr {$lock_at * 1e6}] us and held [tokla::value $lock held], not through the last $window_cycles cycles"
}
