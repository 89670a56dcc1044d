`timescale 1ns / 1fs

module modulator_tb;

  import sequencer_words::*;

  localparam real Period = 100.0;
  localparam real Input = 0.25;
  localparam int Window = 256;

  // offsets of a pd edge after a rising clock edge
  localparam real High = Period / 4;
  localparam real Low = Period * 3 / 4;

  real source = Input, supply = 0.0, integrator_out;
  logic clk = 1'b0, pd;
  logic dout, valid;
  logic [3:0] word;
  int failures = 0;
  int unknown_outputs = 0;
  int comparator_edges = 0;

  gotfir_model dut (
      .source(source),
      .supply(supply),
      .reference(0.0),
      .clk(clk),
      .pd(pd),
      .dout(dout),
      .valid(valid),
      .integrator_out(integrator_out)
  );

  assign word = {dut.valid, dut.run, dut.int_rst, dut.bias_en};

  always #(Period / 2) clk = ~clk;

  // the comparator may only be clocked while run is high
  always @(posedge dut.gclk) begin
    comparator_edges++;
    if (!dut.run) fail("comparator clocked with run low");
  end

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s (outputs %b, dout %b, chain %b, integrator %g)", $realtime, message, word,
             dout, dut.chain, integrator_out);
  endtask

  function automatic string state_name(input logic [3:0] value);
    case (value)
      Off:     return "OFF";
      Bias:    return "BIAS";
      Fill:    return "FILL";
      Settle:  return "SETTLE";
      Valid:   return "VALID";
      default: return "unused";
    endcase
  endfunction

  // what every state must hold: the integrator shorted until SETTLE, the chain and dout
  // cleared while run is low
  task automatic check_outputs(input string when);
    if ((^{word, dout, dut.chain}) === 1'bx) begin
      unknown_outputs++;
      fail({"unknown output ", when});
    end
    if ((!dut.bias_en || dut.int_rst) && integrator_out != 0.0) fail({"integrator not held ", when});
    if (!dut.run && (dut.chain !== '0 || dout !== 1'b0)) fail({"chain not cleared ", when});
    if (dout !== dut.chain[0]) fail({"dout is not the chain's first stage ", when});
    if (valid !== dut.valid) fail({"valid pin differs from the sequencer ", when});
  endtask

  task automatic expect_off(input string when);
    check_outputs(when);
    if (word !== Off) fail({"not off ", when});
  endtask

  // follow the outputs one nanosecond after every rising edge from a pd release, which the
  // caller has just made; stop in the given state after the given number of its cycles, or
  // run on to the end of the data window
  task automatic follow(input string name, input int bias_after, input logic [3:0] stop_word,
                        input int stop_cycle);
    int cycle, in_state, ones, valid_cycles;
    int bias_cycle, fill_cycle, settle_cycle, valid_cycle;
    int fill_edges, released_edges;
    real density, swing;
    logic [3:0] last;
    bias_cycle = -1;
    fill_cycle = -1;
    settle_cycle = -1;
    valid_cycle = -1;
    ones = 0;
    valid_cycles = 0;
    in_state = 0;
    swing = 0.0;
    released_edges = comparator_edges;
    last = word;
    if (last !== Off) fail({name, ": not off at release"});
    for (cycle = 1; cycle <= 45 + Window; cycle++) begin
      @(posedge clk);
      #1;
      check_outputs({"in ", state_name(word), ", ", name});
      if (!legal(word)) fail({name, ": word outside the table"});
      else if (!follows(last, word)) fail({name, ": step out of order"});
      if (word !== last) in_state = 1;
      else in_state++;
      if (last !== Bias && word === Bias) bias_cycle = cycle;
      if (last !== Fill && word === Fill) begin
        fill_cycle = cycle;
        fill_edges = comparator_edges;
        if (fill_edges != released_edges) fail({name, ": comparator clocked before FILL"});
      end
      if (last !== Settle && word === Settle) begin
        settle_cycle = cycle;
        if (comparator_edges - fill_edges != 8)
          fail($sformatf("%s: %0d comparator edges in FILL, not 8", name, comparator_edges - fill_edges));
      end
      if (word === Settle && in_state == 8 && integrator_out == 0.0) fail({name, ": integrator did not move in SETTLE"});
      if (last !== Valid && word === Valid) valid_cycle = cycle;
      last = word;
      if (word === stop_word && in_state == stop_cycle) return;
      if (word === Valid) begin
        ones += dout;
        valid_cycles++;
        if ($abs(integrator_out) > swing) swing = $abs(integrator_out);
        if (valid_cycles == Window) break;
      end
    end
    density = 2.0 * ones / Window - 1.0;
    $display("%s: BIAS at %0d, FILL at %0d, SETTLE at %0d, VALID at %0d cycles after release; density %.4f, peak integrator %.3f FS",
             name, bias_cycle, fill_cycle, settle_cycle, valid_cycle, density, swing);
    if (bias_cycle != bias_after) fail($sformatf("%s: BIAS not %0d cycles after release", name, bias_after));
    if (fill_cycle - bias_cycle != 11) fail({name, ": BIAS did not last 11 cycles"});
    if (settle_cycle - fill_cycle != 8) fail({name, ": FILL did not last 8 cycles"});
    if (valid_cycle - settle_cycle != 8) fail({name, ": SETTLE did not last 8 cycles"});
    if (valid_cycles != Window) fail($sformatf("%s: %0d valid cycles, not %0d", name, valid_cycles, Window));
    // the chain's 8 cycles of memory alone move the count by up to 8 in 256
    if ($abs(density - Input) > 8.0 / Window)
      fail($sformatf("%s: ones density %.4f is not the input %.2f", name, density, Input));
    if (swing > 2.0) fail({name, ": integrator out of range"});
  endtask

  // release pd the given time after a rising edge; a release in the high half cuts a runt
  // edge that the first synchronizer stage takes, so BIAS comes one cycle sooner
  task automatic release_at(input real offset);
    @(posedge clk);
    #(offset) pd = 1'b0;
  endtask

  function automatic int bias_after(input real offset);
    return offset < Period / 2 ? 2 : 3;
  endfunction

  // raise pd the given time after the rising edge of the cycle that follow() stopped in
  task automatic power_down(input real offset, input string name);
    #(offset - 1.0) pd = 1'b1;
    #2;
    expect_off({"2 ns after pd rose, ", name});
    repeat (3) @(posedge clk);
    #1;
    expect_off({"in power-down, ", name});
  endtask

  initial begin
    logic [3:0] states[4];
    int middle[4];
    real halves[2];
    string label;
    states = '{Bias, Fill, Settle, Valid};
    middle = '{10, 4, 4, 100};
    halves = '{High, Low};

    $timeformat(-9, 0, " ns", 0);

    // pd is high while vdd ramps, so it rises from unknown just after start
    #0.1 pd = 1'b1;
    #0.9;
    expect_off("at power-up with pd high");
    repeat (3) @(posedge clk);
    #1;
    expect_off("after three cycles of pd");

    // whole sequence into VALID and the data window, released in each clock half
    foreach (halves[h]) begin
      label = $sformatf("release %0.0f ns after the edge", halves[h]);
      release_at(halves[h]);
      follow(label, bias_after(halves[h]), Off, 0);
      power_down(halves[1 - h], {"from VALID, ", label});
    end

    // pd raised in the middle of each state and in each clock half: held for three cycles,
    // or released again 20 ns later in the same cycle; either way the next release must run
    // the whole sequence again
    foreach (states[s]) begin
      foreach (halves[h]) begin
        label = $sformatf("pd in %s at %0.0f ns", state_name(states[s]), halves[h]);
        release_at(halves[1 - h]);
        follow(label, bias_after(halves[1 - h]), states[s], middle[s]);
        power_down(halves[h], label);
        release_at(halves[1 - h]);
        follow({"after ", label}, bias_after(halves[1 - h]), Off, 0);

        label = $sformatf("20 ns pd pulse in %s at %0.0f ns", state_name(states[s]), halves[h]);
        power_down(halves[h], "before the pulse");
        release_at(halves[1 - h]);
        follow(label, bias_after(halves[1 - h]), states[s], middle[s]);
        #(halves[h] - 1.0) pd = 1'b1;
        #2;
        expect_off({"2 ns into the pulse, ", label});
        #18 pd = 1'b0;
        follow({"after ", label}, bias_after(halves[h] + 20.0), Off, 0);
        power_down(halves[h], {"after ", label});
      end
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
