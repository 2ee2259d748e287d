// The lane's logic between real-number models of its analog blocks, with the checks that bind them.
`timescale 1ps/1fs
module lane_model (
  input  logic        rstn,
  output logic        TxWordClkHS,
  input  logic [15:0] TxDataHS,
  input  logic        TxRequestHS,
  output logic        TxReadyHS,
  output logic        Stopstate,
  input  logic        TxUlpsEsc,
  input  logic        reg_wr,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        cal_done, cal_err, vs_timeout,
  output logic        rx_bit, rx_clk,
  output real         vs_mv, far_mv
);
  localparam real UI_PS = 400.0;
  localparam real LSB_MV = 12.903;
  localparam real WCLK_PS = 16 * UI_PS;

  logic [15:0] word;
  logic [4:0]  vsc;
  logic [5:0]  pu;
  logic [4:0]  pd;
  logic        hs_en, lp_en, lp_p, lp_m, reg_en, reg_ld;
  logic        cal_en, cal_sel, cal_swap, cal_az, cal_half, cmp_ck;
  logic [6:0]  cmp_trim;
  logic        cmp_q;
  logic        d, bclk;
  real         vin_mv, vs_target_mv, vs_hs_target_mv, rpu_ohm, rpd_ohm, peak_ps;
  real         txp_lp_mv, txm_lp_mv;

  integer assertion_failures = 0;

  // LOGIC
  lane_ctrl u_ctrl (
    .TxWordClkHS, .rstn, .TxDataHS, .TxRequestHS, .TxReadyHS, .Stopstate, .TxUlpsEsc,
    .reg_wr, .reg_addr, .reg_wdata, .reg_rdata, .word, .vsc, .pu, .pd,
    .hs_en, .lp_en, .lp_p, .lp_m, .reg_en, .reg_ld,
    .cal_en, .cal_sel, .cal_swap, .cal_az, .cal_half, .cmp_ck, .cmp_trim, .cmp_q,
    .cal_done, .cal_err, .vs_timeout
  );

  // ANALOG BLOCKS
  wclk_model #(.UI_PS(UI_PS)) u_wclk (.rstn, .wclk(TxWordClkHS));

  vsreg_model u_vsreg (
    .code(vsc), .en(reg_en), .ld(reg_ld), .cal(cal_en), .hs(hs_en),
    .vs_mv, .target_mv(vs_target_mv), .hs_target_mv(vs_hs_target_mv)
  );

  calrep_model u_calrep (
    .vs_mv, .pu, .pd, .half(cal_half), .en(cal_en), .sel(cal_sel), .swap(cal_swap), .az(cal_az), .vin_mv
  );

  calcmp_model u_calcmp (.ck(cmp_ck), .vin_mv, .trim(cmp_trim), .q(cmp_q));

  slvs_drv_model u_drv (.vs_mv, .pu, .pd, .rpu_ohm, .rpd_ohm);

  serpath_model #(.UI_PS(UI_PS)) u_ser (.wclk(TxWordClkHS), .word, .d, .bclk);

  // LP drivers of txp and txm
  lpdrv_model u_lpp (.d(lp_p), .en(lp_en), .pad_mv(txp_lp_mv), .zout_ohm());
  lpdrv_model u_lpm (.d(lp_m), .en(lp_en), .pad_mv(txm_lp_mv), .zout_ohm());

  chan_model #(.UI_PS(UI_PS)) u_chan (
    .d, .hs(hs_en), .lp_p_mv(txp_lp_mv), .lp_m_mv(txm_lp_mv), .vs_mv, .rpu_ohm, .rpd_ohm, .far_mv, .peak_ps
  );

  rx_model u_rx (.far_mv, .bclk, .peak_ps, .rx_bit, .rx_clk);

  // CHECKS
  task automatic fail(input string what);
    assertion_failures++;
    $error("lane_model check failed at %0.3f ns: %s", $realtime / 1000.0, what);
  endtask

  // Vs settled before HS
  always @(posedge hs_en)
    if (vs_mv < vs_hs_target_mv - LSB_MV || vs_mv > vs_hs_target_mv + LSB_MV)
      fail($sformatf("hs_en rose with Vs %0.1f mV, %0.1f mV from its target", vs_mv, vs_mv - vs_hs_target_mv));

  // codes held in HS
  logic [15:0] codes_held;
  logic        hs_held;
  always @(negedge TxWordClkHS) begin
    if (hs_held && hs_en && {vsc, pu, pd} !== codes_held)
      fail($sformatf("codes changed in HS: vsc %0d pu %0d pd %0d", vsc, pu, pd));
    hs_held <= hs_en;
    codes_held <= {vsc, pu, pd};
  end

  // replica settled at every replica decision
  // A decision may carry at most a quarter of the present code's step left over from the code before.
  always @(posedge cmp_ck)
    if (cal_en && !cal_az && vs_mv > 0.0) begin
      real residue;
      residue = vin_mv - u_calrep.target_mv;
      if (residue > u_calrep.lsb_mv / 4.0 || residue < -u_calrep.lsb_mv / 4.0)
        fail($sformatf("replica inputs %0.4f mV (%0.2f LSB) from settled at Vs code %0d, %s code %0d, half %0d, %s",
                       residue, residue / u_calrep.lsb_mv, vsc, cal_sel ? "pull-up" : "pull-down",
                       cal_sel ? pu : pd, cal_half, cal_swap ? "swapped" : "straight"));
    end

  // no unknown outputs after reset
  always @(negedge TxWordClkHS)
    if (rstn && ((^{TxReadyHS, Stopstate, reg_rdata, word, vsc, pu, pd, hs_en, lp_en, lp_p, lp_m,
                            reg_en, reg_ld, cal_en, cal_sel, cal_swap, cal_az, cal_half, cmp_ck, cmp_trim,
                            cal_done, cal_err, vs_timeout}) === 1'bx))
      fail("unknown on a lane_ctrl output");

  // every wait ends
  // Calibration must end, done or flagged, within cal_wait_us of reset (40 us unless given). An HS request must
  // reach TxReadyHS or a flag within request_wait_ns (2000 ns), and the end of a request must reach Stopstate
  // within the same time. A wake from ULPS is not timed here.
  real cal_wait_us = 40.0;
  real request_wait_ns = 2000.0;
  initial begin
    void'($value$plusargs("cal_wait_us=%f", cal_wait_us));
    void'($value$plusargs("request_wait_ns=%f", request_wait_ns));
  end

  real reset_at = -1.0, request_since = -1.0, stop_since = -1.0;
  bit  cal_flagged, request_flagged, stop_flagged;

  always @(posedge rstn) begin
    reset_at = $realtime;
    cal_flagged = 0;
  end

  always @(negedge TxRequestHS)
    if (rstn && cal_done === 1'b1 && stop_since < 0.0)
      stop_since = $realtime;

  always @(posedge TxWordClkHS) begin
    if (cal_done !== 1'b1 && cal_err !== 1'b1 && vs_timeout !== 1'b1) begin
      if (!cal_flagged && $realtime - reset_at > cal_wait_us * 1e6) begin
        fail($sformatf("calibration still running %0.1f us after reset", cal_wait_us));
        cal_flagged = 1;
      end
    end

    if (TxRequestHS && cal_done === 1'b1 && TxReadyHS !== 1'b1 && vs_timeout !== 1'b1 && cal_err !== 1'b1) begin
      if (request_since < 0.0)
        request_since = $realtime;
      else if (!request_flagged && $realtime - request_since > request_wait_ns * 1000.0) begin
        fail($sformatf("HS request unanswered after %0.0f ns", request_wait_ns));
        request_flagged = 1;
      end
    end else begin
      request_since = -1.0;
      request_flagged = 0;
    end

    if (stop_since >= 0.0 && (Stopstate === 1'b1 || TxRequestHS || TxUlpsEsc || !rstn)) begin
      stop_since = -1.0;
      stop_flagged = 0;
    end else if (stop_since >= 0.0 && !stop_flagged && $realtime - stop_since > request_wait_ns * 1000.0) begin
      fail($sformatf("no Stopstate %0.0f ns after the HS request ended", request_wait_ns));
      stop_flagged = 1;
    end
  end

  final
    $display("lane_model: %0d check failures", assertion_failures);
endmodule
