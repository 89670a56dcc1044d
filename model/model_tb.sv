`timescale 1ns / 1fs

// Bench of the model: a source of dc plus a sine plus circuit noise read from a file, one value a
// period, a 10 MHz clock whose every edge carries white jitter from a seeded sequence, a held
// supply deviation with white supply noise and white reference noise, and pd released once. One
// line is written at each rising clock edge from pd release on: valid, dout (the decision of the
// edge before) and the integrator output in full-scale units.
module model_tb;

  localparam real Period = 100.0;

  real dc_fs, amplitude_fs, frequency_hz, jitter_ns, supply_mv, supply_offset_mv, reference_nv, release_ns;
  real cycles_real, seed_real, reference_rms;
  integer cycles, jitter_seed, supply_seed, reference_seed, file, noise_file;
  string output_file, noise_name;

  real source = 0.0, supply = 0.0, reference = 0.0, noise = 0.0, integrator_out;
  logic clk = 1'b0, pd = 1'b1;
  logic dout, valid;
  integer written = 0;

  gotfir_model dut (
      .source(source),
      .supply(supply),
      .reference(reference),
      .clk(clk),
      .pd(pd),
      .dout(dout),
      .valid(valid),
      .integrator_out(integrator_out)
  );

  // unit normal draws, one seeded sequence each
  function automatic real edge_draw();
    return $dist_normal(jitter_seed, 0, 1000000) * 1e-6;
  endfunction

  function automatic real supply_draw();
    return $dist_normal(supply_seed, 0, 1000000) * 1e-6;
  endfunction

  function automatic real reference_draw();
    return $dist_normal(reference_seed, 0, 1000000) * 1e-6;
  endfunction

  initial begin
    `REQUIRED("dc_fs", dc_fs);
    `REQUIRED("amplitude_fs", amplitude_fs);
    `REQUIRED("frequency_hz", frequency_hz);
    `REQUIRED("jitter_ns", jitter_ns);
    `REQUIRED("supply_noise_mv", supply_mv);
    `REQUIRED("supply_offset_mv", supply_offset_mv);
    `REQUIRED("vref_noise_nv", reference_nv);
    `REQUIRED("release_ns", release_ns);
    `REQUIRED("cycles", cycles_real);
    `REQUIRED("seed", seed_real);
    if (!$value$plusargs("output=%s", output_file)) $fatal(1, "model: +output=... is missing");
    if (!$value$plusargs("input_noise=%s", noise_name)) $fatal(1, "model: +input_noise=... is missing");
    if (jitter_ns < 0 || jitter_ns > Period / 20) $fatal(1, "model: jitter of %g ns is out of range", jitter_ns);
    cycles = $rtoi(cycles_real);
    jitter_seed = $rtoi(seed_real);
    supply_seed = jitter_seed + 1;
    reference_seed = jitter_seed + 2;

    // a value held for one period has the density 2 sigma^2 T below the band edge
    reference_rms = reference_nv * 1e-9 / $sqrt(2.0 * Period * 1e-9);
    noise_file = 0;
    if (noise_name != "none") begin
      noise_file = $fopen(noise_name, "r");
      if (noise_file == 0) $fatal(1, "model: can't read %s", noise_name);
    end
    file = $fopen(output_file, "w");
    if (file == 0) $fatal(1, "model: can't write %s", output_file);
    $fdisplay(file, "# valid dout integrator");
  end

  // clock, rising edges at whole periods
  initial begin
    #1;
    for (int n = 1; ; n++) begin
      #(n * Period + jitter_ns * edge_draw() - $realtime) clk = 1'b1;
      #(n * Period + Period / 2 + jitter_ns * edge_draw() - $realtime) clk = 1'b0;
    end
  end

  // source, held for a quarter period at a time, with a new noise value every period
  initial begin
    #0;
    for (int quarter = 0; ; quarter++) begin
      if (noise_file != 0 && quarter % 4 == 0)
        if ($fscanf(noise_file, "%f\n", noise) != 1) $fatal(1, "model: %s ended at %0t", noise_name, $realtime);
      source = dc_fs + amplitude_fs * $sin(2.0 * 3.141592653589793 * frequency_hz * $realtime * 1e-9) + noise;
      #(Period / 4);
    end
  end

  initial begin
    #1;
    #(release_ns - $realtime) pd = 1'b0;
  end

  always @(posedge clk) begin
    supply = supply_offset_mv * 1e-3 + supply_mv * 1e-3 * supply_draw();
    reference = reference_rms * reference_draw();
    if (!pd) begin
      #0;
      $fdisplay(file, "%0d %0d %.9e", valid, dout, integrator_out);
      if (valid) written++;
      if (written >= cycles) begin
        $fclose(file);
        $finish;
      end
    end
  end

endmodule
