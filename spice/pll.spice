.subckt pll vdd vss ref lo enable fast_start preset band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ swallow2 swallow1 swallow0 clk_ref clk_div amp_ok phase_ok vctrl_low vctrl_high vreg_ok

* REFERENCE PATH
xref vdd vss ref clk_ref ref_buffer
xpfd vdd vss clk_ref clk_div preset up upb dn dnb phase_ok pfd
xpump vdd vss icp up upb dn dnb preset vctrl charge_pump
xfilter vdd vss vctrl vmid preset loop_filter
xwindow vdd vss vctrl ib_aux vctrl_low vctrl_high window_comparator

* SUPPLIES AND BIAS
xbias vdd vss enable fast_start ib_osc ib_trim ib_aux icp vref vmid bias
xldo vdd vss enable vref ib_aux vreg vreg_ok ldo

* OSCILLATOR, BUFFER AND DIVIDER
xosc vdd vreg vss fast_start vctrl ib_osc ib_trim ib_aux band3 band2 band1 band0 trim3 trim2 trim1 trim0 ap an amp_ok osc
xbuffer vdd vreg vss ap an ib_aux lo clk_osc lo_buffer
xdivider vdd vss clk_osc swallow2 swallow1 swallow0 clk_div divider

* WIRE LOADS
* Estimated from route lengths across a floor plan of about 300 um by 300 um (0.1 fF/um on metal 2).
cw_clk_ref clk_ref vss 15f
cw_clk_div clk_div vss 20f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_vctrl vctrl vss 30f
cw_filter_c1 xfilter.c1 vss 0.5p
cw_pump_dummy xpump.vdum vss 45f
cw_pump_replica xpump.rep vss 0.1p
cw_icp icp vss 20f
cw_ib_osc ib_osc vss 20f
cw_ib_trim ib_trim vss 20f
cw_ib_aux ib_aux vss 40f
cw_vref vref vss 20f
cw_ldo_gate xldo.g vss 200f
cw_ldo_n1 xldo.n1 vss 20f
cw_vmid vmid vss 20f
cw_ap ap vss 8f
cw_an an vss 8f
cw_clk_osc clk_osc vss 10f

* MIM BOTTOM PLATES
* The regulator's Miller and output capacitors have their bottom plates on vreg.
cw_vreg vreg vss 8p
cw_buffer_a xbuffer.in_a vss 13f
cw_buffer_b xbuffer.in_b vss 13f
.ends pll
