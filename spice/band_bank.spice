.subckt band_bank p n vss band3 band2 band1 band0

* BIT 0
* 6.9u square MIM: about 100 fF, the LSB step, for steps of 6 to 7 % near 1 GHz. Every MIM and
* switch is 1.5 times the area of the first sizing, with the tank.
* Bits 0 to 2 are drawn 14, 10 and 2 % above their binary share of bit 3, because every open switch
* keeps a fixed off capacitance. Even steps keep the residual of a band choice at half a step.
XC0p p x0p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XC0n n x0n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* 6u/0.15 a LSB, scaled with the bit: Ron near 0.13 kOhm, Q above 8 at 1.4 GHz, minimum length for Ron
XS0p x0p band0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS0n x0n band0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 100 kOhm: holds an open switch's drain at the tank common mode, so its junction stays
* reverse biased and the off capacitance stays small and linear
XR0p p x0p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR0n n x0n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 1
XC1p p x1p sky130_fd_pr__cap_mim_m3_1 w=9.59 l=9.59
XC1n n x1n sky130_fd_pr__cap_mim_m3_1 w=9.59 l=9.59
XS1p x1p band1 vss vss sky130_fd_pr__nfet_01v8 w=11.1 l=0.15 ad=3.219 as=3.219 pd=22.78 ps=22.78
XS1n x1n band1 vss vss sky130_fd_pr__nfet_01v8 w=11.1 l=0.15 ad=3.219 as=3.219 pd=22.78 ps=22.78
XR1p p x1p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR1n n x1n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 2
XC2p p x2p sky130_fd_pr__cap_mim_m3_1 w=13.09 l=13.09
XC2n n x2n sky130_fd_pr__cap_mim_m3_1 w=13.09 l=13.09
XS2p x2p band2 vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XS2n x2n band2 vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XR2p p x2p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR2n n x2n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 3
XC3p p x3p sky130_fd_pr__cap_mim_m3_1 w=18.31 l=18.31
XC3n n x3n sky130_fd_pr__cap_mim_m3_1 w=18.31 l=18.31
XS3p x3p band3 vss vss sky130_fd_pr__nfet_01v8 w=40.8 l=0.15 ad=11.83 as=11.83 pd=82.18 ps=82.18
XS3n x3n band3 vss vss sky130_fd_pr__nfet_01v8 w=40.8 l=0.15 ad=11.83 as=11.83 pd=82.18 ps=82.18
XR3p p x3p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR3n n x3n vss sky130_fd_pr__res_high_po w=0.35 l=106

.ends
