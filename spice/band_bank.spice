.subckt band_bank p n vss band3 band2 band1 band0

* BIT 0
* 3.4u square MIM: about 25 fF, the LSB step
XC0p p x0p sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XC0n n x0n sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
* 1.5u/0.15: Ron near 0.5 kOhm, Q above 8 at 1.4 GHz, minimum length for Ron
XS0p x0p band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS0n x0n band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* BIT 1
XC1p p x1p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XC1n n x1n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XS1p x1p band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1n x1n band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* BIT 2
XC2p p x2p sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
XC2n n x2n sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
XS2p x2p band2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS2n x2n band2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BIT 3
XC3p p x3p sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC3n n x3n sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XS3p x3p band3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS3n x3n band3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends
