.subckt tune vreg vss fast_start vctrl ib_osc ifix fixgate cmref itune

* REFERENCE MIRROR
* 10 x 2u/1 lvt: ib_osc diode, 10 uA a unit, long for flicker and matching
XPb ib_osc ib_osc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
* 7 units: 70 uA into the fixed diode of osc_core
XPbase ifix ib_osc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
* 7 units: 70 uA reference for the dummy, near the largest copy of the steered current
XPfix fix ib_osc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7

* FIXED SHARE GATE FILTER
* 8 MOhm res_xhigh_po with 10 pF and the tails' gates: a corner near 2 kHz, so the flicker of the fixed
* diode, of XPbase and of the ib_osc path stays out of the tails across the jitter band.
* The resistor is one kit instance, since each instance adds a behavioural body to every oscillator deck.
XRf ifix fixgate vss sky130_fd_pr__res_xhigh_po w=0.35 l=1085
XCf fixgate vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* 0.5u/0.15 lvt: the gate line sits at 0.5 to 0.75 V, so a vdd-level fast_start has under 1 V of drive at slow
* and cold, where a 0.42u/0.15 standard bypass left fixgate trailing by a microsecond. Its junction leakage at
* 125 C pulls fixgate through the filter resistor by about 0.1 % of the tail over the next 0.1 ms.
XMfb ifix fast_start fixgate vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CORE COMMON-MODE REFERENCE DIVIDER
* 8 pF MIM to vreg over a 12 pF gate capacitor to vss
XCct cmref vreg sky130_fd_pr__cap_mim_m3_1 w=63 l=63
XCcb vss cmref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4

* DEGENERATED V-TO-I
* 12 x 10u/0.5 lvt: low Vgs at 120 uA, so the steering starts near 0.45 V
XMv pv vctrl sv vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12
* 2.0 kOhm: 120 uA at vmid, about 350 uA/V of steering, so the tune path's noise is small against it.
* n-diffusion of the pump reference's width, which flattens the loop gain. A res_high_po part would
* also let itune rise more when hot, and the bands drift with it.
XRdeg sv vss vss sky130_fd_pr__res_generic_nd w=1 l=17
* 36 x 10u/1 lvt: long for flicker, wide to keep Vsg low so XMv stays saturated near 1.25 V
XPv pv pv vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=36
XPvm itune pv vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=36
XPvc copy pv vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=9

* DUMMY BRANCH
* quarter-size copy of the steered current
XNc copy copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNm fix copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4u/1 diode and copies in the dummy, since the OTA, cancellation and local branches
* together move about 10 times the steered current, four times the copy
XNz fix fix vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNdum vreg fix vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40

.ends
