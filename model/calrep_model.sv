// Calibration replica: the comparator's input difference from the characterised tables, settling with tau.
`timescale 1ps/1fs
module calrep_model (
  input  real        vs_mv,
  input  logic [5:0] pu,
  input  logic [4:0] pd,
  input  logic       half,
  input  logic       en,
  input  logic       sel,
  input  logic       swap,
  input  logic       az,
  output real        vin_mv
);
  `include "params.svh"

  localparam integer NVS = 9;
  localparam real STEP_PS = 100.0;

  real rep_vs[NVS];
  real rep_pu[NVS * 128];    // [vs][code][half]
  real rep_pd[NVS * 64];
  real tau_ns, az_mv, rref_table, rother;
  real rref;
  real target_mv;            // settled inp - inn
  real lsb_mv;
  bit  loaded;
  bit  seen_vs[NVS], seen_pu[NVS * 128], seen_pd[NVS * 64];
  bit  seen_tau, seen_az, seen_rref;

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
      if (name == "rep_vs_mv" && i >= 0 && i < NVS) begin rep_vs[i] = v; seen_vs[i] = 1; end
      else if (name == "rep_pu_mv" && i >= 0 && i < NVS * 128) begin rep_pu[i] = v; seen_pu[i] = 1; end
      else if (name == "rep_pd_mv" && i >= 0 && i < NVS * 64) begin rep_pd[i] = v; seen_pd[i] = 1; end
      else if (name == "rep_tau_ns") begin tau_ns = v; seen_tau = 1; end
      else if (name == "rep_az_mv") begin az_mv = v; seen_az = 1; end
      else if (name == "rep_rref_ohm") begin rref_table = v; seen_rref = 1; end
    end
    for (i = 0; i < NVS; i++) if (!seen_vs[i]) params_missing("rep_vs_mv", i);
    for (i = 0; i < NVS * 128; i++) if (!seen_pu[i]) params_missing("rep_pu_mv", i);
    for (i = 0; i < NVS * 64; i++) if (!seen_pd[i]) params_missing("rep_pd_mv", i);
    if (!seen_tau) params_missing("rep_tau_ns", 0);
    if (!seen_az) params_missing("rep_az_mv", 0);
    if (!seen_rref) params_missing("rep_rref_ohm", 0);
    for (i = 1; i < NVS; i++)
      if (rep_vs[i] <= rep_vs[i - 1]) $fatal(1, "%m: rep_vs_mv must rise with its index");
    rref = rref_table;
    if ($value$plusargs("rref_ohm=%f", rref) && rref <= 0.0)
      $fatal(1, "%m: +rref_ohm must be positive");
    rother = rref_table / 2.0;
    vin_mv = 0.0;
    loaded = 1;
  end

  // TABLE LOOK-UP
  // d / Vs is interpolated linearly in Vs, because d itself is close to proportional to Vs.
  function automatic real table_mv(input bit pull_up, input integer code, input integer h, input real vs);
    integer k;
    real r0, r1, w;
    k = 0;
    while (k < NVS - 2 && vs > rep_vs[k + 1]) k++;
    w = (vs - rep_vs[k]) / (rep_vs[k + 1] - rep_vs[k]);
    if (pull_up) begin
      r0 = rep_pu[k * 128 + code * 2 + h] / rep_vs[k];
      r1 = rep_pu[(k + 1) * 128 + code * 2 + h] / rep_vs[k + 1];
    end else begin
      r0 = rep_pd[k * 64 + code * 2 + h] / rep_vs[k];
      r1 = rep_pd[(k + 1) * 64 + code * 2 + h] / rep_vs[k + 1];
    end
    return vs * (r0 + w * (r1 - r0));
  endfunction

  // REFERENCE RESISTOR
  // Either comparison reads d = Vs (2 R - Rref) / (3 (R + Rref + Ro)), where R is the selected path and Ro the
  // other one. R is solved from the table's d at the table's Rref with Ro = Rref / 2, then d is taken again at
  // the bench's Rref, so the decision point moves to R = Rref / 2 as the resistor ratio does.
  function automatic real at_rref(input real d, input real vs);
    real r;
    if (rref == rref_table || vs <= 0.0)
      return d;
    if (2.0 * vs - 3.0 * d < 1e-3 * vs)
      r = 1e6;
    else
      r = rref_table * (vs + 4.5 * d) / (2.0 * vs - 3.0 * d);
    return vs * (2.0 * r - rref) / (3.0 * (r + rref + rother));
  endfunction

  function automatic real settled_mv(input bit pull_up, input integer code, input integer h, input real vs);
    return at_rref(table_mv(pull_up, code, h, vs), vs);
  endfunction

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  // TARGET
  // lsb_mv is one code's step of the comparison at the present Vs and code, the smaller of the steps to either
  // neighbour, for the check that the inputs have settled when the comparator decides.
  always @(vs_mv or pu or pd or half or en or sel or swap or az or loaded) begin
    integer code, top;
    lsb_mv = 0.0;
    if (!en || vs_mv <= 0.0 || ((^{pu, pd, half, sel, swap, az}) === 1'bx))
      target_mv = 0.0;
    else if (az)
      target_mv = az_mv;
    else begin
      code = sel ? pu : pd;
      top = sel ? 63 : 31;
      target_mv = settled_mv(sel, code, half, vs_mv);
      lsb_mv = distance(target_mv, settled_mv(sel, code == 0 ? 1 : code - 1, half, vs_mv));
      if (code > 0 && code < top && distance(target_mv, settled_mv(sel, code + 1, half, vs_mv)) < lsb_mv)
        lsb_mv = distance(target_mv, settled_mv(sel, code + 1, half, vs_mv));
      if (swap)
        target_mv = -target_mv;
    end
  end

  // INPUT SETTLING
  initial begin
    #(1);
    forever begin
      if (vin_mv == target_mv)
        @(target_mv);
      #(STEP_PS);
      if (target_mv - vin_mv > -1e-6 && target_mv - vin_mv < 1e-6)
        vin_mv = target_mv;
      else
        vin_mv = vin_mv + (target_mv - vin_mv) * (1.0 - $exp(-STEP_PS / 1000.0 / tau_ns));
    end
  end
endmodule
