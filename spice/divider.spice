.subckt divider vdd vss clk_osc swallow2 swallow1 swallow0 clk_div
xprescaler vdd vss clk_osc mc clk_pre prescaler
xcounters vdd vss clk_pre swallow2 swallow1 swallow0 mc clk_div counters

* WIRE LOADS
* Internal nets only. The parent carries the loads of clk_osc and clk_div.
cw_clk_pre clk_pre vss 4f
cw_mc mc vss 3f
.ends
