.subckt band_bank p n vss band3 band2 band1 band0

* BIT 0
* 4.2u square MIM: about 38 fF, the LSB step
XC0p p x0p sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XC0n n x0n sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
* 2.2u/0.15 a LSB, scaled with the bit: Ron near 0.35 kOhm, Q above 8 at 1.4 GHz, minimum length for Ron
XS0p x0p band0 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XS0n x0n band0 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* 100 kOhm: holds an open switch's drain at the tank common mode, so its junction stays
* reverse biased and the off capacitance stays small and linear
XR0p p x0p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR0n n x0n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 1
XC1p p x1p sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05
XC1n n x1n sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05
XS1p x1p band1 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
XS1n x1n band1 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
XR1p p x1p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR1n n x1n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 2
XC2p p x2p sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45
XC2n n x2n sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45
XS2p x2p band2 vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18
XS2n x2n band2 vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18
XR2p p x2p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR2n n x2n vss sky130_fd_pr__res_high_po w=0.35 l=106

* BIT 3
XC3p p x3p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC3n n x3n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XS3p x3p band3 vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=5.075 as=5.075 pd=35.58 ps=35.58
XS3n x3n band3 vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=5.075 as=5.075 pd=35.58 ps=35.58
XR3p p x3p vss sky130_fd_pr__res_high_po w=0.35 l=106
XR3n n x3n vss sky130_fd_pr__res_high_po w=0.35 l=106

.ends
