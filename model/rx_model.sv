// Far-end receiver: one decision a UI on the sign of the differential voltage, at the main cursor.
`timescale 1ps/1fs
module rx_model (
  input  real  far_mv,
  input  logic bclk,
  input  real  peak_ps,
  output logic rx_bit,
  output logic rx_clk
);
  initial begin
    rx_bit = 0;
    rx_clk = 0;
  end

  always @(bclk) rx_clk <= #(peak_ps) bclk;

  always @(posedge rx_clk) rx_bit = far_mv > 0.0;
endmodule
