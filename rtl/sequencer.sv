module sequencer (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic int_rst,
    output logic run,
    output logic valid
);

  // each state is its own output word {valid, run, int_rst, bias_en}, so every
  // output comes straight from a flip-flop and cannot glitch
  localparam logic [3:0] OFF = 4'b0000;
  localparam logic [3:0] BIAS = 4'b0011;
  localparam logic [3:0] FILL = 4'b0111;
  localparam logic [3:0] SETTLE = 4'b0101;
  localparam logic [3:0] VALID = 4'b1101;

  localparam int BiasCycles = 11;
  localparam int FillCycles = 8;
  localparam int SettleCycles = 8;

  logic [1:0] sync;
  logic       ready;
  logic [3:0] state, state_next;
  logic [4:0] count, count_next;

  // pd release synchronizer
  // the clock is stopped by pd, so its release can cut a runt edge that only
  // the first stage sees
  always_ff @(posedge clk or posedge pd) begin
    if (pd) sync <= '0;
    else    sync <= {sync[0], 1'b1};
  end

  assign ready = sync[1];

  // state and cycle count
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

  // next state
  // a count past the end of its state and every unused code fall to OFF
  always_comb begin
    state_next = OFF;
    count_next = '0;
    case (state)
      OFF: if (ready) state_next = BIAS;
      BIAS:
        if (count == 5'(BiasCycles - 1)) state_next = FILL;
        else if (count < 5'(BiasCycles - 1)) begin
          state_next = BIAS;
          count_next = count + 5'd1;
        end
      FILL:
        if (count == 5'(FillCycles - 1)) state_next = SETTLE;
        else if (count < 5'(FillCycles - 1)) begin
          state_next = FILL;
          count_next = count + 5'd1;
        end
      SETTLE:
        if (count == 5'(SettleCycles - 1)) state_next = VALID;
        else if (count < 5'(SettleCycles - 1)) begin
          state_next = SETTLE;
          count_next = count + 5'd1;
        end
      VALID: state_next = VALID;
      default: state_next = OFF;
    endcase
  end

  assign {valid, run, int_rst, bias_en} = state;

endmodule
