// Vs regulator: per-code targets under the HS and CAL loads, first-order settling fitted to the measured time.
`timescale 1ps/1fs
module vsreg_model (
  input  logic [4:0] code,
  input  logic       en,
  input  logic       ld,
  input  logic       cal,
  input  logic       hs,
  output real        vs_mv,
  output real        target_mv,
  output real        hs_target_mv
);
  `include "params.svh"

  localparam real LSB_MV = 12.903;
  localparam real STEP_PS = 1000.0;

  real vs_hs[32];
  real vs_cal[32];
  real settle_ns;
  real tau_ns;
  bit  stuck;
  bit  seen_hs[32], seen_cal[32], seen_settle;
  bit  loaded;
  logic loaded_by;

  // PARAMETERS
  initial begin
    bit ok;
    string name;
    integer i;
    real v;
    params_open();
    forever begin
      params_next(ok, name, i, v);
      if (!ok) break;
      if (name == "vs_hs_mv" && i >= 0 && i < 32) begin vs_hs[i] = v; seen_hs[i] = 1; end
      else if (name == "vs_cal_mv" && i >= 0 && i < 32) begin vs_cal[i] = v; seen_cal[i] = 1; end
      else if (name == "vs_settle_ns") begin settle_ns = v; seen_settle = 1; end
    end
    for (i = 0; i < 32; i++) begin
      if (!seen_hs[i]) params_missing("vs_hs_mv", i);
      if (!seen_cal[i]) params_missing("vs_cal_mv", i);
    end
    if (!seen_settle) params_missing("vs_settle_ns", 0);
    stuck = $test$plusargs("vs_stuck=1");

    // The measured time takes Vs from 0 V to within one LSB of the highest code, so tau is fitted there.
    tau_ns = settle_ns / $ln(vs_hs[31] / LSB_MV);
    vs_mv = 0.0;
    loaded = 1;
  end

  // TARGET
  // The pass device only sources current, so Vs comes down only while something loads it: the dummy (ld), the
  // replica (cal) or the driver (hs). Unloaded, it holds its level. A disabled regulator lets a loaded Vs fall
  // towards 0 V, at the settling rate for want of a measured one.
  always @(code or en or ld or cal or hs or loaded) begin
    hs_target_mv = vs_hs[code];
    if (!en || stuck)
      target_mv = 0.0;
    else if (cal)
      target_mv = vs_cal[code];
    else
      target_mv = vs_hs[code];
  end

  assign loaded_by = ld === 1'b1 || cal === 1'b1 || hs === 1'b1;

  // SETTLING
  initial begin
    #(1);
    forever begin
      if (vs_mv == target_mv || (vs_mv > target_mv && !loaded_by))
        @(target_mv or loaded_by);
      else begin
        #(STEP_PS);
        if (target_mv - vs_mv > -1e-4 && target_mv - vs_mv < 1e-4)
          vs_mv = target_mv;
        else if (vs_mv < target_mv || loaded_by)
          vs_mv = vs_mv + (target_mv - vs_mv) * (1.0 - $exp(-STEP_PS / 1000.0 / tau_ns));
      end
    end
  end
endmodule
