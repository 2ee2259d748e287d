// StrongARM calibration comparator: offset, trim, seeded input noise and decision time.
`timescale 1ps/1fs
module calcmp_model (
  input  logic       ck,
  input  real        vin_mv,
  input  logic [6:0] trim,
  output logic       q
);
  `include "params.svh"

  real offset_mv, trim_step_mv, noise_uv, tdec_ns;
  real extra_mv;
  integer seed;
  bit  seen_offset, seen_step, seen_noise, seen_tdec;
  real last_mv;              // what the latch resolved, for traces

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
      if (name == "cmp_offset_mv") begin offset_mv = v; seen_offset = 1; end
      else if (name == "cmp_trim_step_mv") begin trim_step_mv = v; seen_step = 1; end
      else if (name == "cmp_noise_uv") begin noise_uv = v; seen_noise = 1; end
      else if (name == "cmp_tdec_ns") begin tdec_ns = v; seen_tdec = 1; end
    end
    if (!seen_offset) params_missing("cmp_offset_mv", 0);
    if (!seen_step) params_missing("cmp_trim_step_mv", 0);
    if (!seen_noise) params_missing("cmp_noise_uv", 0);
    if (!seen_tdec) params_missing("cmp_tdec_ns", 0);
    extra_mv = 0.0;
    void'($value$plusargs("cmp_extra_mv=%f", extra_mv));
    // Neighbouring seeds of $dist_normal start nearly the same sequence in Icarus, so the plusarg is spread by a
    // large odd factor.
    seed = 1;
    void'($value$plusargs("seed=%d", seed));
    seed = seed * 1000003;
    q = 0;
  end

  // DECISION
  // The noise is drawn once a decision, at the sampling edge; it holds the comparator's own noise and the kT/C
  // of the replica's dividers on the 1 pF inputs.
  always @(posedge ck) begin
    real noise_mv;
    noise_mv = noise_uv * 1e-3 * $dist_normal(seed, 0, 1000000) / 1.0e6;
    last_mv = vin_mv + extra_mv + offset_mv + ($signed({1'b0, trim}) - 64) * trim_step_mv + noise_mv;
    q <= #(tdec_ns * 1000.0) (last_mv > 0.0);
  end
endmodule
