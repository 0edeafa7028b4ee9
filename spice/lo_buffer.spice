.subckt lo_buffer vdd vreg vss ap an ib_aux lo clk_osc

* INPUT COUPLING
* 8u x 8u, about 130 fF: passes most of the tank swing onto the input stage
XCa ap in_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCb an in_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* SELF-BIASED INPUT STAGES
* The input stages run from vreg. On vdd their input capacitance followed the supply and pulled the tank
* by about 18 ps peak-to-peak under 20 mV of ripple at 10 MHz.
* Low-threshold devices on both sides, because Vtn + |Vtp| of standard devices nears vreg at the slow
* corner at -40 C. 1.5u/3u at L = 0.15/0.35 puts the trip near vreg/2.
XMA1 out_a in_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMA2 out_a in_a vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB1 out_b in_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB2 out_b in_b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.42u/2u pass pairs: about 40 kOhm, which holds each input at its trip point. Through the stage's
* gain they load the tank, so the NMOS gate is on vreg as well. It is low-threshold because a standard
* device with its gate on vreg is nearly off at the slow corner at -40 C, where the inputs then drift.
XMA3 in_a vreg out_a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA4 in_a vss out_a vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 in_b vreg out_b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4 in_b vss out_b vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SQUARING STAGES
* 1u/3u on vdd. Their trip sits above the input stage's rest level, which the latch below absorbs,
* and the input stage's outputs swing 0 to vreg, enough to switch them fully.
XML1 lo_1 out_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 lo_1 out_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD1 clk_1 out_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 clk_1 out_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1u/3u: drive the latch below from full-swing inputs
XML3 lo_2 lo_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4 lo_2 lo_1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3 clk_2 clk_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 clk_2 clk_1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PHASE LATCH
* Each edge of lo_2 and clk_2 waits for the later of the two sides, so both come out at 50 % duty
* whatever the duty of each side. The latch must match the drivers above, and only full-swing
* nodes may carry it, since a weaker drive would hold it.
* 1u/3u: equal to the drivers
XMX1 clk_2 lo_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX2 clk_2 lo_2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMX3 lo_2 clk_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX4 lo_2 clk_2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* LO DRIVER
* 2.5u/7.5u: fanout of about 3
XML5 lo_3 lo_2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XML6 lo_3 lo_2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
* 3u/9u twice: 100 fF in about 50 ps
XML7 lo lo_3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
XML8 lo lo_3 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=2

* DIVIDER DRIVER
* 2.5u/7.5u: about 40 fF of prescaler clock and wiring
XMD5 clk_osc clk_2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMD6 clk_osc clk_2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58

.ends
