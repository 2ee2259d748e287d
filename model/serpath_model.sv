// Serial path: the word captured on wclk leaves the pad LSB first, one bit a UI, after the measured delay.
`timescale 1ps/1fs
module serpath_model #(
  parameter real UI_PS = 400.0
) (
  input  logic        wclk,
  input  logic [15:0] word,
  output logic        d,
  output logic        bclk
);
  `include "params.svh"

  real delay_ps;
  bit  seen_delay;

  // PARAMETERS
  // With +far_end=0 (a calibration-only run) the file need not hold the far-end blocks' figures.
  initial begin : read
    bit ok;
    string name;
    integer i;
    real v;
    d = 0;
    bclk = 0;
    delay_ps = 0.0;
    if ($test$plusargs("far_end=0")) disable read;
    params_open();
    forever begin
      params_next(ok, name, i, v);
      if (!ok) break;
      if (name == "ser_delay_ps") begin delay_ps = v; seen_delay = 1; end
    end
    if (!seen_delay) params_missing("ser_delay_ps", 0);
  end

  // LAUNCH
  // The word set on one wclk edge is captured by the 2:1 stage on the next; the aligner takes its first byte on
  // CLK[3] 4 UI later, and bit 0 rides P5, which starts on CLK[5] 2 UI after that. The measured delay runs from
  // the CLK[5] pin to the pads.
  always @(posedge wclk) begin
    for (int k = 0; k < 16; k++) begin
      d <= #(6 * UI_PS + delay_ps + k * UI_PS) word[k];
      bclk <= #(6 * UI_PS + delay_ps + k * UI_PS) 1'b1;
      bclk <= #(6 * UI_PS + delay_ps + (k + 0.5) * UI_PS) 1'b0;
    end
  end
endmodule
