* gotfir fir feedback chain and parking gates
.subckt fir_dac d chain_clk run gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 dout vdd vss

* chain, held clear until run
xff0 q0 qn0 chain_clk d run vdd vss sg13g2_dfrbp_1
xff1 q1 qn1 chain_clk q0 run vdd vss sg13g2_dfrbp_1
xff2 q2 qn2 chain_clk q1 run vdd vss sg13g2_dfrbp_1
xff3 q3 qn3 chain_clk q2 run vdd vss sg13g2_dfrbp_1
xff4 q4 qn4 chain_clk q3 run vdd vss sg13g2_dfrbp_1
xff5 q5 qn5 chain_clk q4 run vdd vss sg13g2_dfrbp_1
xff6 q6 qn6 chain_clk q5 run vdd vss sg13g2_dfrbp_1
xff7 q7 qn7 chain_clk q6 run vdd vss sg13g2_dfrbp_1

* a one drives the p-side tap low, and every driver parks low while run is low
xparkp0 gp0 run qn0 vdd vss sg13g2_nand2_1
xparkn0 gn0 run q0 vdd vss sg13g2_nand2_1
xparkp1 gp1 run qn1 vdd vss sg13g2_nand2_1
xparkn1 gn1 run q1 vdd vss sg13g2_nand2_1
xparkp2 gp2 run qn2 vdd vss sg13g2_nand2_1
xparkn2 gn2 run q2 vdd vss sg13g2_nand2_1
xparkp3 gp3 run qn3 vdd vss sg13g2_nand2_1
xparkn3 gn3 run q3 vdd vss sg13g2_nand2_1
xparkp4 gp4 run qn4 vdd vss sg13g2_nand2_1
xparkn4 gn4 run q4 vdd vss sg13g2_nand2_1
xparkp5 gp5 run qn5 vdd vss sg13g2_nand2_1
xparkn5 gn5 run q5 vdd vss sg13g2_nand2_1
xparkp6 gp6 run qn6 vdd vss sg13g2_nand2_1
xparkn6 gn6 run q6 vdd vss sg13g2_nand2_1
xparkp7 gp7 run qn7 vdd vss sg13g2_nand2_1
xparkn7 gn7 run q7 vdd vss sg13g2_nand2_1

xout dout q0 vdd vss sg13g2_buf_2
.ends fir_dac
