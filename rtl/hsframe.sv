// HS burst framer: zero words, the sync word, payload from the core or the PRBS, then trail words.

`timescale 1ns / 1ps

module hsframe (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  kind,        // of the next word, see FRAME_*
  input  logic        active,      // low sends zero words outside a burst
  input  logic        prbs_en,
  input  logic [15:0] core_word,
  output logic        prbs_advance,
  output logic [15:0] word
);

  localparam logic [1:0] FRAME_ZERO  = 2'd0;
  localparam logic [1:0] FRAME_SYNC  = 2'd1;
  localparam logic [1:0] FRAME_DATA  = 2'd2;
  localparam logic [1:0] FRAME_TRAIL = 2'd3;

  localparam logic [15:0] SYNC_WORD = 16'hb800;  // a last zero byte, then the sync byte 0xB8

  logic [15:0] prbs_word;
  logic        last_bit;

  assign prbs_advance = active && kind == FRAME_DATA && prbs_en;

  prbs7 generator (
    .clk    (clk),
    .rst_n  (rst_n),
    .advance(prbs_advance),
    .word   (prbs_word)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word     <= '0;
      last_bit <= 1'b0;
    end else if (!active) begin
      word     <= '0;
    end else begin
      case (kind)
        FRAME_ZERO:  word <= '0;
        FRAME_SYNC: begin
          word     <= SYNC_WORD;
          last_bit <= SYNC_WORD[15];
        end
        FRAME_DATA: begin
          word     <= prbs_en ? prbs_word : core_word;
          last_bit <= prbs_en ? prbs_word[15] : core_word[15];
        end
        FRAME_TRAIL: word <= {16{~last_bit}};
      endcase
    end
  end

endmodule
