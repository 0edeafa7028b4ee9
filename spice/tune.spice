.subckt tune vreg vss fast_start vctrl ib_osc itune

* REFERENCE MIRROR
* 10 x 2u/1 lvt: ib_osc diode, 10 uA a unit, long for flicker and matching
XPb ib_osc ib_osc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
* 7 units: 70 uA fixed share of itune, copied from the filtered gate
XPbase itune base_gate vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
* 5 units: 50 uA reference for the dummy, above the largest steered current
XPfix fix ib_osc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5

* FIXED SHARE GATE FILTER
* 8 MOhm res_xhigh_po with 10 pF: a corner near 2 kHz, so the flicker of XPb and of the ib_osc path
* stays out of the tails across the jitter band. The MIM's bottom plate is on vreg, so the held Vsg does
* not follow vreg while it settles.
* The resistor is one kit instance, since each instance adds a behavioural body to every oscillator deck.
* A layout splits it into series bars.
XRf ib_osc base_gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=1085
XCf base_gate vreg sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* 0.42u/0.15 nfet: the gate line sits at 0.35 to 0.7 V, so a vdd-level fast_start turns it on without a
* level shifter (under 10 kOhm), and the small channel moves the held gate by about 25 uV at release
XMfb ib_osc fast_start base_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DEGENERATED V-TO-I
* 10u/0.5 lvt: low Vgs, so the steering starts near 0.45 V
XMv pv vctrl sv vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 17.5 kOhm: 15 uA at vmid, about 45 uA/V of steering. n-diffusion rather than res_high_po
* takes about 2 % more out of the drift of a band from -40 to 125 C.
XRdeg sv vss vss sky130_fd_pr__res_generic_nd w=1 l=148
* 6 x 4u/0.5 lvt: wide diode keeps Vsg low so XMv stays saturated near 1.25 V
XPv pv pv vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
XPvm itune pv vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
XPvc copy pv vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6

* DUMMY BRANCH
* 4u/1: copy of the steered current
XNc copy copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNm fix copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4u/1 diode and 22 copies in the dummy, since the OTA, cancellation and local branches
* together move about 22 times the steered current
XNz fix fix vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNdum vreg fix vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=22

.ends
