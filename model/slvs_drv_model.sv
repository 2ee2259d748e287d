// Segmented driver: pull-up and pull-down resistance against code and Vs, from the predriver and driver sweeps.
`timescale 1ps/1fs
module slvs_drv_model (
  input  real        vs_mv,
  input  logic [5:0] pu,
  input  logic [4:0] pd,
  output real        rpu_ohm,
  output real        rpd_ohm
);
  `include "params.svh"

  localparam integer NVS = 9;

  real drv_vs[NVS];
  real drv_rpu[NVS * 64];    // [vs][code]
  real drv_rpd[NVS * 32];
  bit  seen_vs[NVS], seen_pu[NVS * 64], seen_pd[NVS * 32];
  bit  loaded;

  // PARAMETERS
  initial begin : read
    bit ok;
    string name;
    integer i;
    real v;
    if ($test$plusargs("far_end=0")) disable read;
    params_open();
    forever begin
      params_next(ok, name, i, v);
      if (!ok) break;
      if (name == "drv_vs_mv" && i >= 0 && i < NVS) begin drv_vs[i] = v; seen_vs[i] = 1; end
      else if (name == "drv_rpu_ohm" && i >= 0 && i < NVS * 64) begin drv_rpu[i] = v; seen_pu[i] = 1; end
      else if (name == "drv_rpd_ohm" && i >= 0 && i < NVS * 32) begin drv_rpd[i] = v; seen_pd[i] = 1; end
    end
    for (i = 0; i < NVS; i++) if (!seen_vs[i]) params_missing("drv_vs_mv", i);
    for (i = 0; i < NVS * 64; i++) if (!seen_pu[i]) params_missing("drv_rpu_ohm", i);
    for (i = 0; i < NVS * 32; i++) if (!seen_pd[i]) params_missing("drv_rpd_ohm", i);
    for (i = 1; i < NVS; i++)
      if (drv_vs[i] <= drv_vs[i - 1]) $fatal(1, "%m: drv_vs_mv must rise with its index");
    loaded = 1;
  end

  // LOOK-UP
  // Conductance is interpolated linearly in Vs; outside the swept range the nearest end is held.
  function automatic real ohms(input bit pull_up, input integer code, input real vs);
    integer k;
    real g0, g1, w;
    k = 0;
    while (k < NVS - 2 && vs > drv_vs[k + 1]) k++;
    w = (vs - drv_vs[k]) / (drv_vs[k + 1] - drv_vs[k]);
    if (w < 0.0) w = 0.0;
    if (w > 1.0) w = 1.0;
    g0 = 1.0 / (pull_up ? drv_rpu[k * 64 + code] : drv_rpd[k * 32 + code]);
    g1 = 1.0 / (pull_up ? drv_rpu[(k + 1) * 64 + code] : drv_rpd[(k + 1) * 32 + code]);
    return 1.0 / (g0 + w * (g1 - g0));
  endfunction

  always @(vs_mv or pu or pd or loaded) begin
    if (!loaded || ((^{pu, pd}) === 1'bx)) begin
      rpu_ohm = 1e9;
      rpd_ohm = 1e9;
    end else begin
      rpu_ohm = ohms(1, pu, vs_mv);
      rpd_ohm = ohms(0, pd, vs_mv);
    end
  end
endmodule
