* gotfir modulator
.include integrator.spice
.include quantizer.spice
.include fir_dac.spice
.include clocking.spice
* each bench includes the sequencer, co-simulated (sequencer_cosim.spice) or on transistors

.subckt gotfir inp inn clk pd dout valid vref vcm vdd vss
xclocking clk pd run seq_clk gclk chain_clk vdd vss clocking
xsequencer seq_clk pd bias_en int_rst run valid vdd vss sequencer
xbias_b bias_en_b bias_en vdd vss sg13g2_inv_1
xrst_b int_rst_b int_rst vdd vss sg13g2_inv_1

xbias bias_en bias_en_b ibias vdd vss bias
xint vgp vgn outp outn vcm ibias bias_en bias_en_b int_rst int_rst_b vdd vss integrator
xtaps inp inn vgp vgn gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 vref vss tap_array
xsum outp outn inp inn sa sb gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 vref vss comp_sum
xquantizer gclk sa sb q qb vdd vss quantizer
xfir q chain_clk run gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 dout vdd vss fir_dac
.ends gotfir
