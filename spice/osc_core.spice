.subckt osc_core vreg vss ap an bp bn itune icanc icore

* BIAS MIRRORS
* 8u/0.3 lvt: replica of one input device at its current density, gate on the common-mode
* reference, so the mirror input below sits at the tail voltage and the tail
* current does not follow vreg through the tails' drain voltage
XMtr itune cmref treplica vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 x 10u/0.5: 100 uA itune at 2.5 uA/um
XMtd treplica itune vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
* 30 x 10u/0.5: OTA tails at 7.5 itune, about 0.6 mA at vmid with Vdsat near 0.1 V
XMt1 tail1 itune vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30
XMt2 tail2 itune vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30
* 64u/2: icanc diode and copies, 20 to 70 uA, long for output resistance
XMcd icanc icanc vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMct1 ctail1 icanc vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMct2 ctail2 icanc vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* 10u/1 lvt: icore diode on vreg, leaves 0.6 V for the sink in bias
XMqd icore icore vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMqm qbias icore vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 40u/2: core mirror at 50 uA, x6 for 300 uA, long for output resistance
XMqn qbias qbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMqt qtail qbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=6

* COMMON-MODE REFERENCE
* 35 k over 65 k: 0.65 vreg, which leaves about 0.45 V for the loads and 0.25 V for
* the tails at 1.37 V with slow, cold transistors
XRr1 vreg cmref vss sky130_fd_pr__res_high_po w=0.35 l=34
XRr2 cmref vss vss sky130_fd_pr__res_high_po w=0.35 l=64

* COMMON-MODE LOOPS
* The load gates hang on a diode that carries one side of a pair comparing the sensed
* common mode with cmref. The gain stays near one, so the loop is as fast and as stable
* as a plain diode load.
* 4u/0.5 lvt pairs at 20 uA a side
XMfa1 vreg cmb fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfb1 pgb cmref fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfa2 vreg cma fa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfb2 pga cmref fa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 48u/2: 60 uA tails from the core mirror, three times what the loads need at balance,
* so the loop still holds with the low ib_trim of a cold corner
XMft1 fb qbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMft2 fa qbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 4u/0.35 lvt: one fiftieth of a load pair, so 20 uA sets 1 mA of load current
XPgb pgb pgb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPga pga pga vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA1 A TO B, NON-INVERTING
* 3 x 10u/0.3 lvt: 3.6 mS at 0.3 mA, leaving 0.25 V for the tail
XM1a bn ap tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
XM1b bp an tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
* 10 x 10u/0.35 lvt: 0.4 mA with 0.45 V of Vsd, gate from the common-mode loop
XML1a bp pgb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
XML1b bn pgb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
* 20 k: common-mode sense, 50 uS of differential load
XRS1a bp cmb vss sky130_fd_pr__res_high_po w=0.35 l=19
XRS1b bn cmb vss sky130_fd_pr__res_high_po w=0.35 l=19
* 8u/0.3 lvt: up to 0.45 mS at 70 uA, against about 0.36 mS of load
XMC1a bp bn ctail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1b bn bp ctail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OTA2 B TO A, INVERTING
* same sizes as OTA1
XM2a ap bp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
XM2b an bn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
XML2a ap pga vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
XML2b an pga vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
XRS2a ap cma vss sky130_fd_pr__res_high_po w=0.35 l=19
XRS2b an cma vss sky130_fd_pr__res_high_po w=0.35 l=19
XMC2a ap an ctail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2b an ap ctail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CORE PAIR ON THE TANK
* 2 x 8u/0.3 lvt: start-up gm near 2.5 mS at 300 uA, wide to lift the tail node
XMQa ap an qtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
XMQb an ap qtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

.ends
