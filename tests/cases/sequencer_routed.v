// a cut-down routed sequencer in the form OpenROAD writes, for tests/test_sequencer_core.py
module sequencer (bias_en,
    clk,
    int_rst,
    pd,
    run,
    valid);
 output bias_en;
 input clk;
 output int_rst;
 input pd;
 output run;
 output valid;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire clknet_0_clk;
 wire \state_next[0] ;

 sg13g2_inv_1 _30_ (.Y(net1),
    .A(pd));
 sg13g2_nor2_1 _31_ (.A(net2),
    .B(net5),
    .Y(\state_next[0] ));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PP0_ (.RESET_B(net1),
    .D(\state_next[0] ),
    .Q(net2),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \state[1]$_DFF_PP0_ (.RESET_B(net1),
    .D(net2),
    .Q(net3),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \state[2]$_DFF_PP0_ (.RESET_B(net1),
    .D(net3),
    .Q(net4),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \state[3]$_DFF_PP0_ (.RESET_B(net1),
    .D(net4),
    .Q(net5),
    .CLK(clknet_0_clk));
 sg13g2_buf_1 output3 (.A(net2),
    .X(bias_en));
 sg13g2_buf_1 output4 (.A(net3),
    .X(int_rst));
 sg13g2_buf_1 output5 (.A(net4),
    .X(run));
 sg13g2_buf_1 output6 (.A(net5),
    .X(valid));
endmodule
