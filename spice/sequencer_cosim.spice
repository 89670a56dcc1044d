* gotfir wake-up sequencer, routed netlist in Icarus behind bridges, output buffers on transistors
.subckt sequencer seq_clk pd bias_en int_rst run valid vdd vss

* input pins of the routed core (clkbuf_0_clk, sg13g2_buf_2, and input2, sg13g2_buf_1)
cclk seq_clk vss 2.6f
cpd pd vss 2.3f

* bridge delays stand for the clock tree (two sg13g2_buf_2) and the reset path (buffer, inverter)
aclk [seq_clk] [clk_d] sequencer_clock
apd [pd] [pd_d] sequencer_reset
.model sequencer_clock adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.16n fall_delay=0.16n)
.model sequencer_reset adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.22n fall_delay=0.22n)

* the core, with the clock-to-output delay of sg13g2_dfrbpq_1
acore [clk_d pd_d] [bias_en_d int_rst_d run_d valid_d] null sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=0.18n

* flip-flop outputs at their edge rates, into the routed output buffers
aout [bias_en_d int_rst_d run_d valid_d] [bias_en_q int_rst_q run_q valid_q] sequencer_output
.model sequencer_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=40p)
xbias_en bias_en bias_en_q vdd vss sg13g2_buf_1
xint_rst int_rst int_rst_q vdd vss sg13g2_buf_1
xrun run run_q vdd vss sg13g2_buf_1
xvalid valid valid_q vdd vss sg13g2_buf_1
.ends sequencer
