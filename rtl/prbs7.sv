// PRBS7 generator (x^7 + x^6 + 1), sixteen bits a clock, bit 0 first on the line.

`timescale 1ns / 1ps

module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  output logic [15:0] word
);

  logic [6:0] history;  // history[0] is the newest bit

  function automatic logic [15:0] next_bits(input logic [6:0] start);
    logic [6:0] h;
    h = start;
    for (int i = 0; i < 16; i++) begin
      next_bits[i] = h[5] ^ h[6];
      h = {h[5:0], next_bits[i]};
    end
  endfunction

  assign word = next_bits(history);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      history <= 7'h7f;
    else if (advance)
      history <= {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};
  end

endmodule
