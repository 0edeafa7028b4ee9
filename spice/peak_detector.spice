.subckt peak_detector vdd vreg vss ap an ib_aux amp_ok

* RECTIFIER
* 2u/0.5 lvt followers: small load on the tank, source holds the positive peak
XMra vreg ap pk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrb vreg an pk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10u square MIM: 200 fF hold, 12 mV droop a half cycle at 5 uA
XCh pk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 1u/1: 5 uA discharge, tracks a falling swing at 25 mV/ns
XNpk pk ib_aux vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE SENSE
* 57 kOhm each: light load next to the core sense resistors
XRa ap cm vss sky130_fd_pr__res_high_po w=0.35 l=60
XRb an cm vss sky130_fd_pr__res_high_po w=0.35 l=60
* 7u square MIM: 100 fF smoothing
XCcm cm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* THRESHOLD REPLICA
* two followers at the rectifier's density, so pk equals rep at zero swing
XMrr vreg cm rep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* 2u/1: 10 uA sink, of which 5 uA comes through XRth
XNrep rep ib_aux vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 7.6 kOhm at 5 uA: trip near 120 mV of single-ended peak, because pk gains only about
* 0.65 mV a mV of swing
XRth thr rep vss sky130_fd_pr__res_high_po w=0.35 l=6.2

* BIAS
* 2u/1: 10 uA copies of ib_aux, 1u/1 for the 5 uA threshold current
XNb pb ib_aux vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPth thr pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPt ct pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* COMPARATOR
* 4u/0.5 lvt pair: inputs near 0.4 V, 20 uA tail
XPc1 c1 pk ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPc2 c2 thr ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2u/1 lvt mirror load: low Vgs leaves the input pair 0.5 V of Vsd
XNc1 c1 c1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc2 c2 c1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GAIN STAGE
* 2u/1 lvt against a 10 uA load: matches the mirror, so the trip sits at zero input
XNs o1 c2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPs o1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT INVERTER
* 2u/0.15 over 1u/0.15: logic drive into the controller
XPi amp_ok o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNi amp_ok o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
