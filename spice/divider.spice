.subckt divider vdd vss clk_osc swallow2 swallow1 swallow0 clk_div
xprescaler vdd vss clk_osc mc clk_pre prescaler
xcounters vdd vss clk_pre swallow2 swallow1 swallow0 mc clk_div counters

* WIRE LOADS
Cw_clk_osc clk_osc vss 3f
Cw_clk_pre clk_pre vss 4f
Cw_mc mc vss 3f
Cw_clk_div clk_div vss 5f
.ends
