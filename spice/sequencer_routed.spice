* gotfir wake-up sequencer, routed netlist on transistors
.include ../build/sequencer_core.spice

.subckt sequencer seq_clk pd bias_en int_rst run valid vdd vss
xcore seq_clk pd bias_en_q int_rst_q run_q valid_q vdd vss sequencer_core
xbias_en bias_en bias_en_q vdd vss sg13g2_buf_1
xint_rst int_rst int_rst_q vdd vss sg13g2_buf_1
xrun run run_q vdd vss sg13g2_buf_1
xvalid valid valid_q vdd vss sg13g2_buf_1
.ends sequencer
