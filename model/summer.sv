`timescale 1ns / 1fs

// quantizer input over the weight of the integrator output, in full-scale units:
//   q = x + feedforward pin - (1 + reference / vref) sum comp(i) y(i)
// a parked driver (run low) sits at vss on both sides and adds nothing
module summer (
    input  real        integrator,
    input  real        pin,
    input  real        reference,
    input  logic [7:0] chain,
    input  logic       run,
    output real        q
);

  real feedforward, comp [0:7], value, vref;
  real taps;

  initial begin
    `REQUIRED("vref", vref);
    `REQUIRED("feedforward", feedforward);
    for (int i = 0; i < 8; i++) begin
      `REQUIRED($sformatf("comp_tap%0d", i), value);
      comp[i] = value;
    end
  end

  always @* begin
    taps = 0.0;
    if (run)
      for (int i = 0; i < 8; i++) taps += chain[i] ? comp[i] : -comp[i];
    q = integrator + feedforward * pin - taps * (1.0 + reference / vref);
  end

endmodule
