.subckt osc_core vreg vss ap an bp bn itune icanc icore

* BIAS MIRRORS
* 2 x 10u/0.5: 100 uA itune at 5 uA/um, low Vdsat for the tails
XMtd itune itune vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
* 12 x 10u/0.5: 600 uA OTA tails, Vdsat near 0.12 V
XMt1 tail1 itune vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12
XMt2 tail2 itune vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12
* 16u/0.5: icanc diode, up to 120 uA at the tail density
XMcd icanc icanc vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMct1 ctail1 icanc vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMct2 ctail2 icanc vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 4u/1: icore diode on vreg, long for matching
XMqd icore icore vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMqm qbias icore vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10u/0.5: core tail mirror at 5 uA/um, x4 for 200 uA
XMqn qbias qbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMqt qtail qbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4

* OTA1 A TO B, NON-INVERTING
* 3 x 10u/0.3 lvt: about 4 mS at 300 uA with 0.3 V tail headroom
XM1a bn ap tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
XM1b bp an tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
* 10 x 10u/0.35 lvt: 350 uA at Vsg near 0.52 V keeps the common mode near 0.9 V
XML1a bp cmb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
XML1b bn cmb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
* 20 k: common-mode sense, 50 uS of differential load
XRS1a bp cmb vss sky130_fd_pr__res_high_po w=0.35 l=19
XRS1b bn cmb vss sky130_fd_pr__res_high_po w=0.35 l=19
* 8u/0.3 lvt: up to 0.5 mS at 60 uA, against about 0.35 mS of load
XMC1a bp bn ctail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1b bn bp ctail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OTA2 B TO A, INVERTING
XM2a ap bp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
XM2b an bn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
XML2a ap cma vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
XML2b an cma vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
XRS2a ap cma vss sky130_fd_pr__res_high_po w=0.35 l=19
XRS2b an cma vss sky130_fd_pr__res_high_po w=0.35 l=19
XMC2a ap an ctail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2b an ap ctail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CORE PAIR ON THE TANK
* 8u/0.3 lvt: start-up gm of 2 mS at 200 uA
XMQa ap an qtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQb an ap qtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
