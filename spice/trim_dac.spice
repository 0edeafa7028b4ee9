.subckt trim_dac vreg vss trim3 trim2 trim1 trim0 itune icanc

* RATIO MIRROR FROM ITUNE
* 1.67u/0.5 unit at the osc_core itune density: itune/24 a unit
XMf sum itune vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=0.5 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 m=4
XM0 d0 itune vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=0.5 ad=0.4843 as=0.4843 pd=3.92 ps=3.92
XM1 d1 itune vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=0.5 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 m=2
XM2 d2 itune vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=0.5 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 m=4
XM3 d3 itune vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=0.5 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 m=8

* SWITCHES
* 1u/0.15 a unit: under 20 mV of drop at 4 uA
XS0 sum trim0 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 sum trim1 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XS2 sum trim2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XS3 sum trim3 d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8

* OUTPUT MIRROR
* 2 x 10u/0.5 lvt: up to 90 uA with Vsg near 0.55 V
XPd sum sum vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XPo icanc sum vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2

.ends
