package sequencer_words;

  // output words {valid, run, int_rst, bias_en}
  localparam logic [3:0] Off = 4'b0000;
  localparam logic [3:0] Bias = 4'b0011;
  localparam logic [3:0] Fill = 4'b0111;
  localparam logic [3:0] Settle = 4'b0101;
  localparam logic [3:0] Valid = 4'b1101;

  function automatic bit legal(input logic [3:0] value);
    return value === Off || value === Bias || value === Fill || value === Settle || value === Valid;
  endfunction

  function automatic bit follows(input logic [3:0] previous, input logic [3:0] current);
    case (previous)
      Off:     return current === Off || current === Bias;
      Bias:    return current === Bias || current === Fill;
      Fill:    return current === Fill || current === Settle;
      Settle:  return current === Settle || current === Valid;
      Valid:   return current === Valid;
      default: return current === Off;
    endcase
  endfunction

endpackage
