`timescale 1ns / 1fs

// the macro's ports, with the differential input at the source and the deviations of the supply
// and of the reference rail, in V, as reals
module gotfir_model (
    input  real  source,
    input  real  supply,
    input  real  reference,
    input  logic clk,
    input  logic pd,
    output logic dout,
    output logic valid,
    output real  integrator_out
);

  logic seq_clk, gclk, chain_clk;
  logic bias_en, int_rst, run, decision;
  logic [7:0] chain;
  real pin, feedback, q;

  clock_path clock_path (
      .clk(clk),
      .pd(pd),
      .run(run),
      .seq_clk(seq_clk),
      .gclk(gclk),
      .chain_clk(chain_clk)
  );

  sequencer sequencer (
      .clk(seq_clk),
      .pd(pd),
      .bias_en(bias_en),
      .int_rst(int_rst),
      .run(run),
      .valid(valid)
  );

  input_network input_network (
      .source(source),
      .pin(pin)
  );

  integrator integrator (
      .clk(clk),
      .enable(bias_en),
      .reset(int_rst),
      .pin(pin),
      .feedback(feedback),
      .supply(supply),
      .out(integrator_out)
  );

  summer summer (
      .integrator(integrator_out),
      .pin(pin),
      .reference(reference),
      .chain(chain),
      .run(run),
      .q(q)
  );

  quantizer quantizer (
      .clk(gclk),
      .q(q),
      .decision(decision)
  );

  fir_dac fir_dac (
      .chain_clk(chain_clk),
      .run(run),
      .decision(decision),
      .reference(reference),
      .chain(chain),
      .feedback(feedback),
      .dout(dout)
  );

endmodule
