.subckt trim_dac vreg vss trim3 trim2 trim1 trim0 fixgate itune icanc

* RATIO MIRRORS FROM BOTH TAIL SHARES
* A unit copies a 12th of the fixed diode (3.33u/0.5 on fixgate) and a 90th of the steered diode
* (0.78u/0.5 on itune), so icanc follows the tail current as vctrl moves it. Units keep the diodes'
* length, since a longer unit on the same gate ran 1.5 times its share.
XMf sum fixgate vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.5 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 m=4
XMfs sum itune vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.5 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 m=4
XM0 d0 fixgate vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.5 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
XM0s d0 itune vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.5 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
XM1 d1 fixgate vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.5 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 m=2
XM1s d1 itune vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.5 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 m=2
XM2 d2 fixgate vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.5 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 m=4
XM2s d2 itune vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.5 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 m=4
XM3 d3 fixgate vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.5 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 m=8
XM3s d3 itune vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.5 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 m=8

* SWITCHES
* 2u/0.15 a unit: under 20 mV of drop at 8 uA
XS0 sum trim0 d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1 sum trim1 d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XS2 sum trim2 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XS3 sum trim3 d3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8

* OUTPUT MIRROR
* 4 x 20u/1 lvt: up to 180 uA with Vsg near 0.55 V
XPd sum sum vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4
XPo icanc sum vreg vreg sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4

.ends
