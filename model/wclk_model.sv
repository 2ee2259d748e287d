// Word clock: CLK[7] divided by two in the 2:1 stage, started by its own reset synchroniser.
`timescale 1ps/1fs
module wclk_model #(
  parameter real UI_PS = 400.0
) (
  input  logic rstn,
  output logic wclk
);
  localparam real PHASE_PERIOD_PS = 8 * UI_PS;

  // The bench phases run from time 0 with CLK[7] rising at 7 UI. The divider leaves reset on the third CLK[7]
  // edge after rstn rises, as the transistor 2:1 stage does with its two-flop synchroniser.
  initial begin
    real t_edge;
    wclk = 0;
    forever begin
      @(posedge rstn);
      t_edge = 7 * UI_PS;
      while (t_edge <= $realtime) t_edge += PHASE_PERIOD_PS;
      t_edge += 2 * PHASE_PERIOD_PS;
      #(t_edge - $realtime);
      while (rstn) begin
        wclk = ~wclk;
        #(PHASE_PERIOD_PS);
      end
      wclk = 0;
    end
  end
endmodule
