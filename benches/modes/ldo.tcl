# LOAD AND SUPPLY
# The stand-in sink mirrors a reference 100 times: 12.5 mA is the largest core current, 4 mA the typical one.
set heavy_ref [expr {12.5e-3 / 100}]
set nominal_ref [expr {4e-3 / 100}]

# CIRCUIT
# Every deck below carries the same circuit and runs one analysis. The sink
# reference and the two AC magnitudes are its only differences.
proc ldo_circuit {reference supply_ac reference_ac} {
    return [string map [list @REF@ $reference @VDD_AC@ $supply_ac @VREF_AC@ $reference_ac] {
.options method=trap

Vdd vdd 0 dc {vdd} ac @VDD_AC@
Vbias vdd vdd_bias 0
Vldo vdd vdd_ldo 0
Ven en_src 0 dc {vdd}
Ren en_src enable 100
Vfs fast_start 0 dc 0

Xbias vdd_bias 0 enable fast_start ib_osc ib_trim ib_aux icp vref_bias vmid bias
Vstep vref_bias vref dc 0 ac @VREF_AC@
Xldo vdd_ldo 0 enable vref ib_aux vreg vreg_ok ldo

* bias receivers
Vreceivers vreg vrx 0
Xrosc ib_osc ib_osc vrx vrx sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xrtrim ib_trim ib_trim vrx vrx sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xricp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* oscillator stand-in: kit current sink and supply capacitance
Iref 0 ld @REF@
Xsink_ref ld ld 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vload vreg vsink 0
Xsink vsink ld 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
Xcosc vreg 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire loads
Cw_g xldo.g 0 200f
Cw_n1 xldo.n1 0 20f
Cw_vreg vreg 0 8p
Cw_vref vref 0 20f
}]
}

# HEAVY LOAD
set heavy [tokla::simulate ldo_heavy "[ldo_circuit $heavy_ref 0 0]
.control
op
let vds_pass = v(vdd) - v(vreg)
let vdsat_pass = abs(@m.xldo.xmp.msky130_fd_pr__pfet_01v8\[vdsat\])
let iload_heavy = i(Vload)
print vds_pass vdsat_pass iload_heavy
quit
.endc
"]

# REJECTION AT THE HEAVY LOAD
set rejection [tokla::simulate ldo_psrr "[ldo_circuit $heavy_ref 1 0]
.control
ac dec 40 1k 100meg
let rejection = -vdb(vreg)
meas ac psrr_10m find rejection at=10e6
wrdata [file join [tokla::need SIGNOFF_DIR] rejection.txt] rejection
quit
.endc
"]

# LOOP GAIN AT THE HEAVY LOAD
set loop [tokla::simulate ldo_loop "[ldo_circuit $heavy_ref 0 1]
.control
ac dec 40 1k 100meg
let loop = v(vreg)/(v(vref) - v(vreg))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc find loop_db at=1e3
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let margin_deg = 180 + unity_deg
print margin_deg
quit
.endc
"]

# NOMINAL LOAD
set nominal [tokla::simulate ldo_nominal "[ldo_circuit $nominal_ref 0 0]
.control
op
let iq_ldo = i(Vldo) - i(Vload) - i(Vreceivers)
let vreg_nominal = v(vreg)
let vref_nominal = v(vref)
print iq_ldo vreg_nominal vref_nominal
quit
.endc
"]

set vds [tokla::value $heavy vds_pass]
set vdsat [tokla::value $heavy vdsat_pass]
tokla::figure dropout_margin_mv [expr {1000.0 * ($vds - $vdsat)}]
tokla::figure vds_pass_mv [expr {1000.0 * $vds}]
tokla::figure psrr_db_10mhz [tokla::value $rejection psrr_10m]
tokla::figure pm_deg [tokla::value $loop margin_deg]
tokla::figure loop_gain_db [tokla::value $loop loop_dc]
tokla::figure unity_khz [expr {[tokla::value $loop unity_hz] / 1000.0}]
tokla::figure vreg_v [tokla::value $nominal vreg_nominal]
tokla::figure vreg_error_mv [expr {1000.0 * ([tokla::value $nominal vreg_nominal] - [tokla::value $nominal vref_nominal])}]
tokla::figure iq_ua [expr {1e6 * [tokla::value $nominal iq_ldo]}]
