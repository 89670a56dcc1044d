`timescale 1ns / 1fs

// x is the differential output (outn - outp) over full scale. Between events every input is
// constant, so each step is solved exactly:
//   tau dx/dt     = pin - feedback + (2 offset + supply / psrr) / vref - 2 x / gain
//   lag dout/dt   = x - out,  lag = 1 / (2 pi ugb)
// The factor 2 on the offset is the noise gain at the virtual ground, Rin against Rin and the
// taps. The supply term has none, because the psrr bench already refers it to the input.
module integrator (
    input  logic clk,
    input  logic enable,
    input  logic reset,
    input  real  pin,
    input  real  feedback,
    input  real  supply,
    output real  out
);

  real rin_kohm, cint_pf, gain_db, ugb_mhz, offset_mv, psrr_db, vref;
  real tau_ns;
  real leak, lag_ns, rejection;
  real state = 0.0, drive = 0.0, last = 0.0, step;

  initial begin
    `REQUIRED("rin_kohm", rin_kohm);
    `REQUIRED("cint_pf", cint_pf);
    `REQUIRED("ota_gain_db", gain_db);
    `REQUIRED("ota_ugb_mhz", ugb_mhz);
    `REQUIRED("ota_offset_mv", offset_mv);
    `REQUIRED("psrr_db", psrr_db);
    `REQUIRED("vref", vref);
    tau_ns = rin_kohm * cint_pf;
    leak = 2.0 / 10.0 ** (gain_db / 20.0);
    lag_ns = 1e3 / (2.0 * 3.141592653589793 * ugb_mhz);
    rejection = 1.0 / 10.0 ** (psrr_db / 20.0);
    out = 0.0;
  end

  function automatic real decay(input real time_ns, input real constant_ns);
    return $exp(-time_ns / constant_ns);
  endfunction

  // advance over the step just ended with the drive that held through it, then take the new one
  always @(clk, enable, reset, pin, feedback, supply) begin
    step = $realtime - last;
    last = $realtime;
    if (!enable || reset) begin
      state = 0.0;
      out = 0.0;
    end else if (step > 0.0) begin
      if (leak * step / tau_ns < 1e-12) begin
        out = state + drive / tau_ns * (step - lag_ns * (1.0 - decay(step, lag_ns)))
              + (out - state) * decay(step, lag_ns);
        state = state + drive * step / tau_ns;
      end else begin
        real settled, slow_ns, amplitude;
        settled = drive / leak;
        slow_ns = tau_ns / leak;
        amplitude = (state - settled) * slow_ns / (slow_ns - lag_ns);
        out = settled + amplitude * decay(step, slow_ns)
              + (out - settled - amplitude) * decay(step, lag_ns);
        state = settled + (state - settled) * decay(step, slow_ns);
      end
    end
    drive = pin - feedback + (2.0 * offset_mv * 1e-3 + supply * rejection) / vref;
  end

endmodule
