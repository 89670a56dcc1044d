* gotfir clock path
.subckt clocking clk pd run clk_int gclk chain_clk vdd vss

* clock stopped at the input in power-down, so nothing toggles there
xinvert clk_b clk vdd vss sg13g2_inv_1
xstop clk_int clk_b pd vdd vss sg13g2_nor2_1

* comparator clock gated by run, chain on its falling edge
xgate gclk clk_int run vdd vss sg13g2_lgcp_1
xchain chain_clk gclk vdd vss sg13g2_inv_2
.ends clocking
