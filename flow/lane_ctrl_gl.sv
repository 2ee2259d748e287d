// The routed lane_ctrl under its own name, with the inner signals that the self-checking bench watches.

`timescale 1ns / 1ps

module lane_ctrl (
  input  logic        TxWordClkHS,
  input  logic        rstn,
  input  logic [15:0] TxDataHS,
  input  logic        TxRequestHS,
  output logic        TxReadyHS,
  output logic        Stopstate,
  input  logic        TxUlpsEsc,
  input  logic        reg_wr,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [15:0] word,
  output logic [4:0]  vsc,
  output logic [5:0]  pu,
  output logic [4:0]  pd,
  output logic        hs_en, lp_en, lp_p, lp_m, reg_en, reg_ld,
  output logic        cal_en, cal_sel, cal_swap, cal_az, cal_half, cmp_ck,
  output logic [6:0]  cmp_trim,
  input  logic        cmp_q,
  output logic        cal_done, cal_err, vs_timeout
);

  lane_ctrl_routed routed (.*);

  // PROBES
  // Synthesis merged the calibration's busy flag into the flop that drives cal_en.
  logic rst_n, cal_busy;
  assign rst_n    = routed.\rst_n$_DFF_PN0_ .Q;
  assign cal_busy = routed.\calibration.busy$_DFFE_PN0P_ .Q;

  lane_ctrl_state sequencer ({routed.\sequencer.state_code[3]$_DFF_PN0_ .Q, routed.\sequencer.state_code[2]$_DFF_PN0_ .Q,
                              routed.\sequencer.state_code[1]$_DFF_PN0_ .Q, routed.\sequencer.state_code[0]$_DFF_PN0_ .Q});

endmodule

module lane_ctrl_state (input logic [3:0] state);
endmodule
