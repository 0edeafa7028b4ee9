.subckt band_bank p n vss band3 band2 band1 band0

* BIT 0
* 3.9u square MIM: about 33 fF, the LSB step
XC0p p x0p sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XC0n n x0n sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
* 1.9u/0.15 a LSB, scaled with the bit: Ron near 0.4 kOhm, Q above 8 at 1.4 GHz, minimum length for Ron
XS0p x0p band0 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
XS0n x0n band0 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* 100 kOhm: holds an open switch's drain at the tank common mode, so its junction stays
* reverse biased and the off capacitance stays small and linear
XR0p p x0p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR0n n x0n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 1
XC1p p x1p sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XC1n n x1n sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XS1p x1p band1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
XS1n x1n band1 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
XR1p p x1p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR1n n x1n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 2
XC2p p x2p sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
XC2n n x2n sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
XS2p x2p band2 vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XS2n x2n band2 vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XR2p p x2p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR2n n x2n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 3
XC3p p x3p sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC3n n x3n sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XS3p x3p band3 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XS3n x3n band3 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XR3p p x3p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR3n n x3n vss sky130_fd_pr__res_high_po w=0.35 l=106

.ends
