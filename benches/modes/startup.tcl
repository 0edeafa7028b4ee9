source [file join [tokla::root] benches measure.tcl]

# SEQUENCE
# Reference edge 0 raises enable and fast_start. The step lengths are those of pll_control.
# fast_start is held 64 cycles past the synchronised vreg_ok, because ib_osc needs up to 50 cycles
# after vreg_ok to come within 0.1 % (slow with low passives).
set enable_at 0.2e-6
set period 20e-9
set sync_stages 2
set settle_cycles 64
set least_cycles 25
set trim_step_cycles 16
set trim_cycles [expr {4 * $trim_step_cycles}]
set search_cycles 450
set hold_stop 8e-6

# ib_osc must be this close to its settled value when fast_start falls, which leaves the other half of
# the 0.2 % allowed on itune for the bypass switch and the regulator's own settling
set tolerance 1e-3

set vdd [tokla::vdd]
set half [expr {$vdd / 2}]
set folder [tokla::need SIGNOFF_DIR]

# CIRCUIT
# Bias, regulator and tune as in osc, with the osc_core itune diode and a kit sink for the oscillator at its
# largest current. vctrl sits at vmid, where preset holds it through the trim and the search.
proc circuit {} {
    return "
.options method=trap klu
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
rfast fast_source fast_start 100

xbias vdd_bias 0 enable fast_start ib_sink ib_trim ib_aux icp vref vmid bias
xldo vdd 0 enable vref ib_aux vreg vreg_ok ldo
vprobe_osc ib_osc ib_sink 0
xtune vreg 0 fast_start vmid ib_osc itune tune

* osc_core itune diode and its common-mode reference
vprobe_tune itune itune_core 0
xreplica itune_core cmref treplica 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode treplica itune_core 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
xtop vreg cmref 0 sky130_fd_pr__res_high_po w=0.35 l=34
xbottom cmref 0 0 sky130_fd_pr__res_high_po w=0.35 l=64

* other bias receivers and the oscillator stand-in at its largest current
[tokla::measure::regulator_load 10e-3]

* wire loads
cw_tune_plate vreg 0 1p
cw_vmid vmid 0 20f
cw_ib_osc ib_osc 0 20f
cw_itune itune 0 20f
"
}

proc enable_source {} {
    global enable_at
    return "ven en_source 0 pulse(0 {vdd} $enable_at 200p 200p 1 2)\nren en_source enable 100"
}

# SETTLED CIRCUIT
proc settled {} {
    tokla::measure::simulate startup_settled "
venable enable 0 {vdd}
vfast fast_source 0 0
[circuit]
.control
op
let ib_osc_settled = i(vprobe_osc)
let itune_settled = i(vprobe_tune)
let vreg_settled = v(vreg)
let ibias_settled = i(vbias)
print ib_osc_settled itune_settled vreg_settled ibias_settled
rusage time
quit
.endc
"
}

# Corner of the gate filter, from the XPb gate to the XPbase gate, both against vreg
proc filter_corner {} {
    tokla::measure::simulate startup_filter "
venable enable 0 {vdd}
vfast fast_source 0 0
iinject ib_osc 0 dc 0 ac 1u
[circuit]
.control
ac dec 20 10 1e6
let gain = db((v(xtune.base_gate) - v(vreg)) / (v(ib_osc) - v(vreg)))
meas ac corner when gain=-3.0103
rusage time
quit
.endc
"
}

# FAST_START HELD
# The sequence is the same up to the release, so a run that never releases gives vreg_ok and the
# settling of ib_osc.
proc held {} {
    global enable_at hold_stop half folder
    set file [file join $folder startup_held.txt]
    file delete $file
    set values [tokla::measure::simulate startup_held "
[enable_source]
vfast fast_source 0 pulse(0 {vdd} $enable_at 200p 200p 1 2)
[circuit]
.control
tran 2n $hold_stop
meas tran vref_final find v(vref) at=$hold_stop
let vref_error = abs(v(vref) - vref_final) - 0.01 * vref_final
meas tran vref_settled when vref_error=0 cross=last
meas tran ok_rise when v(vreg_ok)=$half rise=1
wrdata $file i(vprobe_osc) i(vprobe_tune)
rusage time
quit
.endc
"]
    return [list $values $file]
}

# RUNS
lassign [tokla::parallel settled filter_corner held] operating filter held
lassign $held values held_file
set ok_rise [tokla::value $values ok_rise]
set ib_osc_settled [tokla::value $operating ib_osc_settled]
set itune_settled [tokla::value $operating itune_settled]
set ib_osc_ready [tokla::measure::settling_time $held_file 0 $ib_osc_settled $tolerance $ok_rise]
set itune_ready [tokla::measure::settling_time $held_file 1 $itune_settled $tolerance $ok_rise]

# SEQUENCE WITH THE RELEASE
# The first trim step is judged at its end, and the search may run its full length.
set release [tokla::measure::release_time $enable_at $period $ok_rise $sync_stages $settle_cycles $least_cycles]
set trim_judged [expr {$release + $trim_step_cycles * $period}]
set search_end [expr {$release + ($trim_cycles + $search_cycles) * $period}]
set stop [expr {$search_end + 0.1e-6}]
set sequence [tokla::measure::simulate startup_sequence "
[enable_source]
vfast fast_source 0 pwl(0 0 $enable_at 0 [expr {$enable_at + 200e-12}] {vdd} $release {vdd} [expr {$release + 200e-12}] 0)
[circuit]
.control
tran 2n $stop
meas tran ib_osc_release find i(vprobe_osc) at=$release
meas tran itune_trim find i(vprobe_tune) at=$trim_judged
meas tran itune_search find i(vprobe_tune) at=$search_end
meas tran itune_high max i(vprobe_tune) from=$trim_judged to=$search_end
meas tran itune_low min i(vprobe_tune) from=$trim_judged to=$search_end
rusage time
quit
.endc
"]

# FIGURES
tokla::figure t_vref_us [expr {1e6 * ([tokla::value $values vref_settled] - $enable_at)}]
tokla::figure t_vreg_ok_us [expr {1e6 * ($ok_rise - $enable_at)}]
tokla::figure vreg_v [tokla::value $operating vreg_settled]
tokla::figure ibias_ua [expr {1e6 * [tokla::value $operating ibias_settled]}]
tokla::figure filter_corner_khz [expr {[tokla::value $filter corner] / 1e3}]
tokla::figure ib_osc_settle_cycles [expr {($ib_osc_ready - $ok_rise) / $period}]
tokla::figure itune_settle_cycles [expr {($itune_ready - $ok_rise) / $period}]
tokla::figure release_us [expr {1e6 * ($release - $enable_at)}]
tokla::figure ib_osc_release_pct [expr {100 * [tokla::measure::worst_deviation $ib_osc_settled \
    [list [tokla::value $sequence ib_osc_release]]]}]
tokla::figure itune_ua [expr {1e6 * $itune_settled}]
tokla::figure itune_trim_pct [expr {100 * [tokla::measure::worst_deviation $itune_settled \
    [list [tokla::value $sequence itune_trim]]]}]
tokla::figure itune_search_pct [expr {100 * [tokla::measure::worst_deviation $itune_settled \
    [list [tokla::value $sequence itune_search]]]}]
tokla::figure itune_worst_pct [expr {100 * [tokla::measure::worst_deviation $itune_settled \
    [list [tokla::value $sequence itune_high] [tokla::value $sequence itune_low]]]}]
tokla::figure cpu_s [tokla::measure::cpu_seconds]
