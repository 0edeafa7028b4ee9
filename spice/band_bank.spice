.subckt band_bank p n vss band3 band2 band1 band0

* BIT 0
* 4u square MIM: about 34 fF, the LSB step, for steps of 6 to 7 % near 1 GHz
* Bits 0 to 2 are drawn 14, 10 and 2 % above their binary share of bit 3, because every open switch
* keeps a fixed off capacitance. Even steps keep the residual of a band choice at half a step.
XC0p p x0p sky130_fd_pr__cap_mim_m3_1 w=3.98 l=3.98
XC0n n x0n sky130_fd_pr__cap_mim_m3_1 w=3.98 l=3.98
* 2u/0.15 a LSB, scaled with the bit: Ron near 0.4 kOhm, Q above 8 at 1.4 GHz, minimum length for Ron
XS0p x0p band0 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS0n x0n band0 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 100 kOhm: holds an open switch's drain at the tank common mode, so its junction stays
* reverse biased and the off capacitance stays small and linear
XR0p p x0p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR0n n x0n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 1
XC1p p x1p sky130_fd_pr__cap_mim_m3_1 w=5.54 l=5.54
XC1n n x1n sky130_fd_pr__cap_mim_m3_1 w=5.54 l=5.54
XS1p x1p band1 vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
XS1n x1n band1 vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
XR1p p x1p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR1n n x1n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 2
XC2p p x2p sky130_fd_pr__cap_mim_m3_1 w=7.56 l=7.56
XC2n n x2n sky130_fd_pr__cap_mim_m3_1 w=7.56 l=7.56
XS2p x2p band2 vss vss sky130_fd_pr__nfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS2n x2n band2 vss vss sky130_fd_pr__nfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XR2p p x2p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR2n n x2n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 3
XC3p p x3p sky130_fd_pr__cap_mim_m3_1 w=10.57 l=10.57
XC3n n x3n sky130_fd_pr__cap_mim_m3_1 w=10.57 l=10.57
XS3p x3p band3 vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=0.15 ad=3.944 as=3.944 pd=27.78 ps=27.78
XS3n x3n band3 vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=0.15 ad=3.944 as=3.944 pd=27.78 ps=27.78
XR3p p x3p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR3n n x3n vss sky130_fd_pr__res_high_po w=0.35 l=106

.ends
