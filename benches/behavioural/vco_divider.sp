* Behavioural oscillator and divider for the settling and spur runs
*
* Ports: vdd vss vctrl clk_div. vctrl sees the gate of a copy of the tune input device, and clk_div is driven by a
* copy of the counters' output inverter, so the detector sees a real edge through its own wire load.
* Parameters: n (division ratio), v1 to v7 (control levels, V, rising) with f1 to f7 (LO frequency at each level,
* Hz), lag (s, divider delay and tune pole taken together) and edge (s, 0 to 100 % time of the inner edge).
*
* The phase is integrated at the divided frequency, so no time step follows the LO. Run it with trtol=1, which
* ngspice sets by itself in a deck with XSPICE devices: the divided edges then land within 10 ps of a run at 20 ps
* steps with steps of up to 400 ps, while at the default trtol=7 they moved by up to 0.25 ns.

.subckt vco_divider vdd vss vctrl clk_div n=20 v1=0.5 v2=0.6 v3=0.7 v4=0.8 v5=0.9 v6=1.0 v7=1.1
+ f1=1e9 f2=1e9 f3=1e9 f4=1e9 f5=1e9 f6=1e9 f7=1e9 lag=1n edge=100p

* TUNE INPUT LOAD
XMload vss vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LATENCY
.param conductance={1p/lag}
Blag vss tuned i=(v(vctrl)-v(tuned))*{conductance}
Clag tuned vss 1p

* PHASE AND DIVIDED EDGE
* ph counts divided cycles, 1 V a cycle, and is held at 0 for the operating point. Its 1 Pohm leak costs about
* 0.002 ppm at 100 cycles. The tuning table is a sum of ramps, so it is linear beyond its end levels. Every brace
* in the behavioural lines holds a bare name, because ngspice misread a brace with an expression in it there.
.param s1={(f2-f1)/(v2-v1)} s2={(f3-f2)/(v3-v2)} s3={(f4-f3)/(v4-v3)}
.param s4={(f5-f4)/(v5-v4)} s5={(f6-f5)/(v6-v5)} s6={(f7-f6)/(v7-v6)}
.param d2={s2-s1} d3={s3-s2} d4={s4-s3} d5={s5-s4} d6={s6-s5}
.param unit={1p/n} gain={1.1*n/(2*3.14159265359*0.8*edge*f4)} half={vdd/2}
Bphase vss ph i=(time > 0)*{unit}*({f1}+{s1}*(v(tuned)-{v1})+{d2}*uramp(v(tuned)-{v2})
+ +{d3}*uramp(v(tuned)-{v3})+{d4}*uramp(v(tuned)-{v4})+{d5}*uramp(v(tuned)-{v5})+{d6}*uramp(v(tuned)-{v6}))
Cphase ph vss 1p
Rphase ph vss 1e15

* div_b falls as ph passes each half cycle, with a tanh edge whose 10 to 90 % time is 0.8 edge.
Bdrive div_b vss v={half}*(1+tanh({gain}*sin(2*pi*v(ph))))

* OUTPUT INVERTER
XMn clk_div div_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp clk_div div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vco_divider
