.subckt pfd vdd vss clk_ref clk_div preset up upb dn dnb phase_ok

* UP FLIP-FLOP
* TSPC stage with D tied high. Node au is dynamic only while clk_ref is high
XMP1u n1u rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, precharge has half a period
XMP2u au clk_ref n1u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: stacked with XMP1u
XMN1u au rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 0.84/0.15: fast reset of au
XMP3u qbu au vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 1.68/0.15: fast reset of qbu
XMN3u qbu clk_ref n2u vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: stacked pull-down
XMN4u n2u au vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: stacked pull-down

* UP DRIVERS
* The pass gate stands in for one inverter delay so that up and upb cross together
XMP5u qbu vss tu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: delay matched to inverter
XMN5u qbu vdd tu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMP6u up tu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: drives pump switch gates
XMN6u up tu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: drives pump switch gates
XMP7u qu qbu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: inner stage
XMN7u qu qbu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMP8u upb qu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: drives pump switch gates
XMN8u upb qu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: drives pump switch gates

* DOWN FLIP-FLOP
XMP1d n1d rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, precharge has half a period
XMP2d ad clk_div n1d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: stacked with XMP1d
XMN1d ad rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 0.84/0.15: fast reset of ad
XMP3d qbd ad vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 1.68/0.15: fast reset of qbd
XMN3d qbd clk_div n2d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: stacked pull-down
XMN4d n2d ad vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: stacked pull-down

* DOWN DRIVERS
XMP5d qbd vss td vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: delay matched to inverter
XMN5d qbd vdd td vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMP6d dn td vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: drives pump switch gates
XMN6d dn td vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: drives pump switch gates
XMP7d qd qbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: inner stage
XMN7d qd qbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMP8d dnb qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: drives pump switch gates
XMN8d dnb qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: drives pump switch gates

* RESET
* Each side reaches the NOR through an RC of res_high_po and gate capacitance. The RC moves less over the corners than gate delay does, which keeps the reset pulse inside 150 to 300 ps
XRu qbu qbud vss sky130_fd_pr__res_high_po w=0.35 l=2  $ 0.35/2: reset delay with the gate load below
XMCu vss qbud vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ 1.4/1: sets 206 ps of reset at tt
XRd qbd qbdd vss sky130_fd_pr__res_high_po w=0.35 l=2  $ 0.35/2: matches XRu
XMCd vss qbdd vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ 1.4/1: matches XMCu
XMP9a n9 qbud vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ 2.52/0.15: stacked pull-up drives five gates
XMP9b rst qbdd n9 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ 2.52/0.15: stacked pull-up drives five gates
XMN9a rst qbud n9n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMN9b rst qbdd n9n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* RESET HELD BY PRESET
* Both flip-flops stay cleared while preset is high, so the first edge after release sets the branch. Without it
* the detector kept whatever branch the free-running divider had left, often 338 degrees off.
XMN9c n9n presetb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: twice the pull-downs above, small added delay
XMP9c rst presetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: holds rst high during preset
XMP10 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: static inverter
XMN10 presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMP11 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: latch clock
XMN11 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* PHASE WINDOW
* xb is low while exactly one of up and dn is high, and wide flags a difference longer than the RC below
XMP12a xb1 up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 1.68/0.15: aoi pull-up
XMP12b xb1 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 1.68/0.15: aoi pull-up
XMP12c xb upb xb1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 1.68/0.15: aoi pull-up
XMP12d xb dn xb1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 1.68/0.15: aoi pull-up
XMN12a xb up n12a vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: stacked, pulls xb through the RC load
XMN12b n12a dnb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: stacked, pulls xb through the RC load
XMN12c xb upb n12c vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: stacked, pulls xb through the RC load
XMN12d n12c dn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: stacked, pulls xb through the RC load
XRw xb xbd vss sky130_fd_pr__res_high_po w=0.35 l=1.5  $ 0.35/1.5: window of about 150 ps with the gate load below
XMCw vss xbd vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ 0.7/1: gate capacitance for the window
XMP13a n13 xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ 1.26/0.15: stacked nor pull-up
XMP13b wide xbd n13 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ 1.26/0.15: stacked nor pull-up
XMN13a wide xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMN13b wide xbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* ERROR LATCH
* Set by wide, cleared once up and dn are both low again, so it still holds while rst samples it
XMP14a n14 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: nor pull-up
XMP14b idle dn n14 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: nor pull-up
XMN14a idle up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMN14b idle dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMP15a n15 idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: nor pull-up
XMP15b err errn n15 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: nor pull-up
XMN15a err idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMN15b err errn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMP16a n16 wide vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: nor pull-up
XMP16b errn err n16 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: nor pull-up
XMN16a errn wide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMN16b errn err vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* PHASE_OK LATCH
* Transparent while rst is high, the one moment in a cycle when the error latch is settled
XMP17 errd errn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: overrides the keeper within the reset pulse
XMN17 errd errn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: overrides the keeper within the reset pulse
XMP18 errd rstb hold vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: latch input gate
XMN18 errd rst hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: latch input gate
XMP19 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: latch inverter
XMN19 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMP20 hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/2: weak keeper
XMN20 hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/2: weak keeper
XMP21 phase_ok hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: output to logic
XMN21 phase_ok hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

.ends pfd
