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
  // zcal raises and lowers busy and cal_en on the same edges, and synthesis keeps one flop for both under either
  // name, so the cal_en port stands for the busy flag.
  logic rst_n, cal_busy;
  assign rst_n    = routed.\rst_n$_DFF_PN0_ .Q;
  assign cal_busy = cal_en;

  lane_ctrl_state sequencer ({routed.\sequencer.state_code[3]$_DFF_PN0_ .Q, routed.\sequencer.state_code[2]$_DFF_PN0_ .Q,
                              routed.\sequencer.state_code[1]$_DFF_PN0_ .Q, routed.\sequencer.state_code[0]$_DFF_PN0_ .Q});

endmodule

module lane_ctrl_state (input logic [3:0] state);
endmodule
