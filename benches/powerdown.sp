gotfir power-down current, pd high with the clock running
.include ../spice/gotfir.spice
.include ../spice/sequencer_routed.spice
.options method=gear reltol=1e-4
.param period=100n edge=0.2n

* supplies and references
vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm vcm_s 0 {vcm}
rcm vcm_s vcm 50

* input at its common mode from a 50 ohm source
vinp inp_s 0 {vcm}
rinp inp_s inp 50
vinn inn_s 0 {vcm}
rinn inn_s inn 50

.include clock.sp
rclk clk_s clk 100
vpd pd_s 0 {vdd}
rpd pd_s pd 100

xdut inp inn clk pd dout valid vref vcm vdd 0 gotfir
xload_dout dout_load dout vdd 0 sg13g2_buf_1
xload_valid valid_load valid vdd 0 sg13g2_buf_1

* a second clock path and sequencer on a supply of their own, to show the logic's share
vdd_logic vdd_logic 0 {vdd}
xclocking_logic clk pd run_logic seq_clk_logic gclk_logic chain_logic vdd_logic 0 clocking
xsequencer_logic seq_clk_logic pd bias_en_logic int_rst_logic run_logic valid_logic vdd_logic 0 sequencer

.save i(vdd) i(vref) i(vinp) i(vinn) i(vdd_logic)
.tran 0.5n 2.5u 0 2n

* twenty whole clock periods after the start
.meas tran vdd_avg avg i(vdd) from=0.5u to=2.5u
.meas tran vref_avg avg i(vref) from=0.5u to=2.5u
.meas tran inp_avg avg i(vinp) from=0.5u to=2.5u
.meas tran inn_avg avg i(vinn) from=0.5u to=2.5u
.meas tran logic_avg avg i(vdd_logic) from=0.5u to=2.5u
.meas tran current_ua param='-(vdd_avg + vref_avg) * 1e6'
.meas tran input_ua param='-min(inp_avg, inn_avg) * 1e6'
.meas tran logic_ua param='-logic_avg * 1e6'
.end
