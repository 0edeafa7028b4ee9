.subckt osc vdd vreg vss fast_start vctrl ib_osc ib_trim ib_aux band3 band2 band1 band0 trim3 trim2 trim1 trim0 ap an amp_ok

xcore vreg vss ap an bp bn itune ifix fixgate cmref icanc ib_trim osc_core
xbank_a ap an vss band3 band2 band1 band0 band_bank
xbank_b bp bn vss band3 band2 band1 band0 band_bank
xtune vreg vss fast_start vctrl ib_osc ifix fixgate cmref itune tune
xtrim vreg vss trim3 trim2 trim1 trim0 fixgate itune icanc trim_dac
xpeak vdd vreg vss ap an ib_aux amp_ok peak_detector

* TANK ROUTING
Cw_ap ap vss 12f
Cw_an an vss 12f
Cw_bp bp vss 9f
Cw_bn bn vss 9f

* MIM BOTTOM PLATES
* The kit model leaves the bottom plate out, so about 10 % of each MIM is placed here.
Cw_bap0 xbank_a.x0p vss 10.5f
Cw_ban0 xbank_a.x0n vss 10.5f
Cw_bap1 xbank_a.x1p vss 18.9f
Cw_ban1 xbank_a.x1n vss 18.9f
Cw_bap2 xbank_a.x2p vss 35.1f
Cw_ban2 xbank_a.x2n vss 35.1f
Cw_bap3 xbank_a.x3p vss 67.5f
Cw_ban3 xbank_a.x3n vss 67.5f
Cw_bbp0 xbank_b.x0p vss 10.5f
Cw_bbn0 xbank_b.x0n vss 10.5f
Cw_bbp1 xbank_b.x1p vss 18.9f
Cw_bbn1 xbank_b.x1n vss 18.9f
Cw_bbp2 xbank_b.x2p vss 35.1f
Cw_bbn2 xbank_b.x2n vss 35.1f
Cw_bbp3 xbank_b.x3p vss 67.5f
Cw_bbn3 xbank_b.x3n vss 67.5f
Cw_tune_plate vreg vss 1p

* BIAS AND CONTROL ROUTING
Cw_itune itune vss 20f
Cw_ifix ifix vss 10f
Cw_fixgate fixgate vss 20f
Cw_cmref cmref vss 20f
Cw_icanc icanc vss 10f

.ends
