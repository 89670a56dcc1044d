`timescale 1ns / 1fs

// chain on the falling edge of the gated clock (chain_clk is its inverse), cleared until run;
// a one drives the main taps so that the integrator falls, and parked taps add nothing.
// Every driver sits on vref, so a deviation of the rail (reference, in V) scales the feedback.
module fir_dac (
    input  logic       chain_clk,
    input  logic       run,
    input  logic       decision,
    input  real        reference,
    output logic [7:0] chain,
    output real        feedback,
    output logic       dout
);

  real main [0:7], value, vref;

  initial begin
    `REQUIRED("vref", vref);
    for (int i = 0; i < 8; i++) begin
      `REQUIRED($sformatf("main_tap%0d", i), value);
      main[i] = value;
    end
  end

  always_ff @(posedge chain_clk or negedge run) begin
    if (!run) chain <= '0;
    else      chain <= {chain[6:0], decision};
  end

  always @* begin
    feedback = 0.0;
    if (run)
      for (int i = 0; i < 8; i++) feedback += chain[i] ? main[i] : -main[i];
    feedback = feedback * (1.0 + reference / vref);
  end

  assign dout = chain[0];

endmodule
