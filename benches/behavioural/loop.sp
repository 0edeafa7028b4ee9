* TOKLA loop on behavioural oscillator, divider, detector and pump

.param vdd=1.8 vmid={0.47*vdd} fref=50e6 n=20
.param icp=100u rfilt=9.4k c1=47p c2=1.6p
.param kvco=250e6 fres=-0.02 phase_deg=30
.param f0={n*fref*(1+fres)}

* REFERENCE, 50 OHM AND 200 PS EDGES
vref refsrc 0 pulse(0 {vdd} {20n + phase_deg/360/fref} 200p 200p {0.5/fref-200p} {1/fref})
rref refsrc ref 50
cref ref 0 50f

* OSCILLATOR AND DIVIDER
.model vco d_osc(cntl_array=[0 {vdd}] freq_array=[{f0-kvco*vmid} {f0+kvco*(vdd-vmid)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model divide d_fdiv(div_factor={n} high_cycles={n/2} i_count=0 rise_delay=1p fall_delay=1p)
avco vctrl lo_d vco
adiv lo_d div_d divide

* DETECTOR WITH 200 PS RESET DELAY
.model slicer adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model both d_and(rise_delay=200p fall_delay=20p)
.model one d_pullup
aref [ref] [ref_d] slicer
aone high one
aup high ref_d nil_set rst up_d nil_upb flop
adn high div_d nil_set2 rst dn_d nil_dnb flop
.model zero d_pulldown
anil1 nil_set zero
anil2 nil_set2 zero
arst [up_d dn_d] rst both

* PUMP AND FILTER
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
alevels [up_d dn_d div_d lo_d] [up dn clk_div lo] level
bpump 0 vctrl i={icp/vdd}*(v(up)-v(dn))
rfilt vctrl nc1 {rfilt}
cc1 nc1 0 {c1}
cc2 vctrl 0 {c2}

.ic v(vctrl)={vmid} v(nc1)={vmid}
.options method=trap
.tran 20p 4u
.control
run
wrdata behavioural_edges.txt v(ref) v(clk_div) v(lo)
wrdata behavioural_vctrl.txt v(vctrl)
meas tran vctrl_end avg v(vctrl) from=3.5u to=4u
meas tran vctrl_pp pp v(vctrl) from=3.5u to=4u
quit
.endc
.end
