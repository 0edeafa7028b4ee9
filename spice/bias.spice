.subckt bias vdd vss enable fast_start ib_osc ib_trim ib_aux icp vref vmid

* ENABLE AND FAST-START LOGIC
XMIE1 en_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMIE2 en_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for balanced edges
XMIF1 fs_b fast_start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMIF2 fs_b fast_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for balanced edges

* BETA MULTIPLIER
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 2, 10 uA near vov 0.15
XMN2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 against XMN1
* Four fifths of R is n-diffusion. Its larger temperature coefficient lets the current rise when hot by
* about what the core loses at a fixed current, so a served band stays within 2 % from -40 to 125 C at slow
* and fast. With half of R in n-diffusion the doubled tank ran 3 to 6 % faster hot. The share was set
* from tuning tables at both temperature ends. R cancels from the loop gain, so only XRQ and XRdeg must
* keep their types.
XRS rs rsm vss sky130_fd_pr__res_high_po w=0.35 l=0.85 $ 1.8k of the 8.9k that sets gm of XMN1, mostly contact heads
XRSN rsm vss vss sky130_fd_pr__res_generic_nd w=1 l=60 $ 7.1k, 1 um wide against active CD
XMP1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low-vt, vsg near 0.7 V at 10 uA
XMP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMP1

* START-UP AND POWER-DOWN
XMS1 st en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
XMS2 st ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns XMS1 once the core runs
XMS3 pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick current into the core
XMS4 st en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds start-up off when disabled
XMD1 pg enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS gates to vdd when off
XMD2 ng en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS gates to vss when off

* OSCILLATOR GATE FILTER
* The beta multiplier carries vdd ripple at 10 MHz onto ng, and ib_osc and ib_trim set the tank's
* currents, so their gate line is filtered. fast_start shorts the filter to let them settle in 0.5 us.
XRG1 ng ngx vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
XRG2 ngx ngf vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
XCG ngf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, a pole near 80 kHz
XMGB ng fast_start ngf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass while fast_start is high

* CONSTANT-GM OUTPUTS
XMO1 ib_osc ngf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10x XMN1, 100 uA
XMO2 ib_trim ngf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5x XMN1, 50 uA

* SUPPLY DIVIDERS
XMD3 top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 0.1 % drop at 18 uA
XRV1 top t4 vss sky130_fd_pr__res_high_po w=0.35 l=19 $ five equal 20k units, taps at 0.8 and 0.2
XRV2 t4 t3 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRV3 t3 t2 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRV4 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRV5 t1 vss vss sky130_fd_pr__res_high_po w=0.35 l=19
XMD4 topm en_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.1 % drop at 5 uA
XRM1 topm m16 vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 17 equal units, vmid at 8/17
XRM2 m16 m15 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM3 m15 m14 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM4 m14 m13 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM5 m13 m12 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM6 m12 m11 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM7 m11 m10 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM8 m10 m9 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM9 m9 vmid vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM10 vmid m7 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM11 m7 m6 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM12 m6 m5 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM13 m5 m4 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM14 m4 m3 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM15 m3 m2 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM16 m2 m1 vss sky130_fd_pr__res_high_po w=0.35 l=19
XRM17 m1 vss vss sky130_fd_pr__res_high_po w=0.35 l=19

* VREF FILTER
XRF1 t4 f1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 800k with 3 pF, corner 64 kHz typical, 87 kHz low
XRF2 f1 f2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRF3 f2 f3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRF4 f3 f4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRF5 f4 f5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRF6 f5 f6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRF7 f6 f7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRF8 f7 vref vss sky130_fd_pr__res_high_po w=0.35 l=100
XCF vref vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF, tap impedance gives 60 ns with the bypass on
XMF1 t4 fs_b vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass near 1k at vsg 1.4 V

* AUX BIAS
XMA1 ta pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA tail, copy of XMP2
XMA2 da t1 ta vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ standard vt lifts ta, so XMA3 stays saturated
XMA3 gc cx ta vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ matches XMA2
XMA4 da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMA5 gc da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMA4
XCC gc vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, dominant pole of the follower loop
XMA6 gc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off when disabled
XMCX dx gc cx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 vdd across XRCX
XRCX cx vss vss sky130_fd_pr__res_high_po w=0.35 l=35.2 $ 36k, 10 uA
XMX1 dx dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for the copy
XMX2 ib_aux dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMX1
XMX3 ib_aux ib_aux vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared reference diode, 10 uA
XMX4 ib_aux en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ receivers off when disabled

* PUMP CURRENT
* Icp goes as R_nd / (mu R_bias^2 R_hpo), against Kvco/f as mu R_bias^2 / R_deg, so the loop gain holds
* while Icp itself moves 0.65 to 1.7 times over the corners. XRQ must stay n-diffusion of R_deg's width and
* XRCP res_high_po of the filter's width, or the crossover follows the corners again.
* Three fifths of the pump reference is p-diffusion (XRQP). Its wider process spread and its temperature
* coefficient put R_Q up 3 % at slow and 125 C and down 3 % at fast and -40 C against n-diffusion alone,
* which offsets the tank's Kvco/f, high at fast and cold, and narrows the crossover over the corners.
XMQ1 vx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice XMP2, 21 uA
XRQ vx vq vss sky130_fd_pr__res_generic_nd w=1 l=64.9 $ 7.7k
* The well is tied to the resistor's top end, so no junction is forward and vdd has no path into the
* reference. With the well on vdd the kit's junction model cut ngspice's time step three to four times in
* several oscillator decks, and on vx it stalled one of them.
XRQP vq vss vq sky130_fd_pr__res_generic_pd w=1 l=59.5 $ 11.5k in its own n-well, 0.40 V at tt with XRQ
XMQ2 tq pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA tail, copy of XMP2
XMQ3 dq vx tq vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ standard vt, as XMA2
XMQ4 gq cs tq vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ matches XMQ3
XMQ5 dq dq vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMQ6 gq dq vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMQ5
XCQ gq vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, dominant pole of the follower loop
XMQ7 gq en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pump current off when disabled
XMCP icp gq cs vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ low-vt, wide: XMQ4 stays saturated at 190 uA, slow and hot
XRCP cs vss vss sky130_fd_pr__res_high_po w=0.69 l=6.65 $ 3.66k, 111 uA at tt for Icp R of 665 mV with the 6.0k filter

.ends bias
