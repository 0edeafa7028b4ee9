# The amplitude trim of pll_control on the transistor oscillator, from reset to the start of the band search

source [file join [tokla::root] benches measure.tcl]

set vdd [tokla::vdd]
set vmid [tokla::measure::vmid]
set folder [tokla::need SIGNOFF_DIR]
set params [file join [tokla::root] rtl pll_control_params.svh]
set band [expr {int([tokla::value [tokla::python {} -m model.sequence kept-trim --params $params] trim_band])}]

# REFERENCE CLOCK
# The logic counts its steps in reference cycles, so a 200 MHz clock runs fast_start for 125 ns and each trim
# step for 80 ns, where the chip takes 500 ns and 320 ns. The tank's peak settles within about 30 ns of a code
# change. At tt the trim_slow design bench (100 MHz) takes the same four decisions and keeps the same code, and at
# both clocks amp_ok holds one level from the first edge of every step to its sample. fixgate is left 0.35 mV
# lower at 100 MHz and the kept code runs 0.4 % slower there, so f_kept_mhz and fixgate_v follow the clock.
if {![info exists clock_hz]} {
    set clock_hz 200e6
}
set period [expr {1.0 / $clock_hz}]
set first_edge [expr {$period / 2}]

# RUN LENGTH
# The wrapper releases rst_n after edge 0, so the logic raises enable at edge 3. The run ends half a cycle after
# the kept code's window, which follows the decision at band 8 while the logic's band search has started.
set enable_edge 3
set stop_edge [expr {int([tokla::value [tokla::python {} -m model.trim_search stop --params $params] stop_edge])}]
set stop [expr {$first_edge + ($enable_edge + $stop_edge + 0.5) * $period}]
# 50 steps a cycle at 1.5 times the process estimate of band 8, which the low codes that the trim visits
# come close to (882 MHz at slow against 610 MHz)
set step [format %.3g [expr {1.0 / (50 * 1.5 * [tokla::measure::expected_hz $band])}]]

# LOGIC
set logic [file join $folder trim_control]
set log [file join $folder iverilog.log]
if {[catch {exec iverilog -g2012 -I [file join [tokla::root] rtl] -o $logic \
        [file join [tokla::root] benches logic trim_control.sv] [file join [tokla::root] rtl pll_control.sv] >& $log}]} {
    tokla::fail "iverilog failed on trim_control (see $log)"
}

# RUN
set columns {clk_ref amp_ok fast_start trim3 trim2 trim1 trim0 band3 band2 band1 band0
    failing3 failing2 failing1 failing0 tank fixgate ifix}
set vectors [lmap name $columns {
    expr {$name eq "tank" ? "tank" : $name in {fixgate ifix} ? "v(xosc.$name)" : "v($name)"}
}]
set file [file join $folder trim.data]
file delete $file
set outputs {fast_start trim3 trim2 trim1 trim0 band3 band2 band1 band0 failing3 failing2 failing1 failing0}
tokla::measure::simulate trim "
.include [tokla::root]/spice/osc.spice
vsupply vdd 0 {vdd}
* enable is high from the start, so the regulator is up when the logic leaves reset, as after a recalibration
venable enable 0 {vdd}
* the preset holds the loop filter at vmid through the trim
vctrl vctrl 0 $vmid
* The bank stays at band 8, where the logic runs the trim, so that the kept code runs there once the logic's
* band search has started. The logic's band outputs are only written out.
[tokla::code bank $band]
[tokla::measure::oscillator_blocks bank]

* tank start, once the bridges have moved the trim from 0 at the operating point to the reset code
ikick 0 ap pulse(0 200u 1n 50p 50p 300p 1)
* the balanced operating point, not a latched one (see tokla::measure::kick)
.ic v(ap)=[format %.3f [expr {0.65 * 0.8 * $vdd}]] v(an)=[format %.3f [expr {0.65 * 0.8 * $vdd}]]

* CONTROL LOGIC
vclock clk_ref 0 pulse(0 {vdd} [format %.4g [expr {$first_edge - 25e-12}]] 50p 50p [format %.4g [expr {$period / 2 - 50e-12}]] [format %.4g $period])
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model control d_cosim simulation=\"ivlng\" sim_args=\[\"$logic\"\] delay=300p
aread \[clk_ref amp_ok vreg_ok\] \[d_clk_ref d_amp_ok d_vreg_ok\] logic_in
acontrol \[d_clk_ref d_amp_ok d_vreg_ok\] \[[lmap name $outputs {string cat d_ $name}]\] control
adrive \[[lmap name $outputs {string cat d_ $name}]\] \[$outputs\] logic_out

.options method=trap klu
.control
tran $step [format %.4g $stop] 0 $step
let tank = v(ap) - v(an)
wrdata $file $vectors
rusage time
quit
.endc
"

# STEPS
set trim [tokla::python {} -m model.trim_search steps $file --params $params --vdd $vdd --columns $columns]
set kept [expr {int([tokla::value $trim kept_code])}]

# FIGURES
tokla::figure lowest_code [tokla::value $trim lowest_code]
tokla::figure kept_code $kept
tokla::figure code_offset [expr {$kept - $tokla::measure::trim}]
for {set k 1} {$k <= 4} {incr k} {
    tokla::figure step${k}_code [tokla::value $trim step${k}_code]
    tokla::figure step${k}_amp_ok [tokla::value $trim step${k}_amp_ok]
    tokla::figure step${k}_amp_mv [expr {1e3 * [tokla::value $trim step${k}_amp_v]}]
}
tokla::figure amp_ok_steady_ns [expr {1e9 * [tokla::value $trim amp_ok_steady_s]}]
# Differential peak, half the peak-to-peak of v(ap) - v(an), at band 8 and vmid
tokla::figure amp_kept_mv [expr {1e3 * [tokla::value $trim amp_kept_v]}]
tokla::figure f_kept_mhz [expr {[tokla::value $trim f_kept_hz] / 1e6}]
tokla::figure fixgate_v [tokla::value $trim fixgate_v]
tokla::figure fixgate_offset_mv [expr {1e3 * [tokla::value $trim fixgate_offset_v]}]
tokla::figure cpu_s [tokla::measure::cpu_seconds]
