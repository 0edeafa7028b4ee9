# Detector, pump, filter preset and window comparator, each with the bias block in place

set vdd [tokla::vdd]
set half [expr {$vdd / 2}]

set parts "
.subckt bench_inverter vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
vdd vdd 0 {vdd}
venable enable 0 {vdd}
xbias vdd 0 enable 0 ib_osc ib_trim ib_aux icp vref vmid bias
vib_osc ib_osc 0 0.9
vib_trim ib_trim 0 0.9
cw_icp icp 0 20f
cw_vmid vmid 0 20f
cw_ib_aux ib_aux 0 40f
"

# DETECTOR AND REFERENCE BUFFER
# Both inputs of xaligned come through equal inverter chains, so its narrower output pulse is the reset pulse.
# xlate sees clk_div 1 ns after the buffered reference and must drop phase_ok.
set detector [tokla::simulate pump_detector "$parts
vclock clock 0 pulse(0 {vdd} 2n 200p 200p 9.8n 20n)
xref_chain1 vdd 0 clock ref_mid bench_inverter
xref_chain2 vdd 0 ref_mid clk_a bench_inverter
xdiv_chain1 vdd 0 clock div_mid bench_inverter
xdiv_chain2 vdd 0 div_mid clk_b bench_inverter
xaligned vdd 0 clk_a clk_b 0 up upb dn dnb phase_ok pfd
xpump vdd 0 icp up upb dn dnb 0 vctrl charge_pump
vctrl vctrl 0 {0.47*vdd}
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_phase_ok phase_ok 0 5f

vbuffer vdd_buffer 0 {vdd}
vreference source 0 pulse(0 {vdd} 2n 200p 200p 9.8n 20n)
rsource source ref 50
xref vdd_buffer 0 ref clk_ref ref_buffer
cw_clk_ref clk_ref 0 15f
vlate late_source 0 pulse(0 {vdd} 3n 200p 200p 9.8n 20n)
xlate_chain1 vdd 0 late_source late_mid bench_inverter
xlate_chain2 vdd 0 late_mid clk_late bench_inverter
xlate vdd 0 clk_ref clk_late 0 up_late upb_late dn_late dnb_late phase_ok_late pfd
cw_up_late up_late 0 10f
cw_upb_late upb_late 0 10f
cw_dn_late dn_late 0 10f
cw_dnb_late dnb_late 0 10f

.options method=trap
.tran 10p 102n
.meas tran width_up trig v(up) val=$half rise=4 targ v(up) val=$half fall=4
.meas tran width_dn trig v(dn) val=$half rise=4 targ v(dn) val=$half fall=4
.meas tran aligned_ok find v(phase_ok) at=100n
.meas tran late_ok find v(phase_ok_late) at=100n
.meas tran buffer_current avg i(vbuffer) from=41n to=101n
"]

set reset_ps [expr {1e12 * min([tokla::value $detector width_up], [tokla::value $detector width_dn])}]
if {[tokla::value $detector aligned_ok] < $half} {
    tokla::fail "phase_ok is low with the inputs aligned"
}
if {[tokla::value $detector late_ok] > $half} {
    tokla::fail "phase_ok is high with a 1 ns phase error"
}

# PUMP CURRENTS AND WINDOW THRESHOLDS
# xsource has only up on and xsink only dn on, each with its own bias block. One sweep gives the
# current at vmid, the mismatch over 0.45 to 1.25 V and both window thresholds.
set static [tokla::simulate pump_static "$parts
xbias_sink vdd 0 enable 0 ib_osc_sink ib_trim_sink ib_aux_sink icp_sink vref_sink vmid_sink bias
vib_osc_sink ib_osc_sink 0 0.9
vib_trim_sink ib_trim_sink 0 0.9
xsource vdd 0 icp vdd 0 0 vdd 0 out_source charge_pump
xsink vdd 0 icp_sink 0 vdd vdd 0 0 out_sink charge_pump
vcontrol control 0 {0.47*vdd}
vsource control out_source 0
vsink out_sink control 0
xwindow vdd 0 control ib_aux vctrl_low vctrl_high window_comparator
.control
dc vcontrol 0.4 1.3 0.005
let up = -i(vsource)
let down = -i(vsink)
let average_ua = 1e6 * (up + down) / 2
let mismatch = 200 * abs(up - down) / (up + down)
meas dc icp_ua find average_ua at=[expr {0.47 * $vdd}]
meas dc up_dn_mismatch_pct max mismatch from=0.45 to=1.25
meas dc vctrl_low_v when v(vctrl_low)=$half fall=1
meas dc vctrl_high_v when v(vctrl_high)=$half rise=1
quit
.endc
"]

# PRESET
# Two filters start from the ends of the control range. The MIM bottom plates get 10 % as wire loads.
set preset [tokla::simulate pump_preset "$parts
vpreset preset_source 0 pulse(0 {vdd} 10n 200p 200p 300n 1u)
xpreset1 vdd 0 preset_source preset_mid bench_inverter
xpreset2 vdd 0 preset_mid preset bench_inverter
xlow vdd 0 vctrl_low vmid preset loop_filter
xhigh vdd 0 vctrl_high vmid preset loop_filter
cbottom_low xlow.c1 0 4.7p
cbottom_high xhigh.c1 0 4.7p
cw_low vctrl_low 0 0.2p
cw_high vctrl_high 0 0.2p
.ic v(vctrl_low)=0.45 v(xlow.c1)=0.45 v(xlow.r1)=0.45
.ic v(vctrl_high)=1.25 v(xhigh.c1)=1.25 v(xhigh.r1)=1.25
.options method=trap
.control
tran 0.1n 300n
meas tran preset_edge when v(preset)=$half rise=1
let error_low = abs(v(vctrl_low) - v(vmid))
let error_low_c1 = abs(v(xlow.c1) - v(vmid))
let error_high = abs(v(vctrl_high) - v(vmid))
let error_high_c1 = abs(v(xhigh.c1) - v(vmid))
meas tran settle_low when error_low=5m cross=last
meas tran settle_low_c1 when error_low_c1=5m cross=last
meas tran settle_high when error_high=5m cross=last
meas tran settle_high_c1 when error_high_c1=5m cross=last
meas tran final_error max error_low from=280n to=300n
quit
.endc
"]

# FILTER LEAKAGE
# With preset low, the current that holds vctrl over the control range is the filter's leakage into vctrl and
# C1. Its worst magnitude is taken, since the two output devices leak in opposite directions.
set leakage [tokla::simulate pump_leakage "$parts
vpreset_off preset_off 0 0
xidle vdd 0 held vmid preset_off loop_filter
vheld held 0 {0.47*vdd}
.control
dc vheld 0.45 1.25 0.01
let leakage = abs(i(vheld))
meas dc filter_leak_a max leakage
quit
.endc
"]

set settled 0
foreach name {settle_low settle_low_c1 settle_high settle_high_c1} {
    set settled [expr {max($settled, [tokla::value $preset $name])}]
}

tokla::figure reset_ps $reset_ps
tokla::figure up_dn_mismatch_pct [tokla::value $static up_dn_mismatch_pct]
tokla::figure icp_ua [tokla::value $static icp_ua]
tokla::figure preset_ns [expr {1e9 * ($settled - [tokla::value $preset preset_edge])}]
tokla::figure vctrl_low_v [tokla::value $static vctrl_low_v]
tokla::figure vctrl_high_v [tokla::value $static vctrl_high_v]
tokla::figure ref_buffer_ua [expr {-1e6 * [tokla::value $detector buffer_current]}]
tokla::figure filter_leak_na [expr {1e9 * [tokla::value $leakage filter_leak_a]}]
