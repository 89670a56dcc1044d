.subckt quantizer clk inp inn q qb vdd vss
x1 clk inp inn outp outn vdd vss strongarm

* both strongarm outputs rest low, so the nor latch holds the decision through the low phase
x2 q outn qb vdd vss sg13g2_nor2_1
x3 qb outp q vdd vss sg13g2_nor2_1
.ends quantizer
