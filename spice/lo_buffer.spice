.subckt lo_buffer vdd vss ap an ib_aux lo clk_osc

* INPUT COUPLING
* 8u x 8u, about 130 fF: passes most of the tank swing onto the input stage
XCa ap in_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCb an in_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* SELF-BIASED INPUT STAGES
* Low-threshold NMOS keeps gain at the slow corner at -40 C, where Vtn + |Vtp| nears vdd.
* 1.5u/4.5u: gain of about 6 at 1.4 GHz with a 150 mV swing at every corner
XMA1 out_a in_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMA2 out_a in_a vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMB1 out_b in_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB2 out_b in_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* 0.42u/2u pass pairs: about 40 kOhm, which holds each input at its trip point
XMA3 in_a vdd out_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA4 in_a vss out_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 in_b vdd out_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4 in_b vss out_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SQUARING STAGES
* 1u/3u, same devices and ratio as the input stage, so they switch at its output level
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
