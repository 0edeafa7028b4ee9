* Behavioural oscillator and divider on a phase node, a drop-in for vco_divider
*
* The XSPICE square model of vco_divider stopped the closed loop with Timestep too small at its own edges (spur
* bench, tt, 100 ps steps). Here the divider's phase against fcentre/n is a node, and the edge is a smooth
* function of it that sets no breakpoint. fcentre should lie near the locked frequency, so that the node stays
* within a few cycles of zero, and lead (cycles) moves the first edge earlier.

.subckt phase_divider vdd vss vctrl clk_div n=20 v1=0.5 v2=0.6 v3=0.7 v4=0.8 v5=0.9 v6=1.0 v7=1.1
+ f1=1e9 f2=1e9 f3=1e9 f4=1e9 f5=1e9 f6=1e9 f7=1e9 lag=1n edge=100p fcentre={f4} lead=0

* TUNE INPUT LOAD
XMload vss vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LATENCY
Blag vss tuned i={1p/lag}*(v(vctrl)-v(tuned))
Clag tuned vss 1p

* PHASE
* Cycles of the divided output ahead of fcentre/n. pwl() is linear beyond the end levels.
Bphase vss phase i=(pwl(v(tuned), {v1}, {f1}, {v2}, {f2}, {v3}, {f3}, {v4}, {f4}, {v5}, {f5}, {v6}, {f6}, {v7}, {f7}) - {fcentre})/{n}
Cphase phase vss 1
.ic v(phase)={lead}

* DIVIDED EDGE
* tanh(k sin) spans its full swing in 4/(2 pi k) of a cycle, which sets k from edge. The first rising edge
* comes half a period after the start, as in vco_divider.
Bwave wave vss v=0.5*(1 - tanh({2/(pi*edge)*n/fcentre}*sin(2*pi*({fcentre/n}*time + v(phase)))))
Bdrive div_b vss v=v(vdd,vss)*(1-v(wave))

* OUTPUT INVERTER
XMn clk_div div_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp clk_div div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends phase_divider
