.subckt osc_core vreg vss ap an bp bn itune ifix fixgate cmref icanc icore

* FIXED SHARE OF THE TAILS
* The tail gates sit on fixgate, which tune filters from the diode's gate well below 10 kHz,
* so neither this diode nor anything above it reaches the tails.
* 6.5u/0.3 lvt: replica of an input device at its current density, gate on the common-mode
* reference, so the diode sits at the tail voltage
XMfr ifix cmref freplica vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.3 ad=1.885 as=1.885 pd=13.58 ps=13.58
* 4 x 10u/0.5: 70 uA
XMfd freplica ifix vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
* 90 x 10u/0.5: 22.5 times ifix, about 1.6 mA a tail with Vdsat near 0.1 V
XMt1 tail1 fixgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=90
XMt2 tail2 fixgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=90

* STEERED SHARE OF THE TAILS
* The diode's noise reaches each tail three times over, against 7.5 times for one shared diode. Diode and
* tails match the fixed share in length and current density, so both shares leave saturation together
* over the cycle and the steered ratio holds.
* 20u/0.3 lvt: replica at no more than the input devices' density up to 250 uA. A smaller one
* pushes the diode into triode at the top of the control range, and the tuning curve bends up.
XMsr itune cmref sreplica vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 8 x 8.75u/0.5: 120 uA at vmid, up to 250 uA at the top of the control range. Eight fingers
* split evenly over the layout's four quarters.
XMsd sreplica itune vss vss sky130_fd_pr__nfet_01v8 w=8.75 l=0.5 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 m=8
* 21 x 10u/0.5: three times itune a tail, the fixed share's ratio to the steered one kept
XMs1 tail1 itune vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=21
XMs2 tail2 itune vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=21

* CANCELLATION AND CORE TAILS
* 64u/2: icanc diode (2) and copies (3 each), 40 to 140 uA into the diode, long for output
* resistance. The copies follow the tank's width with the diode kept, so the trim DAC is unchanged.
XMcd icanc icanc vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 m=2
XMct1 ctail1 icanc vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 m=3
XMct2 ctail2 icanc vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 m=3
* 10u/1 lvt: icore diode on vreg, leaves 0.6 V for the sink in bias; the copy runs at twice icore
XMqd icore icore vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMqm qbias icore vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
* 40u/2: core mirror at 100 uA, 18 copies for 900 uA, long for output resistance
XMqn qbias qbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2
XMqt qtail qbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=18

* COMMON-MODE REFERENCE
* 4.4 k over 8.1 k: 0.65 vreg, which leaves about 0.45 V for the loads and 0.25 V for
* the tails at 1.37 V with slow, cold transistors. 110 uA keeps its thermal noise off the tank's
* common mode. tune splits 20 pF between vreg and vss on cmref, so above about 3 MHz the tank's
* common mode follows 0.4 of vreg ripple, which the filtered tail gates cannot track.
XRr1 vreg cmref vss sky130_fd_pr__res_high_po w=2.85 l=34
XRr2 cmref vss vss sky130_fd_pr__res_high_po w=2.85 l=64

* COMMON-MODE LOOPS
* The load gates hang on a diode that carries one side of a pair comparing the sensed
* common mode with cmref. At the slow corner's DC point the loop gain is about 6.4, with unity near
* 200 MHz and 40 degrees of phase margin.
* 3 x 4u/0.5 lvt pairs. Every device of the loop scales with the tank, which keeps its poles and gain.
* Larger pairs and diodes alone moved unity to 300 MHz with no phase left, and larger pairs and tails
* alone raised the common mode by 0.1 V.
XMfa1 vreg cmb fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XMfb1 pgb cmref fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XMfa2 vreg cma fa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XMfb2 pga cmref fa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
* 3 x 48u/2: 180 uA tails from the core mirror, three times what the loads need at balance,
* so the loop still holds with the low ib_trim of a cold corner
XMft1 fb qbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=3
XMft2 fa qbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=3
* 3 x 4u/0.35 lvt: one fiftieth of a load pair, so 60 uA sets 3 mA of load current
XPgb pgb pgb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XPga pga pga vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3

* OTA1 A TO B, NON-INVERTING
* 9 x 10u/0.3 lvt: 10.8 mS at 0.9 mA, leaving 0.25 V for the tail
XM1a bn ap tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=9
XM1b bp an tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=9
* 30 x 10u/0.35 lvt: 1.2 mA with 0.45 V of Vsd, gate from the common-mode loop
XML1a bp pgb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30
XML1b bn pgb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30
* 6.7 k: common-mode sense, 150 uS of differential load
XRS1a bp cmb vss sky130_fd_pr__res_high_po w=0.69 l=12.67
XRS1b bn cmb vss sky130_fd_pr__res_high_po w=0.69 l=12.67
* 3 x 8u/0.3 lvt: up to 1.35 mS at 210 uA, against about 1.08 mS of load
XMC1a bp bn ctail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3
XMC1b bn bp ctail1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3

* OTA2 B TO A, INVERTING
* same sizes as OTA1
XM2a ap bp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=9
XM2b an bn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=9
XML2a ap pga vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30
XML2b an pga vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30
XRS2a ap cma vss sky130_fd_pr__res_high_po w=0.69 l=12.67
XRS2b an cma vss sky130_fd_pr__res_high_po w=0.69 l=12.67
XMC2a ap an ctail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3
XMC2b an ap ctail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3

* CORE PAIR ON THE TANK
* 6 x 8u/0.3 lvt: start-up gm near 7.5 mS at 900 uA, wide to lift the tail node
XMQa ap an qtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
XMQb an ap qtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6

.ends
