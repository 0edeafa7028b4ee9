.subckt loop_filter vdd vss vctrl vmid preset

* R
* Two units of 3.0 kohm for 6.0 kohm, sized from the measured Kvco of about 440 MHz/V at 1 GHz
XR1 vctrl r1 vss sky130_fd_pr__res_high_po w=0.69 l=5.25  $ 0.69/5.25: 3.0 kohm unit at tt, head included
XR2 r1 c1 vss sky130_fd_pr__res_high_po w=0.69 l=5.25  $ unit

* C1
* Twelve units of 4.73 pF for 56.8 pF, which puts the zero near 470 kHz
XC1a c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ 4.73 pF unit
XC1b c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ unit
XC1c c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ unit
XC1d c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ unit
XC1e c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ unit
XC1f c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ unit
XC1g c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ unit
XC1h c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ unit
XC1i c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ unit
XC1j c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ unit
XC1k c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ unit
XC1l c1 vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5  $ unit

* C2
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=34.4 l=34.4  $ 2.4 pF, C1/C2 near 30 for the ripple pole

* PRESET CONTROL
XMPi presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: static inverter
XMNi presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMPs vctrl presetb c1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/0.15: shorts R during preset
XMNs vctrl preset c1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.15: shorts R during preset

* PRESET BUFFER BIAS
XMPb bp presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/0.15: bias switch
XRb bp nb vss sky130_fd_pr__res_high_po w=0.35 l=30  $ 0.35/30: about 40 uA at 1.8 V
XMNb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/0.5: tail reference at 5 uA/um
XMNbo nb presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, holds the tail off

* PRESET BUFFER
* Symmetrical OTA in unity gain on the C1 node. The output stage copies the load currents five times and peaks
* near 1.1 mA at the slow corner.
XMT tail nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32  $ 80/0.5: ten times XMNb, Vdsat 0.14 V for a tail near 0.15 V at slow
XM1 pa vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=20.58 ps=20.58  $ 20/0.5: low Vgs at vmid 0.8 V
XM2 pb c1 tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=20.58 ps=20.58  $ 20/0.5: matches XM1
XM3 pa pa vdd3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/0.5: load, one fifth of XMPo
XM4 pb pb vdd4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/0.5: matches XM3
XM5 nc pb vdd4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/0.5: copy of XM4
XM6 nc nc vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/0.5: one fifth of XMNo, nc near the C1 voltage to cut the offset
XMPo c1 pa vddo vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ 40/0.5: five times XM3
XMNo c1 nc vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ 40/0.5: five times XM6
XMNc nc presetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: holds XMNo off

* SUPPLY HEADERS
* The low-threshold devices leak about 40 nA/um at zero Vgs when fast and hot, so every PMOS source sits behind a
* standard-threshold header. Nothing may pull pa or pb up, since that would feed the header nodes in reverse
* through the diode loads. The tail switch pulls them down instead.
XMH3 vdd3 presetb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 20/0.25: 4 pA/um off when fast and hot, against 24 nA/um at L = 0.15
XMH4 vdd4 presetb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ 40/0.25: twice XMH3, so the drops match at balance
XMHo vddo presetb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9  $ 100/0.25: five times XMH3, keeps the x5 mirror
XMNt tail presetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: tail switch, also starts the tail from ground to shorten the kick on vmid

.ends loop_filter
