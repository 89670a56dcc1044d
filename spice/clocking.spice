* gotfir clock path
.subckt clocking clk pd run seq_clk gclk chain_clk vdd vss

* clock stopped at the input in power-down, so nothing toggles there
xinvert clk_b clk vdd vss sg13g2_inv_1
xstop clk_int clk_b pd vdd vss sg13g2_nor2_1

* the nor2 alone gave the sequencer's twelve clock pins an edge slow enough for hold races
xsequencer_buffer seq_clk clk_int vdd vss sg13g2_buf_4

* comparator clock gated by run, chain on its falling edge
xgate gclk clk_int run vdd vss sg13g2_lgcp_1
xchain chain_clk gclk vdd vss sg13g2_inv_2
.ends clocking
