`timescale 1ns / 1fs

module input_network (
    input  real source,
    output real pin
);

  real source_ohm, rin_kohm, rff_kohm, divider;

  // the pin sees Rin to the virtual ground and Rff to the summing node, both near vcm
  initial begin
    `REQUIRED("source_ohm", source_ohm);
    `REQUIRED("rin_kohm", rin_kohm);
    `REQUIRED("rff_kohm", rff_kohm);
    divider = 1.0 / (1.0 + source_ohm * 1e-3 * (1.0 / rin_kohm + 1.0 / rff_kohm));
  end

  assign pin = source * divider;

endmodule
