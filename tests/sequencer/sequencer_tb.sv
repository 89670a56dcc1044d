`timescale 1ns / 1ps

module sequencer_tb;

  import sequencer_words::*;

  localparam int Period = 100;

  logic clk_pin = 1'b0;
  logic pd;
  logic clk;
  logic bias_en, int_rst, run, valid;
  logic [3:0] word;
  int failures = 0;
  int unknown_outputs = 0;

  // pd stops the clock at the input, as in the macro
  assign clk = clk_pin & ~pd;
  assign word = {valid, run, int_rst, bias_en};

  sequencer dut (
      .clk(clk),
      .pd(pd),
      .bias_en(bias_en),
      .int_rst(int_rst),
      .run(run),
      .valid(valid)
  );

  always #(Period / 2) clk_pin = ~clk_pin;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ns: %s (outputs %b)", $time, message, word);
  endtask

  task automatic expect_off(input string when);
    if ($isunknown(word)) begin
      unknown_outputs++;
      fail({"unknown output ", when});
    end else if (word !== Off) begin
      fail({"not off ", when});
    end
  endtask

  // release pd at a given offset after a rising pin edge, then follow the
  // outputs one nanosecond after every rising edge
  task automatic wake(input int offset, input string name);
    int cycle;
    int bias_cycle, fill_cycle, settle_cycle, valid_cycle;
    logic [3:0] last;
    bias_cycle = -1;
    fill_cycle = -1;
    settle_cycle = -1;
    valid_cycle = -1;
    @(posedge clk_pin);
    #(offset);
    pd = 1'b0;
    last = word;
    for (cycle = 1; cycle <= 45; cycle++) begin
      @(posedge clk_pin);
      #1;
      if (!legal(word)) fail({name, ": word outside the table"});
      else if (!follows(last, word)) fail({name, ": step out of order"});
      if (last !== Bias && word === Bias) bias_cycle = cycle;
      if (last !== Fill && word === Fill) fill_cycle = cycle;
      if (last !== Settle && word === Settle) settle_cycle = cycle;
      if (last !== Valid && word === Valid) valid_cycle = cycle;
      last = word;
    end
    $display("%s: BIAS at %0d, FILL at %0d, SETTLE at %0d, VALID at %0d cycles after release", name,
             bias_cycle, fill_cycle, settle_cycle, valid_cycle);
    if (bias_cycle < 2 || bias_cycle > 3) fail({name, ": BIAS not 2 or 3 cycles after release"});
    if (fill_cycle - bias_cycle != 11) fail({name, ": BIAS did not last 11 cycles"});
    if (settle_cycle - fill_cycle != 8) fail({name, ": FILL did not last 8 cycles"});
    if (valid_cycle - settle_cycle != 8) fail({name, ": SETTLE did not last 8 cycles"});
  endtask

  task automatic power_down(input int offset, input string name);
    @(posedge clk_pin);
    #(offset);
    pd = 1'b1;
    #2;
    expect_off({"2 ns after pd rose, ", name});
    repeat (3) @(posedge clk_pin);
    expect_off({"in power-down, ", name});
  endtask

`ifndef GATES
  logic [3:0] forced_state;
  logic [4:0] forced_count;

  // every state code and count, forced with pd low, must return to OFF or run
  // through the rest of the sequence within 40 cycles
  task automatic forced(input logic [3:0] code, input logic [4:0] count);
    int cycle;
    logic [3:0] last;
    @(negedge clk_pin);
    forced_state = code;
    forced_count = count;
    force dut.state = forced_state;
    force dut.count = forced_count;
    #1;
    release dut.state;
    release dut.count;
    @(posedge clk_pin);
    #1;
    last = word;
    if (!legal(word)) fail($sformatf("forced %b/%0d: word outside the table", code, count));
    if (!legal(code) || (code === Bias && count >= 20) ||
        ((code === Fill || code === Settle) && count >= 8)) begin
      if (word !== Off) fail($sformatf("forced %b/%0d: unused code did not fall to OFF", code, count));
    end
    for (cycle = 2; cycle <= 40 && word !== Valid; cycle++) begin
      @(posedge clk_pin);
      #1;
      if (!legal(word) || !follows(last, word))
        fail($sformatf("forced %b/%0d: bad step %b to %b", code, count, last, word));
      last = word;
    end
    if (word !== Valid) fail($sformatf("forced %b/%0d: not valid after 40 cycles", code, count));
  endtask
`endif

  // pd is high while vdd ramps, so it rises from unknown just after start
  initial begin
    #0.1 pd = 1'b1;
    #0.9;
    expect_off("at power-up with pd high");
    repeat (3) @(posedge clk_pin);
    expect_off("after three cycles of pd");

    // release in the low and in the high half of the clock
    wake(Period * 3 / 4, "release with clk low");
    power_down(Period / 3, "from VALID, clk high");
    wake(Period / 4, "release with clk high");
    power_down(Period * 3 / 4, "from VALID, clk low");

    // power-down in the middle of the sequence
    @(posedge clk_pin);
    #(Period / 4) pd = 1'b0;
    repeat (17) @(posedge clk_pin);
    if (word !== Fill) fail("not in FILL 17 cycles after release");
    power_down(Period / 2, "from FILL");

`ifndef GATES
    #(Period / 4) pd = 1'b0;
    repeat (45) @(posedge clk_pin);
    for (int code = 0; code < 16; code++) begin
      for (int count = 0; count < 32; count++) begin
        forced(4'(code), 5'(count));
      end
    end
    power_down(Period / 4, "after the forced states");
`endif

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
