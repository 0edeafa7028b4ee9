* Behavioural oscillator and divider for the settling and spur runs
*
* Ports: vdd vss vctrl clk_div. vctrl sees the gate of a copy of the tune input device, and clk_div is driven by a
* copy of the counters' output inverter, so the detector sees a real edge through its own wire load.
* Parameters: n (division ratio), v1 to v7 (control levels, V, rising) with f1 to f7 (LO frequency at each level,
* Hz), lag (s, divider delay and tune pole taken together) and edge (s, 0 to 100 % time of the inner edge).
*
* The phase is integrated at the divided frequency, so no time step follows the LO. Keep the bench's largest time
* step at 100 ps or less: the integrator takes the control voltage at the end of each step, which at 400 ps drifts
* by about 20 ps a microsecond while the frequency is slewing.

.subckt vco_divider vdd vss vctrl clk_div n=20 v1=0.5 v2=0.6 v3=0.7 v4=0.8 v5=0.9 v6=1.0 v7=1.1
+ f1=1e9 f2=1e9 f3=1e9 f4=1e9 f5=1e9 f6=1e9 f7=1e9 lag=1n edge=100p

* TUNE INPUT LOAD
XMload vss vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LATENCY
Blag vss tuned i={1p/lag}*(v(vctrl)-v(tuned))
Clag tuned vss 1p

* PHASE AND DIVIDED EDGE
* The square model integrates its frequency at every time step and is linear beyond the end levels.
.model divided square(cntl_array=[{v1} {v2} {v3} {v4} {v5} {v6} {v7}]
+ freq_array=[{f1/n} {f2/n} {f3/n} {f4/n} {f5/n} {f6/n} {f7/n}]
+ out_low=0 out_high=1 duty_cycle=0.5 rise_time={edge} fall_time={edge})
Adivided tuned wave divided
Bdrive div_b vss v=v(vdd,vss)*(1-v(wave))

* OUTPUT INVERTER
XMn clk_div div_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp clk_div div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vco_divider
