// PRBS7 checker: seeds itself from one word, then counts every bit that differs from its own sequence.

`timescale 1ns / 1ps

module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        valid,
  input  logic [15:0] word,
  output logic        locked,
  output logic [15:0] errors,   // saturating
  output logic [31:0] bits
);

  logic [6:0]  history;
  logic [15:0] expected;
  logic [4:0]  mismatches;

  function automatic logic [15:0] next_bits(input logic [6:0] start);
    logic [6:0] h;
    h = start;
    for (int i = 0; i < 16; i++) begin
      next_bits[i] = h[5] ^ h[6];
      h = {h[5:0], next_bits[i]};
    end
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] bits16);
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + 5'(bits16[i]);
  endfunction

  assign expected   = next_bits(history);
  assign mismatches = ones(expected ^ word);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      locked  <= 1'b0;
      errors  <= '0;
      bits    <= '0;
    end else if (!enable) begin
      locked  <= 1'b0;
    end else if (valid) begin
      if (!locked) begin
        history <= {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};
        locked  <= 1'b1;
      end else begin
        history <= {expected[9], expected[10], expected[11], expected[12], expected[13], expected[14],
                    expected[15]};
        bits    <= bits + 32'd16;
        if (errors + 16'(mismatches) < errors)
          errors <= 16'hffff;
        else
          errors <= errors + 16'(mismatches);
      end
    end
  end

endmodule
