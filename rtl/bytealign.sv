// Receive word aligner: finds the HS sync byte behind a zero byte at any bit offset and re-aligns the words after it.

`timescale 1ns / 1ps

module bytealign (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        arm,        // low clears the lock, high searches
  input  logic        din_valid,
  input  logic [15:0] din,        // bit 0 received first
  output logic        locked,
  output logic [3:0]  offset,
  output logic        dout_valid,
  output logic [15:0] dout
);

  localparam logic [15:0] LEADER_SYNC = 16'hb800;  // 0x00 then 0xB8, both LSB first

  logic [15:0] previous;
  logic [31:0] window;
  logic        found;
  logic [3:0]  found_at;

  assign window = {din, previous};

  // SEARCH
  always_comb begin
    found    = 1'b0;
    found_at = '0;
    for (int k = 15; k >= 0; k--)
      if (window[k +: 16] == LEADER_SYNC) begin
        found    = 1'b1;
        found_at = 4'(k);
      end
  end

  // LOCK AND SHIFT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous   <= '0;
      locked     <= 1'b0;
      offset     <= '0;
      dout_valid <= 1'b0;
      dout       <= '0;
    end else begin
      dout_valid <= 1'b0;
      if (din_valid)
        previous <= din;
      if (!arm)
        locked <= 1'b0;
      else if (din_valid && !locked && found) begin
        locked <= 1'b1;
        offset <= found_at;
      end else if (din_valid && locked) begin
        dout       <= window[offset +: 16];
        dout_valid <= 1'b1;
      end
    end
  end

endmodule
