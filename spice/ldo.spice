.subckt ldo vdd vss enable vref ib_aux vreg vreg_ok

* ENABLE
XMIE1 en_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMIE2 en_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for balanced edges

* BIAS FILTER
* The shared reference current is a V/R copy and carries the supply ripple, which would reach the pass gate
* through XMB. Two 1 MHz sections take 40 dB off at 10 MHz and still settle within 0.5 us of enable.
XRA1 ib_aux ibm vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
XCA1 ibm vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF
XRA2 ibm ibf vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
XCA2 ibf vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF

* INPUT STAGE
XMT tail ibf st vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, units of the reference diode
XMTS st enable vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch, few mV drop
XM1 d3 vreg tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vgs near 0.65 V leaves the tail 0.7 V
XM2 n1 vref tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1
XM3 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low-vt load keeps n1 above the pair drains
XM4 n1 d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM3
XMN1D n1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ driver off when disabled

* MILLER CAPACITOR
XCC n1 vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20 $ 36 pF for a 0.7 MHz unity gain, bottom plate on vreg

* GATE DRIVER
* The pass gate is fed by a diode from vdd, and the control current is subtracted from a fixed sink, so that
* the gate keeps the vdd ripple while the path from n1 to vreg stays inverting for the Miller capacitor.
XM5 d9 n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 150 to 600 uA, long to hold the inner loop gain down
XM9 d9 d9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=6 ad=27.84 as=27.84 pd=195.48 ps=195.48 $ up to 600 uA
XM10 g d9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=6 ad=27.84 as=27.84 pd=195.48 ps=195.48 $ matches XM9
XMB g ibf sb vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=46 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 460 uA sink: at 40 units vreg sagged 38 mV under 12.5 mA at the slow corner, and more units move the OTA tails during the band search
XMBS sb enable vss vss sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=4 ad=13.34 as=13.34 pd=94.32 ps=94.32 $ sink switch, 20 mV drop
XM6 g g vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=4 ad=46.4 as=46.4 pd=322.32 ps=322.32 $ 1/50 of the pass device, gate pole above 3 MHz at 1 mA
XMGD g enable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass gate to vdd when disabled

* PASS DEVICE
XMP vreg g vdd vdd sky130_fd_pr__pfet_01v8 w=8000 l=0.5 nf=200 ad=2320 as=2320 pd=16116 ps=16116 $ vdsat 0.18 V at 12.5 mA, ss, 125 C

* OUTPUT CAPACITANCE
XCO vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=34 $ 62 pF MIM
XCM vss vreg vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=700 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.2 nF, shunts the pass gds at 10 MHz

* VREG_OK THRESHOLD
XMKS kt en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider switch
XRK1 kt k13 vss sky130_fd_pr__res_high_po w=0.35 l=29 $ 14 equal 30k units, threshold 11/14 vdd = 0.982 vref
XRK2 k13 k12 vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK3 k12 thr vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK4 thr k10 vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK5 k10 k9 vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK6 k9 k8 vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK7 k8 k7 vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK8 k7 k6 vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK9 k6 k5 vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK10 k5 k4 vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK11 k4 k3 vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK12 k3 k2 vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK13 k2 k1 vss sky130_fd_pr__res_high_po w=0.35 l=29
XRK14 k1 vss vss sky130_fd_pr__res_high_po w=0.35 l=29
XCK thr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF against supply ripple on the threshold

* VREG_OK COMPARATOR
XMCT ct ibf cs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 5 uA tail
XMCS cs enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch
XMC1 cd vreg ct vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS pair at 1.4 V common mode
XMC2 co thr ct vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMC1
XMC3 cd cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMC4 co cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMC3
XMCD co en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ flag low when disabled
XMO1 ob co vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down puts the threshold near 1 V
XMO2 ob co vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ co rests near 0.6 V while vreg is low
XMO3 vreg_ok ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 vreg_ok ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ldo
