Behavioural loop after a phase and frequency step, for the loop model tests
* ngspice writes behavioural_step.txt, one line a reference cycle: the cycle and the time in
* ps from the reference's rising edge to the divider's, both at 0.9 V. The divider starts
* 40 degrees ahead of the reference with the oscillator 2 % slow and the filter at rest at vmid.

.param vdd=1.8 vmid={0.47*vdd} fref=50e6 n=20
.param icp=100u rfilt=9.4k c1=47p c2=1.6p kvco=250e6 fres=-0.02
.param f0={n*fref*(1+fres)}

* REFERENCE
vref ref 0 pulse(0 {vdd} 22.05n 200p 200p {0.5/fref-200p} {1/fref})

* OSCILLATOR AND DIVIDER
* i_count=1 holds the first divider edge back to the 20th oscillator edge, after 19.9 ns
.model vco d_osc(cntl_array=[0 {vdd}] freq_array=[{f0-kvco*vmid} {f0+kvco*(vdd-vmid)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model divide d_fdiv(div_factor={n} high_cycles={n/2} i_count=1 rise_delay=1p fall_delay=1p)
avco vctrl lo_d vco
adiv lo_d div_d divide

* DETECTOR WITH 200 PS RESET DELAY
.model slicer adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model both d_and(rise_delay=200p fall_delay=20p)
.model one d_pullup
.model zero d_pulldown
aref [ref] [ref_d] slicer
aone high one
aup high ref_d nil_set rst up_d nil_upb flop
adn high div_d nil_set2 rst dn_d nil_dnb flop
anil1 nil_set zero
anil2 nil_set2 zero
arst [up_d dn_d] rst both

* PUMP AND FILTER
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
alevels [up_d dn_d div_d] [up dn clk_div] level
bpump 0 vctrl i={icp/vdd}*(v(up)-v(dn))
rfilt vctrl nc1 {rfilt}
cc1 nc1 0 {c1}
cc2 vctrl 0 {c2}

.ic v(vctrl)={vmid} v(nc1)={vmid}
.options method=trap
.control
set num_threads=1
tran 20p 3.05u
let k = 1
while k <= 150
  meas tran ref_edge when v(ref)=0.9 rise=$&k
  meas tran div_edge when v(clk_div)=0.9 rise=$&k
  let lag_ps = (div_edge - ref_edge) * 1e12
  echo "$&k $&lag_ps" >> behavioural_step.txt
  let k = k + 1
end
quit
.endc
.end
