`timescale 1ns / 1fs

// pd stops the clock at the input, run gates the comparator clock through a latch that is open
// while the clock is low, and the chain runs on the inverted gated clock
module clock_path (
    input  logic clk,
    input  logic pd,
    input  logic run,
    output logic seq_clk,
    output logic gclk,
    output logic chain_clk
);

  logic enable;

  assign seq_clk = clk & ~pd;

  always_latch begin
    if (!seq_clk) enable = run;
  end

  assign gclk = seq_clk & enable;
  assign chain_clk = ~gclk;

endmodule
