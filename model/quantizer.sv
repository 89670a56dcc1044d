`timescale 1ns / 1fs

// StrongARM latch and SR latch: the decision is taken on the rising edge and appears after the
// measured delay, and the SR latch holds it through the reset phase
module quantizer (
    input  logic clk,
    input  real  q,
    output logic decision
);

  real delay_ns;
  logic sampled;

  initial begin
    `REQUIRED("comp_delay_ns", delay_ns);
    decision = 1'b0;
  end

  // #0 lets the integrator advance to this edge before its output is read
  always @(posedge clk) begin
    #0;
    sampled = q >= 0.0;
    decision <= #(delay_ns) sampled;
  end

endmodule
