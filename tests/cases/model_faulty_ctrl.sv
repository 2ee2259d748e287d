// Stand-in for lane_ctrl that breaks one of the model's checks, chosen by +fault=NAME.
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
  string fault = "none";
  integer count;

  initial void'($value$plusargs("fault=%s", fault));

  always @(count) reg_rdata = fault == "unknown" && count > 20 ? 16'hxxxx : 16'h0000;

  // SEQUENCE
  // Calibration is a fixed wait; then an HS request raises reg_en, waits for Vs and raises hs_en.
  always_ff @(posedge TxWordClkHS or negedge rstn)
    if (!rstn) begin
      count <= 0;
      {TxReadyHS, Stopstate, hs_en, lp_en, lp_p, lp_m, reg_en, reg_ld} <= 8'b0001_1100;
      {cal_en, cal_sel, cal_swap, cal_az, cal_half, cmp_ck, cal_done, cal_err, vs_timeout} <= '0;
      word <= '0;
      vsc <= 5'd27;
      pu <= 6'd23;
      pd <= 5'd13;
      cmp_trim <= 7'd64;
    end else begin
      count <= count + 1;
      if (count == 10 && fault != "hang") begin
        cal_done <= 1'b1;
        Stopstate <= 1'b1;
      end
      if (cal_done && TxRequestHS && !reg_en) begin
        reg_en <= 1'b1;
        reg_ld <= 1'b1;
        Stopstate <= 1'b0;
        count <= 100;
      end
      if (reg_en && !hs_en && count == (fault == "early" ? 102 : 140)) begin
        hs_en <= 1'b1;
        reg_ld <= 1'b0;
        lp_en <= 1'b0;
        TxReadyHS <= fault != "deaf";
      end
      if (hs_en && fault == "codes" && count == 150)
        pu <= pu + 1;
      if (hs_en)
        word <= TxDataHS;
      if (hs_en && !TxRequestHS && fault != "stuck") begin
        {hs_en, TxReadyHS, reg_en} <= '0;
        {lp_en, lp_p, lp_m, Stopstate} <= 4'b1111;
      end
    end
endmodule
