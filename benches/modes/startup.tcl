# ENABLE SEQUENCE
# Enable rises at 0.2 us and fast_start is held for the first 0.5 us, as the sequencer drives them.
set enable_at 0.2e-6
set stop 8e-6

set body [string map [list @ENABLE@ $enable_at @FAST_END@ [expr {$enable_at + 0.5e-6}] @STOP@ $stop] {
.options method=trap

Vdd vdd 0 dc {vdd}
Vbias vdd vdd_bias 0
Vldo vdd vdd_ldo 0
Ven en_src 0 pulse(0 {vdd} @ENABLE@ 200p 200p 1 2)
Ren en_src enable 100
Vfs fs_src 0 pwl(0 0 @ENABLE@ 0 {@ENABLE@+200p} {vdd} @FAST_END@ {vdd} {@FAST_END@+200p} 0)
Rfs fs_src fast_start 100

Xbias vdd_bias 0 enable fast_start ib_osc ib_trim ib_aux icp vref vmid bias
Xldo vdd_ldo 0 enable vref ib_aux vreg vreg_ok ldo

* bias receivers
Xrosc ib_osc ib_osc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xrtrim ib_trim ib_trim vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xricp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* oscillator stand-in at its largest current
Iref 0 ld 100u
Xsink_ref ld ld 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsink vreg ld 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
Xcosc vreg 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Xlogic vreg_ok 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* wire loads
Cw_g xldo.g 0 200f
Cw_n1 xldo.n1 0 20f
Cw_vreg vreg 0 8p
Cw_vref vref 0 20f

.tran 2n @STOP@
.control
run
let ibias = i(Vbias)
meas tran vref_final find v(vref) at=@STOP@
meas tran vreg_final find v(vreg) at=@STOP@
meas tran ibias_final avg ibias from={@STOP@-0.5u} to=@STOP@
let vref_error = abs(v(vref) - vref_final) - 0.01*vref_final
meas tran vref_settled when vref_error=0 cross=last
meas tran ok_rise when v(vreg_ok)={vdd/2} rise=1
quit
.endc
}]

set values [tokla::simulate startup $body]

tokla::figure t_vref_us [expr {1e6 * ([tokla::value $values vref_settled] - $enable_at)}]
tokla::figure t_vreg_ok_us [expr {1e6 * ([tokla::value $values ok_rise] - $enable_at)}]
tokla::figure vreg_v [tokla::value $values vreg_final]
tokla::figure ibias_ua [expr {1e6 * [tokla::value $values ibias_final]}]
