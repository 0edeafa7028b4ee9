.subckt window_comparator vdd vss vctrl ib_aux vctrl_low vctrl_high

* THRESHOLD DIVIDER
* Lengths in the ratio 13:12:11 with the heads taken off, so the taps sit at 1.15/1.8 and 0.55/1.8 of vdd
XRt vdd thi vss sky130_fd_pr__res_high_po w=0.35 l=138  $ 0.35/138: 130 kohm top, 5 uA in total
XRm thi tlo vss sky130_fd_pr__res_high_po w=0.35 l=127  $ 0.35/127: 120 kohm middle
XRb tlo vss vss sky130_fd_pr__res_high_po w=0.35 l=116  $ 0.35/116: 110 kohm bottom

* BIAS
XMN0 pb ib_aux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/1: 2 uA from ib_aux
XMP0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/1: PMOS reference for the low comparator tail

* LOW COMPARATOR
* PMOS pair because the 0.52 V threshold is too low for an NMOS pair
XMPt tl pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/1: 2 uA tail
XMP1 la vctrl tl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/2: input pair, long for gain at 125 C
XMP2 lo tlo tl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/2: input pair, long for gain at 125 C
XMN1 la la vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/4: mirror load, long for gain at 125 C
XMN2 lo la vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/4: mirror load, long for gain at 125 C
XMP3 vctrl_low lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, with XMN3 puts the trip near the load diode voltage
XMN3 vctrl_low lo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: trip near the load diode voltage

* HIGH COMPARATOR
XMNt th ib_aux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/1: 2 uA tail from ib_aux
XMN4 ha thi th vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/0.5: input pair
XMN5 ho vctrl th vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/0.5: input pair
XMP4 ha ha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/1: mirror load
XMP5 ho ha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/1: mirror load
XMP6 vctrl_high ho vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: output inverter
XMN6 vctrl_high ho vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

.ends window_comparator
