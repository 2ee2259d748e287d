// Lane controller: PPI side of the transmit lane, sequencer, calibration, framing and registers.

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

  logic clk;
  assign clk = TxWordClkHS;

  // RESET SYNCHRONISER
  logic rst_meta, rst_n;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      rst_meta <= 1'b0;
      rst_n    <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_n    <= rst_meta;
    end
  end

  // REGISTERS
  logic        recal, prbs_en, keep_vs, keep_load, swap_check, trim_invert;
  logic [4:0]  vs_code, count_low;
  logic [7:0]  vs_wait, lp_wait, vs_step, zero_len, trail_len, watchdog;
  logic [3:0]  settle, vs_tries, lpx, lp00, swap_lsb;
  logic [5:0]  vs_margin;
  logic [15:0] wake_len;
  logic [4:0]  table_index;
  logic [5:0]  table_pu;

  logic        cal_busy, sense_err, trim_rail, watchdog_hit, err_pd, vs_ready, cal_start, in_cal;
  logic [3:0]  state_code;
  logic [4:0]  err_code, pd_code, vsc_applied;
  logic [7:0]  sense_fails;

  regs registers (
    .clk(clk), .rst_n(rst_n),
    .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .recal(recal), .prbs_en(prbs_en), .keep_vs(keep_vs), .keep_load(keep_load),
    .swap_check(swap_check), .trim_invert(trim_invert), .vs_code(vs_code),
    .vs_wait(vs_wait), .lp_wait(lp_wait), .vs_step(vs_step), .settle(settle), .count_low(count_low),
    .vs_margin(vs_margin), .vs_tries(vs_tries), .zero_len(zero_len), .trail_len(trail_len),
    .lpx(lpx), .lp00(lp00), .wake_len(wake_len), .watchdog(watchdog), .swap_lsb(swap_lsb),
    .cal_done(cal_done), .cal_err(cal_err), .vs_timeout(vs_timeout), .sense_err(sense_err),
    .trim_rail(trim_rail), .watchdog_hit(watchdog_hit), .cal_busy(cal_busy), .vs_ready(vs_ready),
    .state_code(state_code), .err_pd(err_pd), .err_code(err_code), .pd_code(pd_code),
    .sense_fails(sense_fails), .table_index(table_index), .table_pu(table_pu)
  );

  // SEQUENCER
  logic [1:0] frame_kind;
  logic       frame_active;

  seq sequencer (
    .clk(clk), .rst_n(rst_n),
    .TxRequestHS(TxRequestHS), .TxUlpsEsc(TxUlpsEsc), .recal(recal),
    .cal_busy(cal_busy), .cal_done(cal_done), .vs_timeout(vs_timeout),
    .vs_code(vs_code), .keep_vs(keep_vs), .keep_load(keep_load),
    .vs_wait(vs_wait), .lp_wait(lp_wait), .lpx(lpx), .lp00(lp00),
    .zero_len(zero_len), .trail_len(trail_len), .wake_len(wake_len),
    .state_code(state_code), .cal_start(cal_start), .in_cal(in_cal),
    .frame_kind(frame_kind), .frame_active(frame_active),
    .TxReadyHS(TxReadyHS), .Stopstate(Stopstate), .vsc_applied(vsc_applied), .vs_ready(vs_ready),
    .hs_en(hs_en), .lp_en(lp_en), .lp_p(lp_p), .lp_m(lp_m), .reg_en(reg_en), .reg_ld(reg_ld)
  );

  // CALIBRATION
  logic [4:0] cal_vsc, cal_pd;
  logic [5:0] cal_pu, drive_pu;

  zcal calibration (
    .clk(clk), .rst_n(rst_n), .start(cal_start),
    .vs_wait(vs_wait), .vs_step(vs_step), .settle(settle), .count_low(count_low),
    .vs_margin(vs_margin), .vs_tries(vs_tries), .watchdog(watchdog),
    .trim_invert(trim_invert), .swap_check(swap_check), .swap_lsb(swap_lsb),
    .read_index(table_index), .read_pu(table_pu), .drive_index(vsc_applied), .drive_pu(drive_pu),
    .pd_code(pd_code), .busy(cal_busy), .done(cal_done), .err(cal_err), .vs_timeout(vs_timeout),
    .watchdog_hit(watchdog_hit), .sense_err(sense_err), .trim_rail(trim_rail),
    .sense_fails(sense_fails), .err_code(err_code), .err_pd(err_pd),
    .vsc(cal_vsc), .pu(cal_pu), .pd(cal_pd),
    .cal_en(cal_en), .cal_sel(cal_sel), .cal_swap(cal_swap), .cal_az(cal_az), .cal_half(cal_half),
    .cmp_ck(cmp_ck), .cmp_trim(cmp_trim), .cmp_q(cmp_q)
  );

  // DRIVER CODES
  // Every select and data input here is a flop that moves only in LP or CAL, so the codes are steady in HS.
  assign vsc = in_cal ? cal_vsc : vsc_applied;
  assign pu  = in_cal ? cal_pu : drive_pu;
  assign pd  = in_cal ? cal_pd : pd_code;

  // FRAMING
  hsframe framer (
    .clk(clk), .rst_n(rst_n),
    .kind(frame_kind), .active(frame_active), .prbs_en(prbs_en), .core_word(TxDataHS),
    .prbs_advance(), .word(word)
  );

endmodule
