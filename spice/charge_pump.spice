.subckt charge_pump vdd vss icp up upb dn dnb preset vctrl

* CURRENT REFERENCES
XMPd icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=23.2 pd=194 ps=194  $ 160/1: low-threshold, 0.15 V overdrive at 100 uA leaves the up source saturated near vctrl 1.25 V
XMPu su icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=23.2 pd=194 ps=194  $ 160/1: copy of XMPd, 100 uA up current
XMPr nd icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10/1: half the diode current, the amplifier supplies the rest
XMPb nb icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 10/1: 6 uA for the amplifier tails
XMNb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/1: tail reference
XMNd nd nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 5/1: eighth of XMNn, diode that the replica amplifier trims
XMNn sd nd vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=2.9 as=2.9 pd=22.6 ps=22.6  $ 40/1: 0.15 V overdrive at 100 uA, saturated near vctrl 0.45 V

* STEERING SWITCHES
XMSuv uv upb su vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10/0.15: 70 mV drop at 100 uA and 1.25 V
XMSud vdum up su vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10/0.15: copy of XMSuv
XMSdv dv dn sd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3/0.15: 50 mV drop at 100 uA and 0.45 V
XMSdd vdum dnb sd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3/0.15: copy of XMSdv

* PRESET BLOCKING
XMPp vctrl preset uv vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 20/0.15: 35 mV drop at 100 uA
XMNp vctrl presetb dv vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 6/0.15: 25 mV drop at 100 uA
XMPi presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: static inverter
XMNi presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* REPLICA
* An eighth-size copy of the up and down paths meets at rep. The amplifier moves nd until rep sits at vctrl, so the down current equals the up current at the actual control voltage
XMPx rsu icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=2.9 pd=24.6 ps=24.6  $ 20/1: eighth of XMPu
XMSx1 rp1 vss rsu vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08  $ 1.25/0.15: eighth of XMSuv, always on
XMSx2 rep vss rp1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 2.5/0.15: eighth of XMPp, always on
XMSx3 rep vdd rn1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ 0.75/0.15: eighth of XMNp, always on
XMSx4 rn1 vdd rsd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, near an eighth of XMSdv, always on
XMNx rsd nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 5/1: eighth of XMNn
XCrep rep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25  $ 20x25: 1 pF dominant pole of the replica loop
XMA1 ra rep ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.5: weak inversion, input range down to 0.45 V
XMA2 vdd vctrl ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.5: matches XMA1
XMA3 ra ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/1: low Vsg keeps XMA1 saturated at vctrl 1.25 V
XMA4 nd ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/1: copy of XMA3 into the diode
XMA5 ta nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/1: twice XMNb, 12 uA tail

* DUMMY BUFFER
* Unity-gain follower that holds vdum at vctrl, low-threshold for the same input range
XMB1 x vctrl tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.5: weak inversion, input range down to 0.45 V
XMB2 vdum vdum tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.5: matches XMB1
XMB3 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.5: low Vsg keeps XMB1 saturated at vctrl 1.25 V
XMB4 vdum x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.5: matches XMB3
XMB5 tb nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 6/1: three times XMNb, 18 uA tail
XCdum vdum vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 15x15: 0.45 pF absorbs the switching charge on vdum

.ends charge_pump
