// Reset test of lane_ctrl: every output must be known from the reset edge on.
`timescale 1ps/1ps

module lane_ctrl_reset_tb;
  localparam int TWCLK  = 6400;
  localparam int CYCLES = 6000;

  logic        clk = 1'b0;
  logic        clk_on = 1'b0;
  logic        rstn;               // X until the first statement, so the reset is an edge
  logic [15:0] TxDataHS = '0;
  logic        TxRequestHS = 1'b0;
  logic        TxUlpsEsc = 1'b0;
  logic        reg_wr = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        cmp_q = 1'b0;

  logic        TxReadyHS, Stopstate;
  logic [15:0] reg_rdata, word;
  logic [4:0]  vsc, pd;
  logic [5:0]  pu;
  logic        hs_en, lp_en, lp_p, lp_m, reg_en, reg_ld;
  logic        cal_en, cal_sel, cal_swap, cal_az, cal_half, cmp_ck;
  logic [6:0]  cmp_trim;
  logic        cal_done, cal_err, vs_timeout;

  int unsigned failures = 0, checks = 0;
  int unsigned seed = 32'd7;

  lane_ctrl dut (.*, .TxWordClkHS(clk));

  always #(TWCLK / 2) if (clk_on) clk = ~clk; else clk = 1'b0;

  logic [71:0] outputs;
  assign outputs = {TxReadyHS, Stopstate, reg_rdata, word, vsc, pu, pd, hs_en, lp_en, lp_p, lp_m, reg_en, reg_ld,
                    cal_en, cal_sel, cal_swap, cal_az, cal_half, cmp_ck, cmp_trim, cal_done, cal_err, vs_timeout};

  task automatic check_known(input string where);
    checks++;
    if ($isunknown(outputs)) begin
      failures++;
      if (failures <= 10)
        $display("FAIL unknown output %s at %0t ps: %b", where, $time, outputs);
    end
  endtask

  // RANDOM STIMULUS
  // The comparator answers at random, so every calibration branch is visited; requests come and go.
  always @(posedge clk) begin
    cmp_q       <= #1000 1'($urandom(seed));
    reg_addr    <= #1000 6'($urandom(seed));
    TxDataHS    <= #1000 16'($urandom(seed));
    if ($urandom(seed) % 64 == 0)
      TxRequestHS <= #1000 ~TxRequestHS;
    if ($urandom(seed) % 512 == 0)
      TxUlpsEsc <= #1000 ~TxUlpsEsc;
  end

  always @(negedge clk)
    if (rstn)
      check_known("after reset");

  initial begin
    // reset asserted with the clock stopped, as the 2:1 stage holds wclk low in reset
    rstn = 1'b0;
    #(3 * TWCLK);
    check_known("in reset");
    rstn = 1'b1;
    #(TWCLK / 3);
    clk_on = 1'b1;
    repeat (CYCLES) @(posedge clk);

    // asynchronous reset in the middle of a run
    #(TWCLK / 4);
    rstn = 1'b0;
    #1;
    check_known("at the reset edge");
    clk_on = 1'b0;
    #(4 * TWCLK);
    check_known("in reset, clock stopped");
    rstn = 1'b1;
    #(TWCLK / 2);
    clk_on = 1'b1;
    repeat (CYCLES) @(posedge clk);

    $display("reset_tb: checks = %0d", checks);
    $display("reset_tb: failures = %0d", failures);
    $finish;
  end
endmodule
