.subckt band_bank p n vss band3 band2 band1 band0

* BIT 0
* 5.6u square MIM: about 68 fF, the LSB step, for steps of 6 to 7 % near 1 GHz
* Bits 0 to 2 are drawn 14, 10 and 2 % above their binary share of bit 3, because every open switch
* keeps a fixed off capacitance. Even steps keep the residual of a band choice at half a step.
XC0p p x0p sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.63
XC0n n x0n sky130_fd_pr__cap_mim_m3_1 w=5.63 l=5.63
* 4u/0.15 a LSB, scaled with the bit: Ron near 0.2 kOhm, Q above 8 at 1.4 GHz, minimum length for Ron
XS0p x0p band0 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0n x0n band0 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 100 kOhm: holds an open switch's drain at the tank common mode, so its junction stays
* reverse biased and the off capacitance stays small and linear
XR0p p x0p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR0n n x0n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 1
XC1p p x1p sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
XC1n n x1n sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
XS1p x1p band1 vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=0.15 ad=2.146 as=2.146 pd=15.38 ps=15.38
XS1n x1n band1 vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=0.15 ad=2.146 as=2.146 pd=15.38 ps=15.38
XR1p p x1p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR1n n x1n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 2
XC2p p x2p sky130_fd_pr__cap_mim_m3_1 w=10.69 l=10.69
XC2n n x2n sky130_fd_pr__cap_mim_m3_1 w=10.69 l=10.69
XS2p x2p band2 vss vss sky130_fd_pr__nfet_01v8 w=14.0 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XS2n x2n band2 vss vss sky130_fd_pr__nfet_01v8 w=14.0 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XR2p p x2p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR2n n x2n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 3
XC3p p x3p sky130_fd_pr__cap_mim_m3_1 w=14.95 l=14.95
XC3n n x3n sky130_fd_pr__cap_mim_m3_1 w=14.95 l=14.95
XS3p x3p band3 vss vss sky130_fd_pr__nfet_01v8 w=27.2 l=0.15 ad=7.888 as=7.888 pd=54.98 ps=54.98
XS3n x3n band3 vss vss sky130_fd_pr__nfet_01v8 w=27.2 l=0.15 ad=7.888 as=7.888 pd=54.98 ps=54.98
XR3p p x3p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR3n n x3n vss sky130_fd_pr__res_high_po w=0.35 l=106

.ends
