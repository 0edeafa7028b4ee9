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
# the 0.2 % allowed on the tail current for the bypass switch and the regulator's own settling
set tolerance 1e-3

set vdd [tokla::vdd]
set half [expr {$vdd / 2}]
set folder [tokla::need SIGNOFF_DIR]

# CIRCUIT
# Bias, regulator and tune as in osc, with the osc_core diodes, replicas and common-mode divider, both OTA
# tails on kit devices and a kit sink for the rest of the oscillator. vctrl sits at vmid, where preset holds
# it through the trim and the search.
proc circuit {} {
    return "
.options method=trap klu
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
rfast fast_source fast_start 100

xbias vdd_bias 0 enable fast_start ib_sink ib_trim ib_aux icp vref vmid bias
xldo vdd 0 enable vref ib_aux vreg_ldo vreg_ok ldo
vprobe_vreg vreg_ldo vreg 0
vprobe_osc ib_osc ib_sink 0
xtune vreg 0 fast_start vmid ib_osc ifix fixgate cmref itune tune

* osc_core diodes with their replicas and the common-mode reference
xfix_replica ifix cmref fix_replica 0 sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.3 ad=1.885 as=1.885 pd=13.58 ps=13.58
xfix_diode fix_replica ifix 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
xsteer_replica itune cmref steer_replica 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsteer_diode steer_replica itune 0 0 sky130_fd_pr__nfet_01v8 w=8.75 l=0.5 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 m=8
xtop vreg cmref 0 sky130_fd_pr__res_high_po w=2.85 l=34
xbottom cmref 0 0 sky130_fd_pr__res_high_po w=2.85 l=64

* OTA tails, each under a stand-in of its input pair at balance
* Both tails are placed because their gates set the load of fixgate and itune. The first carries the probes.
xinput1 vreg cmref tail1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=18
vprobe_fixed tail1 fixed_drain 0
vprobe_steered tail1 steered_drain 0
xfixed1 fixed_drain fixgate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=90
xsteered1 steered_drain itune 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=21
xinput2 vreg cmref tail2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=18
xfixed2 tail2 fixgate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=90
xsteered2 tail2 itune 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=21

* trim_dac copies of both diodes at code 15
xtrim_fixed vreg fixgate 0 0 sky130_fd_pr__nfet_01v8 w=3.33 l=0.5 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 m=19
xtrim_steered vreg itune 0 0 sky130_fd_pr__nfet_01v8 w=0.78 l=0.5 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 m=19

* other bias receivers and the rest of the oscillator
* 5.25 mA beside the tails, the dummy branch and the diodes puts about 12.5 mA on vreg, the largest current
* that the regulator is sized for.
[tokla::measure::regulator_load 5.25e-3]

* wire loads
cw_tune_plate vreg 0 1p
cw_vmid vmid 0 20f
cw_ib_osc ib_osc 0 20f
cw_itune itune 0 20f
cw_ifix ifix 0 10f
cw_fixgate fixgate 0 20f
cw_cmref cmref 0 20f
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
let fixed_settled = i(vprobe_fixed)
let steered_settled = i(vprobe_steered)
let vreg_settled = v(vreg)
let ivreg_settled = i(vprobe_vreg)
let ibias_settled = i(vbias)
print ib_osc_settled fixed_settled steered_settled vreg_settled ivreg_settled ibias_settled
rusage time
quit
.endc
"
}

# Corner of the gate filter, from the fixed diode's gate to the tail gates, both against vss
proc filter_corner {} {
    tokla::measure::simulate startup_filter "
venable enable 0 {vdd}
vfast fast_source 0 0
iinject 0 ifix dc 0 ac 1u
[circuit]
.control
ac dec 20 10 1e6
let gain = db(v(fixgate) / v(ifix))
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
let tail = i(vprobe_fixed) + i(vprobe_steered)
wrdata $file i(vprobe_osc) tail i(vprobe_fixed) i(vprobe_steered)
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
set settled(fixed) [tokla::value $operating fixed_settled]
set settled(steered) [tokla::value $operating steered_settled]
set settled(tail) [expr {$settled(fixed) + $settled(steered)}]

# The operating point has the bypass off, and the bypass's own junction leakage then pulls fixgate through the
# filter resistor over about 0.1 ms, long after the search. The tail is judged against its value with the
# bypass held, and that leakage step is reported beside it.
set handle [open $held_file r]
set last [lindex [split [string trim [read $handle]] \n] end]
close $handle
foreach {share column} {tail 1 fixed 2 steered 3} {
    set value [lindex $last [expr {2 * $column + 1}]]
    if {![tokla::measure::is_number $value]} {
        tokla::fail "startup: unreadable last line of $held_file: $last"
    }
    set leak($share) [expr {$settled($share) - $value}]
    set settled($share) $value
}
set ib_osc_ready [tokla::measure::settling_time $held_file 0 $ib_osc_settled $tolerance $ok_rise]
set tail_ready [tokla::measure::settling_time $held_file 1 $settled(tail) $tolerance $ok_rise]

# SEQUENCE WITH THE RELEASE
# The first trim step is judged at its end, and the search may run its full length.
set release [tokla::measure::release_time $enable_at $period $ok_rise $sync_stages $settle_cycles $least_cycles]
set trim_judged [expr {$release + $trim_step_cycles * $period}]
set search_end [expr {$release + ($trim_cycles + $search_cycles) * $period}]
set stop [expr {$search_end + 0.1e-6}]
set measures ""
foreach share {tail fixed steered} {
    append measures "meas tran ${share}_trim find $share at=$trim_judged
meas tran ${share}_search find $share at=$search_end
meas tran ${share}_high max $share from=$trim_judged to=$search_end
meas tran ${share}_low min $share from=$trim_judged to=$search_end
"
}
set sequence [tokla::measure::simulate startup_sequence "
[enable_source]
vfast fast_source 0 pwl(0 0 $enable_at 0 [expr {$enable_at + 200e-12}] {vdd} $release {vdd} [expr {$release + 200e-12}] 0)
[circuit]
.control
tran 2n $stop
meas tran ib_osc_release find i(vprobe_osc) at=$release
let fixed = i(vprobe_fixed)
let steered = i(vprobe_steered)
let tail = fixed + steered
$measures
rusage time
quit
.endc
"]

# FIGURES
# The tail is one OTA tail, the fixed share through fixgate and the steered share together.
tokla::figure t_vref_us [expr {1e6 * ([tokla::value $values vref_settled] - $enable_at)}]
tokla::figure t_vreg_ok_us [expr {1e6 * ($ok_rise - $enable_at)}]
tokla::figure vreg_v [tokla::value $operating vreg_settled]
tokla::figure ivreg_ma [expr {1e3 * [tokla::value $operating ivreg_settled]}]
tokla::figure ibias_ua [expr {1e6 * [tokla::value $operating ibias_settled]}]
tokla::figure filter_corner_khz [expr {[tokla::value $filter corner] / 1e3}]
tokla::figure ib_osc_settle_cycles [expr {($ib_osc_ready - $ok_rise) / $period}]
tokla::figure tail_settle_cycles [expr {($tail_ready - $ok_rise) / $period}]
tokla::figure release_us [expr {1e6 * ($release - $enable_at)}]
tokla::figure ib_osc_release_pct [expr {100 * [tokla::measure::worst_deviation $ib_osc_settled \
    [list [tokla::value $sequence ib_osc_release]]]}]
tokla::figure tail_leak_pct [expr {100 * $leak(tail) / $settled(tail)}]
foreach share {tail fixed steered} {
    tokla::figure ${share}_ua [expr {1e6 * $settled($share)}]
    tokla::figure ${share}_trim_pct [expr {100 * [tokla::measure::worst_deviation $settled($share) \
        [list [tokla::value $sequence ${share}_trim]]]}]
    tokla::figure ${share}_search_pct [expr {100 * [tokla::measure::worst_deviation $settled($share) \
        [list [tokla::value $sequence ${share}_search]]]}]
    tokla::figure ${share}_worst_pct [expr {100 * [tokla::measure::worst_deviation $settled($share) \
        [list [tokla::value $sequence ${share}_high] [tokla::value $sequence ${share}_low]]]}]
}
tokla::figure cpu_s [tokla::measure::cpu_seconds]
