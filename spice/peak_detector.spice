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
* two followers like the rectifier, so pk equals rep at zero swing
XMrr vreg cm rep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* 3u/1: 15 uA sink, of which 10 uA comes through XRth
XNrep rep ib_aux vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 17 kOhm at 10 uA: the threshold offset of about 170 mV
XRth thr rep vss sky130_fd_pr__res_high_po w=0.35 l=16.6

* BIAS
* 2u/1: 10 uA copies of ib_aux
XNb pb ib_aux vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPth thr pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPt ct pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* COMPARATOR
* 4u/0.5 lvt pair: inputs near 0.5 V, 20 uA tail
XPc1 c1 pk ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPc2 c2 thr ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2u/1 mirror load
XNc1 c1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc2 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT INVERTERS
* 1u/0.15 and 2u/0.15: logic drive into the controller
XPi1 o1 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNi1 o1 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPi2 amp_ok o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNi2 amp_ok o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
